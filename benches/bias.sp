* ---------------------------------------------------------------------------
* bias.sp -- bias outputs over the eight codes
* ---------------------------------------------------------------------------

* ===========================================================================
* Supply, reference and code drive
* ===========================================================================
Vsupply  vdd       0          {vdd}
Vmeter   vdd       vdd_bias   0
Iref     0         iref       10u
Rref     iref      0          10meg
Vcode0   drive0    0          0
Vcode1   drive1    0          0
Vcode2   drive2    0          0
Rcode0   drive0    code0      1k
Rcode1   drive1    code1      1k
Rcode2   drive2    code2      1k

* ===========================================================================
* Cell under test
* ===========================================================================
Xbias vdd_bias 0 iref code0 code1 code2 icc ibuf iba ibb iaa iab ifa ifb io bias

* ===========================================================================
* Consumers: kit nfet diodes, each behind an ammeter
* ===========================================================================
Vicc     icc       icc_load   0
Vibuf    ibuf      ibuf_load  0
Viba     iba       iba_load   0
Vibb     ibb       ibb_load   0
Viaa     iaa       iaa_load   0
Viab     iab       iab_load   0
Vifa     ifa       ifa_load   0
Vifb     ifb       ifb_load   0
Vio      io        io_load    0
XMicc    icc_load  icc_load   0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMibuf   ibuf_load ibuf_load  0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMiba    iba_load  iba_load   0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMibb    ibb_load  ibb_load   0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMiaa    iaa_load  iaa_load   0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMiab    iab_load  iab_load   0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMifa    ifa_load  ifa_load   0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMifb    ifb_load  ifb_load   0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMio     io_load   io_load    0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ===========================================================================
* Code sweep
* ===========================================================================
.control
set num_threads=1

op
let supply = v(vdd)
set supply = "$&supply"

setplot new
set results = $curplot
let iba_all   = vector(8)
let ibb_all   = vector(8)
let iaa_all   = vector(8)
let mismatch  = vector(8)
let ratio_err = vector(8)
let i_ua        = 0
let pulldown_ua = 0
let icc_ua      = 0
let ibuf_ua     = 0
let ia_ua       = 0

* code bits from the loop index, each pin driven through its 1 kOhm
foreach code 0 1 2 3 4 5 6 7
  let bit0 = $code - 2*floor($code/2)
  let bit1 = floor($code/2) - 2*floor($code/4)
  let bit2 = floor($code/4)
  let drive0 = bit0*$supply
  let drive1 = bit1*$supply
  let drive2 = bit2*$supply
  alter vcode0 dc = $&drive0
  alter vcode1 dc = $&drive1
  alter vcode2 dc = $&drive2
  op
  let iba_now = i(viba)*1e6
  let ibb_now = i(vibb)*1e6
  let iaa_now = i(viaa)*1e6
  let {$results}.iba_all[$code]   = iba_now
  let {$results}.ibb_all[$code]   = ibb_now
  let {$results}.iaa_all[$code]   = iaa_now
  let {$results}.mismatch[$code]  = 100*abs(iba_now - ibb_now)/iba_now
  let {$results}.ratio_err[$code] = 100*abs((iba_now/iaa_now)/((0.5 + $code)*2/12) - 1)
end

* last state is code 7: supply current, pull-down, fixed outputs
let {$results}.i_ua        = i(vmeter)*1e6
let {$results}.pulldown_ua = -i(vcode0)*1e6
let {$results}.icc_ua      = i(vicc)*1e6
let {$results}.ibuf_ua     = i(vibuf)*1e6
let {$results}.ia_ua       = i(viaa)*1e6

setplot $results
let ib0_ua        = iba_all[0]
let ib1_ua        = iba_all[1]
let ib2_ua        = iba_all[2]
let ib3_ua        = iba_all[3]
let ib4_ua        = iba_all[4]
let ib5_ua        = iba_all[5]
let ib6_ua        = iba_all[6]
let ib7_ua        = iba_all[7]
let ibab_pct      = vecmax(mismatch)
let ratio_err_pct = vecmax(ratio_err)
print ib0_ua ib1_ua ib2_ua ib3_ua ib4_ua ib5_ua ib6_ua ib7_ua
print ibab_pct ratio_err_pct ia_ua icc_ua ibuf_ua pulldown_ua i_ua
.endc

.end
