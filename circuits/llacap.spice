* ---------------------------------------------------------------------------
* llacap.spice -- core, active capacitor and filter top level
* ---------------------------------------------------------------------------

* ===========================================================================
* core: CCII, multiplier chain and the X capacitor
* ===========================================================================
* X and XF are joined here, so a bench can break the follower loop at the
* CCII's own ports.  C_X = 4.0 pF: the MIM, 44.05 um a side, and the drawn
* core's X wiring (0.1 pF extracted); the X devices add under 0.05 pF.
.subckt core VDD VSS Y FO ICC IS IMA IMB IAA IAB IFA IFB IO
xccii  VDD VSS Y X X ZP ZN ICC IS                ccii
xcx    X VSS                                     sky130_fd_pr__cap_mim_m3_1  w=44.05 l=44.05

* Multiplier: side A takes IB + 60 i from ZN, side B IB - 60 i from ZP;
* FO sinks the difference of the squarers' sums
xmia   VDD VSS ZN SQA_IN IMA                     mirror_in
xmib   VDD VSS ZP SQB_IN IMB                     mirror_in
xsqa   VDD VSS SQA_IN FO IAA IFA                 squarer
xsqb   VDD VSS SQB_IN OB IAB IFB                 squarer
xmo    VDD VSS OB FO IO                          mirror_out
.ends core

* ===========================================================================
* active_cap: bias, core and the node's own capacitor C_F
* ===========================================================================
* F is the core's Y input and the node capacitor; FO is the multiplier's
* output, joined to F one level up.  C_F = 40 pF with the parasitics at F
* (four MIMs, sized so that code 0 sits midway in its window at slow and
* fast, where the MIM moves +11.8 % and -11.0 %) is the whole of C_EQ at
* code 0 and keeps the node loop's gain C_EQ/C_F - 1 at 3.5 for code 7.  RD (about 300 Ohm) puts the node loop's
* zero near 13 MHz, where it buys the most margin against the path's lag.
.subckt active_cap VDD VSS F FO IREF CODE0 CODE1 CODE2 IBUF
xbias  VDD VSS IREF CODE0 CODE1 CODE2 ICC IS IMA IMB IAA IAB IFA IFB IO IBUF  bias
xcore  VDD VSS F FO ICC IS IMA IMB IAA IAB IFA IFB IO                       core
xrd    F FD VSS                              sky130_fd_pr__res_high_po  w=2.85 l=1.4
xcf1   FD VSS                                sky130_fd_pr__cap_mim_m3_1  w=69.66 l=69.66
xcf2   FD VSS                                sky130_fd_pr__cap_mim_m3_1  w=69.66 l=69.66
xcf3   FD VSS                                sky130_fd_pr__cap_mim_m3_1  w=69.66 l=69.66
xcf4   FD VSS                                sky130_fd_pr__cap_mim_m3_1  w=69.66 l=69.66
.ends active_cap

* ===========================================================================
* llacap: 100 kOhm res_high_po, active capacitor and output buffer
* ===========================================================================
.subckt llacap VDD VSS IN OUT IREF CODE0 CODE1 CODE2
xr     IN F VSS  sky130_fd_pr__res_high_po  w=0.69 l=211.2
xcap   VDD VSS F F IREF CODE0 CODE1 CODE2 IBUF  active_cap
xbuf   VDD VSS F OUT OUT IBUF  opamp
.ends llacap
