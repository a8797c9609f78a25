* ---------------------------------------------------------------------------
* squarer.sp -- current multiplier gain, overdrive, poles, FO and supply
* ---------------------------------------------------------------------------

.param code = 7
.param ib   = {(1.5 + code) * 2u}
.param iz   = 0

Vdd  vdd 0 {vdd}

* ---------------------------------------------------------------------------
* Stand-ins for the bias cell's cascoded sources
* ---------------------------------------------------------------------------
Iba  vdd iba {ib}
Ibb  vdd ibb {ib}
Iaa  vdd iaa 12u
Iab  vdd iab 12u
Ifa  vdd ifa 5u
Ifb  vdd ifb 5u
Io   vdd io  12u

* ---------------------------------------------------------------------------
* Stand-ins for the CCII's Z outputs: ZP sources +i, ZN sources -i
* ---------------------------------------------------------------------------
Izp  0  zp  dc {iz}  ac 1
Izn  zn 0   dc {iz}  ac 1
Czp  zp 0   20f
Czn  zn 0   20f

* ---------------------------------------------------------------------------
* Multiplier chain, FO held at node F's level by a stand-in source
* ---------------------------------------------------------------------------
xmia vdd 0 iba zp mia_out sqa_sub  mirror_in
Vmia mia_out sqa_in 0
xmib vdd 0 ibb zn sqb_in  sqb_sub  mirror_in
xsqa vdd 0 sqa_in sqa_sub fo iaa ifa  squarer
xsqb vdd 0 sqb_in sqb_sub ob iab ifb  squarer
xmo  vdd 0 ob fo io  mirror_out
Vfo  fo 0 0.8

.control
set num_threads=1

* ---------------------------------------------------------------------------
* Smallest overdrive of the square-law devices, codes 0 and 7, i = -50 nA, +50 nA
* ---------------------------------------------------------------------------
set vovmin = 10
foreach c 0 7
  foreach z -50n 50n
    alterparam code = $c
    alterparam iz = $z
    reset
    op
    foreach s xsqa xsqb
      foreach m xm1 xm2 xm1o xm2o xr1 xr2
        let vov = @m.{$s}.{$m}.msky130_fd_pr__nfet_01v8[vgs] - @m.{$s}.{$m}.msky130_fd_pr__nfet_01v8[vth]
        if vov < $vovmin
          set vovmin = "$&vov"
        end
      end
    end
  end
end
alterparam iz = 0

* ---------------------------------------------------------------------------
* Code 0: gain, mirror_in pole, peaking
* ---------------------------------------------------------------------------
alterparam code = 0
reset
ac lin 1 1k 1k
let ka0 = real(-i(vfo))
set ka0 = "$&ka0"
ac dec 40 100k 3g
let h = db(i(vmia))
let ref = h[0]
let k = 0
while h[k] > ref - 3
  let k = k + 1
end
let fmi = frequency[k-1] + (frequency[k] - frequency[k-1]) * (ref - 3 - h[k-1]) / (h[k] - h[k-1])
let fmi = real(fmi) / 1e6
set fmi = "$&fmi"
let h = db(i(vfo))
let pk0 = vecmax(h) - h[0]
set pk0 = "$&pk0"

* ---------------------------------------------------------------------------
* Code 7: gain, path bandwidth, lag, peaking, standing current, supply
* ---------------------------------------------------------------------------
alterparam code = 7
reset
op
let fodc = -i(vfo) * 1e9
let isup = -i(vdd) * 1e6
set fodc = "$&fodc"
set isup = "$&isup"
ac lin 1 1k 1k
let ka7 = real(-i(vfo))
set ka7 = "$&ka7"
ac lin 1 200k 200k
let lag = -180 / pi * cph(-i(vfo))
let lag = real(lag)
set lag = "$&lag"
ac dec 40 100k 3g
let h = db(i(vfo))
let pk7 = vecmax(h) - h[0]
set pk7 = "$&pk7"
let ref = h[0]
let k = 0
while h[k] > ref - 3
  let k = k + 1
end
let fpath = frequency[k-1] + (frequency[k] - frequency[k-1]) * (ref - 3 - h[k-1]) / (h[k] - h[k-1])
let fpath = real(fpath) / 1e6
set fpath = "$&fpath"

* ---------------------------------------------------------------------------
* FO conductance: FO current per volt of FO from 0.7 V to 0.9 V, code 7
* ---------------------------------------------------------------------------
alter vfo = 0.7
op
let ilow = -i(vfo)
set ilow = "$&ilow"
alter vfo = 0.9
op
let gfo = (-i(vfo) - $ilow) / 0.2 * 1e9
set gfo = "$&gfo"
alter vfo = 0.8

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
let vov_mv = $vovmin * 1000
let pk = $pk0
if $pk7 > $pk0
  let pk = $pk7
end
echo "ka_c0 = $ka0"
echo "ka_c7 = $ka7"
echo "vov_min_mv = $&vov_mv"
echo "mi_pole_mhz = $fmi"
echo "path_mhz = $fpath"
echo "lag_deg = $lag"
echo "peak_db = $&pk"
echo "fo_dc_na = $fodc"
echo "fo_g_ns = $gfo"
echo "i_ua = $isup"
.endc

.end
