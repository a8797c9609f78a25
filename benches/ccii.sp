* ---------------------------------------------------------------------------
* ccii.sp -- CCII follower loop, X conductance and Z currents
* ---------------------------------------------------------------------------

* ===========================================================================
* Supply and stand-in bias
* ===========================================================================
* ICC and IS come from stand-in sources at the bias cell's currents, until
* the bench is moved onto the bias cell.  IS is code x 133 nA at tt and
* follows the unit current, -7 % at slow and +9 % at fast, so the supply
* picks the corner's factor.
.param scale = {vdd < 1.7 ? 0.93 : (vdd > 1.9 ? 1.09 : 1)}
.param is7   = {933n*scale}
.param is1   = {133n*scale}
.csparam is7 = {is7}
.csparam is1 = {is1}

Vsupply  vdd       0          {vdd}
Vmeter   vdd       vdd_ccii   0
Iccii    vdd       icc        10u
Rccii    icc       0          10meg
Vis      is        is_sink    0
Iis      is_sink   0          {is7}
Ris      is_sink   0          10meg

* ===========================================================================
* CCII under test
* ===========================================================================
Vin      source    0          dc 0.8 ac 0
Rsource  source    y          1k
Xccii    vdd_ccii  0 y x xf zp zn icc is ccii

* C_X, the MIM alone
XCx      x         0          sky130_fd_pr__cap_mim_m3_1 W=42.9 L=42.9 MF=1 m=1

* Z outputs at the mirror_in input level
Vzp      zp        0          0.7
Vzn      zn        0          0.7

* Loop broken between X and XF: Vprobe in series (XF side positive),
* Iprobe injects into X
Vprobe   xf        x          dc 0 ac 0
Iprobe   0         x          dc 0 ac 0

.control
set num_threads=1

* ===========================================================================
* Loop gain by double injection, codes 1 and 7
* ===========================================================================
* T = (Tv*Ti - 1)/(Tv + Ti + 2), read where |T| falls through 1
set pm_deg = 360
foreach current $&is1 $&is7
  alter iis dc = $current
  alter iprobe acmag = 0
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
  let k = 1
  let last = length(gain) - 1
  while (gain[k] > 0) & (k < last)
    let k = k + 1
  end
  let share   = gain[k-1]/(gain[k-1] - gain[k])
  let lag_ugf = lag[k-1] + real(share)*(lag[k] - lag[k-1])
  let margin  = 180 + real(lag_ugf)
  echo "loop margin $&margin deg with IS at $current A"
  if margin < $pm_deg
    set pm_deg = "$&margin"
  end
end
alter iprobe acmag = 0

* ===========================================================================
* Z currents and supply at code 7, Y = 0.8 V
* ===========================================================================
op
let zp_na      = (-i(vzp) - i(vis))*1e9/4
let zn_na      = (-i(vzn) - i(vis))*1e9/4
let zp_err_pct = 100*(-i(vzp)/i(vis) - 1)
let zn_err_pct = 100*(-i(vzn)/i(vis) - 1)
let i_ua       = i(vmeter)*1e6
set zp_na      = "$&zp_na"
set zn_na      = "$&zn_na"
set zp_err_pct = "$&zp_err_pct"
set zn_err_pct = "$&zn_err_pct"
set i_ua       = "$&i_ua"

* ===========================================================================
* X conductance and DC gain, Y stepped by 40 mV
* ===========================================================================
dc vin 0.78 0.82 0.04
let gx_ns   = 1e9*abs((i(vzp)[1] - i(vzp)[0])/(v(x)[1] - v(x)[0]))
let gerr_dc = 100*abs((v(x)[1] - v(x)[0])/(v(y)[1] - v(y)[0]) - 1)
set gx_ns   = "$&gx_ns"
set gerr_dc = "$&gerr_dc"

* ===========================================================================
* Closed-loop impedance at X, 200 kHz
* ===========================================================================
alter iprobe acmag = 1
ac lin 1 200k 200k
let zx_kohm = mag(v(x))/1e3
set zx_kohm = "$&zx_kohm"
alter iprobe acmag = 0

* ===========================================================================
* Closed-loop transfer from the Y pin to X
* ===========================================================================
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

* Closed-loop poles from 1/H = (g0 + a s + b s^2)/(1 - c s), solved at 0.5 MHz
* and 2 MHz.  The zero 1/c is the output device's transcapacitance, which
* an 8 um channel puts near 55 MHz; a plain two-pole fit would read it as a
* complex pair.
ac lin 4 0.5meg 2meg
let n    = length(frequency) - 1
let w0   = 2*pi*real(frequency[0])
let w1   = 2*pi*real(frequency[n])
let g0   = v(y)[0]/v(x)[0]
let g1   = v(y)[n]/v(x)[n]
let c    = (imag(g0)/w0 - imag(g1)/w1)/(real(g0) - real(g1))
let a    = imag(g0)/w0 - c*real(g0)
let b    = (real(g0) + c*w0*imag(g0) - real(g1) - c*w1*imag(g1))/(w1^2 - w0^2)
let disc = a^2 - 4*b
let root = sqrt(abs(disc))
let p1_mhz = (a - root)/(2*b)/(2*pi*1e6)
let p2_mhz = (a + root)/(2*b)/(2*pi*1e6)
if disc < 0
  echo "closed-loop poles complex, their magnitude printed"
  let p1_mhz = 1/sqrt(b)/(2*pi*1e6)
  let p2_mhz = p1_mhz
end
let zero_mhz = 1/c/(2*pi*1e6)
let tau_ns   = (a + c)*1e9
set p1_mhz   = "$&p1_mhz"
set p2_mhz   = "$&p2_mhz"
set zero_mhz = "$&zero_mhz"
set tau_ns   = "$&tau_ns"

* ZN inversion node, read where ZN lags ZP's current by 45 degrees
ac dec 40 100k 1g
let lag = 180/pi*cph(-i(vzn)/i(vzp))
let freq = frequency
let k = 1
let last = length(lag) - 1
while (lag[k] > -45) & (k < last)
  let k = k + 1
end
let share   = (lag[k-1] + 45)/(lag[k-1] - lag[k])
let inv_mhz = real(freq[k-1])*(real(freq[k])/real(freq[k-1]))^real(share)/1e6
set inv_mhz = "$&inv_mhz"

* Gain error as magnitude: the poles' phase is counted in tau_ns
ac lin 1 10k 10k
let gerr_10k = 100*abs(mag(v(x)/v(y)) - 1)
let gerr_pct = max(gerr_10k, $gerr_dc)

* ===========================================================================
* Figures
* ===========================================================================
let pm_deg     = $pm_deg
let gx_ns      = $gx_ns
let zp_na      = $zp_na
let zn_na      = $zn_na
let zp_err_pct = $zp_err_pct
let zn_err_pct = $zn_err_pct
let bw_mhz     = $bw_mhz
let p1_mhz     = $p1_mhz
let p2_mhz     = $p2_mhz
let zero_mhz   = $zero_mhz
let tau_ns     = $tau_ns
let inv_mhz    = $inv_mhz
let zx_kohm    = $zx_kohm
let i_ua       = $i_ua
print pm_deg gx_ns zp_na zn_na zp_err_pct zn_err_pct bw_mhz p1_mhz p2_mhz
print zero_mhz tau_ns inv_mhz zx_kohm gerr_pct i_ua
.endc

.end
