* ---------------------------------------------------------------------------
* mirror_in.sp -- ratio, linearity, poles and follower loop at codes 1 and 7
* ---------------------------------------------------------------------------

.param iz   = 933.33n
.param vout = 0.6

* ===========================================================================
* Supply and stand-ins
* ===========================================================================
* IM and the CCII's Z output are stand-in current sources with 10 MOhm
* across, at the bias cell's 10 uA and the Z current of the code.  Vin reads
* the whole current taken from IN, so the 10 MOhm does not bias the ratio.
Vsupply  vdd       0          {vdd}
Vmeter   vdd       vdd_mi     0
Iim      0         im         10u
Rim      im        0          10meg
Vin      in        z          0
Iz       z         0          dc {iz} ac 0
Rz       z         0          10meg
Vout     out       0          {vout}

* ===========================================================================
* Cell under test
* ===========================================================================
Xmi vdd_mi 0 in out im mirror_in

* Follower loop: Ipos and Ineg form a voltage injection across RF, Ipos
* alone a current injection into the follower gate.
Ipos     0         xmi.follow dc 0 ac 0
Ineg     xmi.sense 0          dc 0 ac 0

.control
set num_threads=1

setplot new
set results = $curplot
let ratio_all = vector(8)
let pole_all  = vector(8)
let peak_all  = vector(8)
let pm_all    = vector(8)
let vout_err  = vector(8)
let follow_all = vector(8)
let i_ua      = 0
let out0_na   = 0

foreach code 1 7
  alterparam iz = {$code*133.333n}

* ---------------------------------------------------------------------------
* DC ratio with OUT at 0.6 V, then at 0.3 V and 0.9 V
* ---------------------------------------------------------------------------
  alterparam vout = 0.3
  reset
  op
  let ratio_low = i(vout)/i(vin)
  set ratio_low = "$&ratio_low"
  alterparam vout = 0.9
  reset
  op
  let ratio_high = i(vout)/i(vin)
  set ratio_high = "$&ratio_high"
  alterparam vout = 0.6
  reset
  op
  let {$results}.ratio_all[$code] = i(vout)/i(vin)
  let {$results}.vout_err[$code]  = 100*($ratio_high/$ratio_low - 1)
  let {$results}.i_ua = i(vmeter)*1e6

* ---------------------------------------------------------------------------
* Current gain from the Z source to OUT: -3 dB point and peaking
* ---------------------------------------------------------------------------
  alter iz acmag = 1
  ac dec 40 100k 3g
  let h = db(i(vout)/i(vin))
  let h = h - h[0]
  let {$results}.peak_all[$code] = vecmax(h)
  let k = 1
  let last = length(h) - 1
  while (h[k] > -3) & (k < last)
    let k = k + 1
  end
  let share = (h[k-1] + 3)/(h[k-1] - h[k])
  let freq = frequency
  let {$results}.pole_all[$code] = real(freq[k-1])*(real(freq[k])/real(freq[k-1]))^real(share)/1e6
  alter iz acmag = 0

* ---------------------------------------------------------------------------
* Follower loop gain by double injection across RF
* ---------------------------------------------------------------------------
  alter ipos acmag = 1
  alter ineg acmag = 1
  ac dec 40 10k 3g
  set voltage_run = $curplot
  let rf = real(v(xmi.follow)[0] - v(xmi.sense)[0])
  let tv = rf/v(xmi.follow) - 1
  let follower = db(v(xmi.gate)/v(xmi.follow))
  let follower = follower - follower[0]
  let k = 1
  let last = length(follower) - 1
  while (follower[k] > -3) & (k < last)
    let k = k + 1
  end
  let freq = frequency
  let {$results}.follow_all[$code] = real(freq[k])/1e6
  alter ineg acmag = 0
  ac dec 40 10k 3g
  let rf    = {$voltage_run}.rf
  let drive = (v(xmi.follow) - v(xmi.sense))/rf
  let ti    = drive/(1 - drive)
  let tv    = {$voltage_run}.tv
  let loop  = (tv*ti - 1)/(tv + ti + 2)
  let gain  = db(loop)
  let lag   = 180/pi*cph(loop)
  let k = 1
  let last = length(gain) - 1
  while (gain[k] > 0) & (k < last)
    let k = k + 1
  end
  let share = gain[k-1]/(gain[k-1] - gain[k])
  let {$results}.pm_all[$code] = 180 + real(lag[k-1] + share*(lag[k] - lag[k-1]))
  alter ipos acmag = 0
end

* ---------------------------------------------------------------------------
* Code 0: no Z current.  The 10 MOhm still draws from IN, so out0_na is
* what OUT carries beyond 15 times that.
* ---------------------------------------------------------------------------
alterparam iz = 0
reset
op
let {$results}.out0_na = (i(vout) - {$results}.ratio_all[7]*i(vin))*1e9

* ===========================================================================
* Figures
* ===========================================================================
setplot $results
let ratio1       = ratio_all[1]
let ratio7       = ratio_all[7]
let lin_pct      = 100*(ratio1/ratio7 - 1)
let pole1_mhz    = pole_all[1]
let pole7_mhz    = pole_all[7]
let peak_db      = peak_all[7]
let follow_mhz   = follow_all[7]
let loop_pm_deg  = min(pm_all[1], pm_all[7])
let vout_err_pct = max(abs(vout_err[1]), abs(vout_err[7]))
print ratio1 ratio7 lin_pct pole1_mhz pole7_mhz follow_mhz peak_db loop_pm_deg vout_err_pct i_ua out0_na
.endc

.end
