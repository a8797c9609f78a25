* ---------------------------------------------------------------------------
* ccii.sp -- CCII follower loop, X conductance and Z standing currents
* ---------------------------------------------------------------------------

* ===========================================================================
* Supply and bias
* ===========================================================================
Vsupply  vdd       0          {vdd}
Vmeter   vdd       vdd_ccii   0
Iref     0         iref       10u
Rref     iref      0          10meg
Rcode0   code0     0          1k
Rcode1   code1     0          1k
Rcode2   code2     0          1k
Xbias vdd 0 iref code0 code1 code2 icc ibuf iba ibb iaa iab ifa ifb io bias

* The bias cell's other outputs into kit nfet diodes
XMibuf   ibuf      ibuf       0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMiba    iba       iba        0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMibb    ibb       ibb        0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMiaa    iaa       iaa        0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMiab    iab       iab        0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMifa    ifa       ifa        0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMifb    ifb       ifb        0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMio     io        io         0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ===========================================================================
* CCII under test
* ===========================================================================
Vin      source    0          dc 0.8 ac 0
Rsource  source    y          1k
Xccii vdd_ccii 0 y x xf zp zn icc ccii

* C_X: the MIM alone, about 3.7 pF; Vcx reads the current into it.
Vcx      x         xc         0
XCx      xc        0          sky130_fd_pr__cap_mim_m3_1 W=42.9 L=42.9 MF=1 m=1

* Z outputs held at the mirror_in input level.
Vzp      zp        0          0.7
Vzn      zn        0          0.7

* Loop broken between X and XF: Vprobe in series (XF side positive),
* Iprobe injects into X.
Vprobe   xf        x          dc 0 ac 0
Iprobe   0         x          dc 0 ac 0

.control
set num_threads=1

* ===========================================================================
* Standing currents and supply at Y = 0.8 V
* ===========================================================================
op
let zp_na = i(vzp)*1e9
let zn_na = i(vzn)*1e9
let i_ua  = i(vmeter)*1e6
set zp_na = "$&zp_na"
set zn_na = "$&zn_na"
set i_ua  = "$&i_ua"

* ===========================================================================
* X conductance and DC gain from a 40 mV step of Y
* ===========================================================================
dc vin 0.78 0.82 0.04
let gx_ns = 1e9*(i(vzp)[1] - i(vzp)[0])/(v(x)[1] - v(x)[0])
let gerr_dc = 100*abs((v(x)[1] - v(x)[0])/(v(y)[1] - v(y)[0]) - 1)
set gx_ns = "$&gx_ns"
set gerr_dc = "$&gerr_dc"

* ===========================================================================
* Loop gain by double injection: T = (Tv*Ti - 1)/(Tv + Ti + 2)
* ===========================================================================
alter vprobe acmag = 1
ac dec 40 1k 1g
set voltage_run = $curplot
let tv = -v(x)/v(xf)

alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 1k 1g
let ti   = -(1 + i(vprobe))/i(vprobe)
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
let lag_ugf = lag[k-1] + real(share)*(lag[k] - lag[k-1])
let pm_deg  = 180 + real(lag_ugf)
set pm_deg = "$&pm_deg"

* ===========================================================================
* Closed-loop impedance at X, 200 kHz
* ===========================================================================
ac lin 1 200k 200k
let zx_kohm = mag(v(x))/1e3
set zx_kohm = "$&zx_kohm"

* ===========================================================================
* Closed-loop transfer from the Y pin to X
* ===========================================================================
alter iprobe acmag = 0
alter vin acmag = 1
ac dec 40 1k 1g
let follow = db(v(x)/v(y))
let freq = frequency
let k = 1
let last = length(follow) - 1
while (follow[k] > -3) & (k < last)
  let k = k + 1
end
let share  = (follow[k-1] + 3)/(follow[k-1] - follow[k])
let bw_mhz = real(freq[k-1])*(real(freq[k])/real(freq[k-1]))^real(share)/1e6
set bw_mhz = "$&bw_mhz"

ac lin 1 10k 10k
let gerr_10k = 100*mag(v(x)/v(y) - 1)
let gerr_pct = max(gerr_10k, $gerr_dc)

* ===========================================================================
* Figures
* ===========================================================================
let pm_deg  = $pm_deg
let gx_ns   = $gx_ns
let zp_na   = $zp_na
let zn_na   = $zn_na
let bw_mhz  = $bw_mhz
let zx_kohm = $zx_kohm
let i_ua    = $i_ua
print pm_deg gx_ns zp_na zn_na bw_mhz zx_kohm gerr_pct i_ua
.endc

.end
