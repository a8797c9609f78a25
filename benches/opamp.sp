* ---------------------------------------------------------------------------
* opamp.sp -- buffer loop gain by double injection, 5 pF load
* ---------------------------------------------------------------------------

* ===========================================================================
* Supply, reference and code drive
* ===========================================================================
Vsupply  vdd       0          {vdd}
Vmeter   vdd       vdd_opamp  0
Iref     0         iref       10u
Rref     iref      0          10meg
Rcode0   code0     0          1k
Rcode1   code1     0          1k
Rcode2   code2     0          1k

* ===========================================================================
* Bias cell, its other outputs into kit diodes
* ===========================================================================
Xbias vdd 0 iref code0 code1 code2 icc is ima imb iaa iab ifa ifb io ibuf bias
XMicc    icc       icc        0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMima    ima       ima        0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMimb    imb       imb        0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMis     is        is         vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMiaa    iaa       iaa        0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMiab    iab       iab        0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMifa     ifa       ifa         0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMifb     ifb       ifb         0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMio      io        io          0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ===========================================================================
* Buffer under test
* ===========================================================================
* INP is held at 0.8 V through 100 kOhm, and Cnode stands in for node F's 40 pF.
Vin      source    0          0.8
Rsource  source    inp        100k
Cnode    inp       0          40p
Xopamp vdd_opamp 0 inp inn out ibuf opamp
Cload    out       0          5p

* Vprobe sits in series (INN side positive), Iprobe injects into INN.
Vprobe   inn       out        dc 0 ac 1
Iprobe   0         inn        dc 0 ac 0

* ===========================================================================
* Middlebrook double injection: T = (Tv*Ti - 1)/(Tv + Ti + 2)
* ===========================================================================
.control
set num_threads=1

op
let supply_ua = i(vmeter)*1e6
set supply_ua = "$&supply_ua"

* voltage injection
ac dec 40 1 1g
set voltage_run = $curplot
let tv = -v(out)/v(inn)

* current injection
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 1 1g
let ti   = i(vprobe)/(1 - i(vprobe))
let tv   = {$voltage_run}.tv
let loop = (tv*ti - 1)/(tv + ti + 2)
let gain = db(loop)
let lag  = 180/pi*cph(loop)
let freq = frequency

* first point where |T| falls through 1, interpolated in log frequency
let k = 1
let last = length(gain) - 1
while (gain[k] > 0) & (k < last)
  let k = k + 1
end
let share   = gain[k-1]/(gain[k-1] - gain[k])
let ugf     = real(freq[k-1])*(real(freq[k])/real(freq[k-1]))^real(share)
let lag_ugf = lag[k-1] + real(share)*(lag[k] - lag[k-1])

let pm_deg  = 180 + real(lag_ugf)
let ugf_mhz = ugf/1e6
let gain_db = real(gain[0])
let i_ua    = $supply_ua
print pm_deg ugf_mhz gain_db i_ua
.endc

.end
