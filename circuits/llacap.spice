* ---------------------------------------------------------------------------
* llacap.spice -- core, active capacitor and filter top level
* ---------------------------------------------------------------------------

* ===========================================================================
* core: CCII, multiplier chain and the X capacitor
* ===========================================================================
* X and XF are joined here, so a bench can break the follower loop at the
* CCII's own ports.  C_X is the MIM plus about 0.3 pF of X parasitics.
.subckt core VDD VSS Y FO ICC IBA IBB IAA IAB
xccii  VDD VSS Y X X ZP ZN ICC  ccii
xcx    X VSS  sky130_fd_pr__cap_mim_m3_1  w=42.9 l=42.9
* MULTIPLIER CHAIN
.ends core

* ===========================================================================
* active_cap: bias, core and the node's own capacitor C_F
* ===========================================================================
* F is the core's Y input and the node capacitor; FO is the multiplier's
* output, joined to F one level up.  C_F = 10 pF sets the fixed leg f = 1.5.
.subckt active_cap VDD VSS F FO IREF CODE0 CODE1 CODE2 IBUF
xbias  VDD VSS IREF CODE0 CODE1 CODE2 ICC IBUF IBA IBB IAA IAB  bias
xcore  VDD VSS F FO ICC IBA IBB IAA IAB  core
xcf    F VSS  sky130_fd_pr__cap_mim_m3_1  w=70.56 l=70.56
.ends active_cap

* ===========================================================================
* llacap: 100 kOhm res_high_po, active capacitor and output buffer
* ===========================================================================
.subckt llacap VDD VSS IN OUT IREF CODE0 CODE1 CODE2
xr     IN F VSS  sky130_fd_pr__res_high_po  w=0.69 l=211.2
xcap   VDD VSS F F IREF CODE0 CODE1 CODE2 IBUF  active_cap
xbuf   VDD VSS F OUT OUT IBUF  opamp
.ends llacap
