* ---------------------------------------------------------------------------
* llacap.spice -- core, active capacitor and filter top level
* ---------------------------------------------------------------------------

* ===========================================================================
* core: CCII, multiplier chain and the X capacitor
* ===========================================================================
* X and XF are joined here, so a bench can break the follower loop at the
* CCII's own ports.  C_X is the MIM plus about 0.3 pF of X parasitics.
.subckt core VDD VSS Y FO ICC IBA IBB IAA IAB IFA IFB IO
xry    Y YF VSS                                  sky130_fd_pr__res_high_po  w=0.69 l=105.6
xcy    YF VSS                                    sky130_fd_pr__cap_mim_m3_1  w=31.5 l=31.5
xccii  VDD VSS YF X X ZP ZN ICC                  ccii
xcx    X VSS                                     sky130_fd_pr__cap_mim_m3_1  w=42.9 l=42.9

* Multiplier: side A takes +i, side B -i; FO sinks I1 - I2
xmia   VDD VSS IBA ZP SQA_IN SQA_SUB             mirror_in
xmib   VDD VSS IBB ZN SQB_IN SQB_SUB             mirror_in
xsqa   VDD VSS SQA_IN SQA_SUB FO IAA IFA         squarer
xsqb   VDD VSS SQB_IN SQB_SUB OB IAB IFB         squarer
xmo    VDD VSS OB FO IO                          mirror_out
.ends core

* ===========================================================================
* active_cap: bias, core and the node's own capacitor C_F
* ===========================================================================
* F is the core's Y input and the node capacitor; FO is the multiplier's
* output, joined to F one level up.  C_F = 30 pF (four 7.5 pF MIMs) keeps the
* node loop's gain C_EQ/C_F - 1 at 5 for code 7, and sets the fixed leg f = 0.5.
.subckt active_cap VDD VSS F FO IREF CODE0 CODE1 CODE2 IBUF
xbias  VDD VSS IREF CODE0 CODE1 CODE2 ICC IBUF IBA IBB IAA IAB IFA IFB IO  bias
xcore  VDD VSS F FO ICC IBA IBB IAA IAB IFA IFB IO                    core
xcf1   F VSS                                 sky130_fd_pr__cap_mim_m3_1  w=61.1 l=61.1
xcf2   F VSS                                 sky130_fd_pr__cap_mim_m3_1  w=61.1 l=61.1
xcf3   F VSS                                 sky130_fd_pr__cap_mim_m3_1  w=61.1 l=61.1
xcf4   F VSS                                 sky130_fd_pr__cap_mim_m3_1  w=61.1 l=61.1
.ends active_cap

* ===========================================================================
* llacap: 100 kOhm res_high_po, active capacitor and output buffer
* ===========================================================================
.subckt llacap VDD VSS IN OUT IREF CODE0 CODE1 CODE2
xr     IN F VSS  sky130_fd_pr__res_high_po  w=0.69 l=211.2
xcap   VDD VSS F F IREF CODE0 CODE1 CODE2 IBUF  active_cap
xbuf   VDD VSS F OUT OUT IBUF  opamp
.ends llacap
