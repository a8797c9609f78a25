* ---------------------------------------------------------------------------
* bias.sp -- IS codes, fixed outputs, Iu loop and start-up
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
Xbias vdd_bias 0 iref code0 code1 code2 icc is ima imb iaa iab ifa ifb io ibuf bias

* ===========================================================================
* Consumers: kit nfet diodes, each behind an ammeter
* ===========================================================================
Vicc     icc       icc_load   0
Vima     ima       ima_load   0
Vimb     imb       imb_load   0
Viaa     iaa       iaa_load   0
Viab     iab       iab_load   0
Vifa     ifa       ifa_load   0
Vifb     ifb       ifb_load   0
Vio      io        io_load    0
Vibuf    ibuf      ibuf_load  0
XMicc    icc_load  icc_load   0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMima    ima_load  ima_load   0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMimb    imb_load  imb_load   0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMiaa    iaa_load  iaa_load   0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMiab    iab_load  iab_load   0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMifa    ifa_load  ifa_load   0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMifb    ifb_load  ifb_load   0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMio     io_load   io_load    0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMibuf   ibuf_load ibuf_load  0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* IS sinks from a pfet diode like the CCII's reference.  Rhold is lowered to
* pull the pin onto Vhold for the compliance check.
Vis      is_node   is         0
XMis     is_node   is_node    vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Rhold    is_node   hold       1e12
Vhold    hold      0          0.35

* Iu loop: Ipos and Ineg form a voltage injection across RG, Ipos alone a
* current injection into the MG gate.
Ipos     0         xbias.ztc_g  dc 0 ac 0
Ineg     xbias.ztc_d 0          dc 0 ac 0

.control
set num_threads=1

op
let supply = v(vdd)
set supply = "$&supply"

* ===========================================================================
* Code sweep
* ===========================================================================
setplot new
set results = $curplot
let is_all      = vector(8)
let i_ua        = 0
let pulldown_ua = 0
let icc_ua      = 0
let iaa_ua      = 0
let iab_ua      = 0
let iu_ua       = 0
let is_pin_v    = 0
let is_low_pct  = 0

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
  let {$results}.is_all[$code] = i(vis)*1e9
end

* last state is code 7: supply, pull-down, fixed outputs
let sourced = i(vicc) + i(vima) + i(vimb) + i(viaa) + i(viab) + i(vifa) + i(vifb) + i(vio) + i(vibuf)
let {$results}.i_ua        = (i(vmeter) - sourced)*1e6
let {$results}.pulldown_ua = -i(vcode0)*1e6
let {$results}.icc_ua      = i(vicc)*1e6
let {$results}.iaa_ua      = i(viaa)*1e6
let {$results}.iab_ua      = i(viab)*1e6
let {$results}.iu_ua       = abs(@r.xbias.xru1.rbody[i])*1e6
let {$results}.is_pin_v    = v(is)

* ===========================================================================
* IS compliance at code 7: the pin held at 0.35 V
* ===========================================================================
alter rhold = 1
op
let {$results}.is_low_pct = 100*(i(vis)*1e9/{$results}.is_all[7] - 1)
alter rhold = 1e12

* ===========================================================================
* Iu loop gain by double injection across RG
* ===========================================================================
alter ipos acmag = 1
alter ineg acmag = 1
ac dec 40 10 1g
set voltage_run = $curplot

* RG is read from the pair's drop at 10 Hz, because the kit's resistance
* readout leaves out the temperature coefficient.
let rg = real(v(xbias.ztc_g)[0] - v(xbias.ztc_d)[0])
let tv = rg/v(xbias.ztc_g) - 1

alter ineg acmag = 0
ac dec 40 10 1g
let rg    = {$voltage_run}.rg
let drive = (v(xbias.ztc_g) - v(xbias.ztc_d))/rg
let ti    = drive/(1 - drive)
let tv    = {$voltage_run}.tv
let loop  = (tv*ti - 1)/(tv + ti + 2)
let gain  = db(loop)
let lag   = 180/pi*cph(loop)

* first point where |T| falls through 1, interpolated in log frequency
let k = 1
let last = length(gain) - 1
while (gain[k] > 0) & (k < last)
  let k = k + 1
end
let share   = gain[k-1]/(gain[k-1] - gain[k])
let lag_ugf = lag[k-1] + real(share)*(lag[k] - lag[k-1])
let pm      = 180 + real(lag_ugf)
set loop_pm_deg = "$&pm"

* gain where the lag first reaches 180 degrees
while (lag[k] > -180) & (k < last)
  let k = k + 1
end
let gm = -gain[k]
set loop_gm_db = "$&gm"
alter ipos acmag = 0

* ===========================================================================
* Start-up: supply ramp from 0 V in 10 us at code 7
* ===========================================================================
alter vsupply pwl = [ 0 0 10u $supply ]
tran 50n 60u
let ramp = i(vis)
let is_ramp = ramp[length(ramp) - 1]*1e9
set is_ramp = "$&is_ramp"

* ===========================================================================
* Figures
* ===========================================================================
setplot $results
let is0_na = is_all[0]
let is1_na = is_all[1]
let is2_na = is_all[2]
let is3_na = is_all[3]
let is4_na = is_all[4]
let is5_na = is_all[5]
let is6_na = is_all[6]
let is7_na = is_all[7]
let ratio_err = vector(6)
foreach code 1 2 3 4 5 6
  let ratio_err[$code - 1] = 100*abs(is_all[$code]/is_all[7]/($code/7) - 1)
end
let ratio_err_pct = vecmax(ratio_err)
let iab_err_pct   = 100*(iab_ua/iaa_ua - 1)
let is7_pct       = 100*(is7_na/933.33 - 1)
let start_err_pct = 100*($is_ramp/is7_na - 1)

* k_a follows IS(7)/IA.  The reference is this bench's own tt figure
* (933.13 nA over 11.882 uA) and must be rerun when the cell changes.
let ka_tilt_pct   = 100*((is7_na/iaa_ua)/78.532 - 1)
let loop_pm_deg   = $loop_pm_deg
let loop_gm_db    = $loop_gm_db
print is0_na is1_na is2_na is3_na is4_na is5_na is6_na is7_na
print ratio_err_pct iaa_ua iab_ua iab_err_pct icc_ua iu_ua is7_pct ka_tilt_pct
print pulldown_ua i_ua loop_pm_deg loop_gm_db start_err_pct is_pin_v is_low_pct
.endc

.end
