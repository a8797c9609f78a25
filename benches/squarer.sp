* ---------------------------------------------------------------------------
* squarer.sp -- multiplier gain, linearity, speed, local loop and FO
* ---------------------------------------------------------------------------

.param ib     = 14u
.param swing  = 0
.param inj_d  = 0
.param inj_g  = 0
.param vfo    = 0.8

* ---------------------------------------------------------------------------
* Supplies: one a cell, so each cell's own current can be read
* ---------------------------------------------------------------------------
Vdda vdda 0 {vdd}
Vddb vddb 0 {vdd}
Vddo vddo 0 {vdd}
Vddi vddi 0 {vdd}

* ---------------------------------------------------------------------------
* Stand-ins for mirror_in's outputs and the bias cell, 10 MOhm across each
* ---------------------------------------------------------------------------
* IN carries IB = code x 2 uA.  swing moves the two sides apart at DC (A up,
* B down); the AC parts are +1/2 and -1/2, so the input difference is 1.
Ina  vddi ina  dc {ib + swing} ac 0.5
Rina vddi ina  10meg
Inb  vddi inb  dc {ib - swing} ac -0.5
Rinb vddi inb  10meg
Iaa  vddi iaa  12u
Raa  vddi iaa  10meg
Iab  vddi iab  12u
Rab  vddi iab  10meg
Ifa  vddi ifa  5u
Rfa  vddi ifa  10meg
Ifb  vddi ifb  5u
Rfb  vddi ifb  10meg
Io   vddi io   12u
Ro   vddi io   10meg

* Probe currents either side of squarer A's RB, for its local loop gain
Ild  0 xsqa.d  dc 0 ac {inj_d}
Ilg  0 xsqa.dg dc 0 ac {inj_g}

* ---------------------------------------------------------------------------
* Two squarers and mirror_out, FO held at node F's level
* ---------------------------------------------------------------------------
xsqa vdda 0 ina fo iaa ifa  squarer
xsqb vddb 0 inb ob iab ifb  squarer
xmo  vddo 0 ob  fo io       mirror_out
Vfo  fo 0 {vfo}

.control
set num_threads=1

* ---------------------------------------------------------------------------
* Smallest overdrive and IN's range: codes 0, 1 and 7 with the full swing,
* and IB/IA = 1.45 with its full swing
* ---------------------------------------------------------------------------
set vovmin = 10
set vov17 = 10
set inmin = 10
set inmax = 0
foreach case 0 1 2 3 4 5 6
  if $case = 0
    alterparam ib = 0
    alterparam swing = 0
  end
  if $case = 1
    alterparam ib = 2u
    alterparam swing = 1u
  end
  if $case = 2
    alterparam ib = 2u
    alterparam swing = -1u
  end
  if $case = 3
    alterparam ib = 14u
    alterparam swing = 7u
  end
  if $case = 4
    alterparam ib = 14u
    alterparam swing = -7u
  end
  if $case = 5
    alterparam ib = 17.4u
    alterparam swing = 8.7u
  end
  if $case = 6
    alterparam ib = 17.4u
    alterparam swing = -8.7u
  end
  reset
  op
  foreach node ina inb
    let vin = v($node)
    if vin < $inmin
      set inmin = "$&vin"
    end
    if vin > $inmax
      set inmax = "$&vin"
    end
  end
  if $case > 0
    foreach s xsqa xsqb
      foreach m xm1 xm1o xm2 xm2o xr1 xr2
        let vov = @m.{$s}.{$m}.msky130_fd_pr__nfet_01v8[vgs] - @m.{$s}.{$m}.msky130_fd_pr__nfet_01v8[vth]
        if vov < $vovmin
          set vovmin = "$&vov"
        end
        if $case < 5
          if vov < $vov17
            set vov17 = "$&vov"
          end
        end
      end
    end
  end
end
alterparam swing = 0

* ---------------------------------------------------------------------------
* Gain at each code: FO current per unit of input difference at 1 kHz
* ---------------------------------------------------------------------------
set gains = ( )
foreach c 1 2 3 4 5 6 7
  alterparam ib = {$c * 2u}
  reset
  ac lin 1 1k 1k
  let gain = real(-i(vfo))
  set gains = ( $gains "$&gain" )
end
set lins = ( )
set linmin = 100
set linmax = -100
foreach c 1 2 3 4 5 6
  let lin = 100 * ($gains[$c] / ($gains[7] * $c / 7) - 1)
  set lins = ( $lins "$&lin" )
  if lin < $linmin
    set linmin = "$&lin"
  end
  if lin > $linmax
    set linmax = "$&lin"
  end
end

* ---------------------------------------------------------------------------
* Path at code 7: bandwidth, peaking, lag at 200 kHz
* ---------------------------------------------------------------------------
alterparam ib = 14u
reset
ac lin 1 200k 200k
let lag = -180 / pi * cph(-i(vfo))
let lag = real(lag)
set lag = "$&lag"
ac dec 40 1k 2g
let h = db(-i(vfo))
let ref = h[0]
let peak = vecmax(h) - ref
set peak = "$&peak"
let k = 0
while h[k] > ref - 3
  let k = k + 1
end
let fpath = frequency[k-1] + (frequency[k] - frequency[k-1]) * (ref - 3 - h[k-1]) / (h[k] - h[k-1])
let fpath = real(fpath) / 1e6
set fpath = "$&fpath"

* ---------------------------------------------------------------------------
* Local loop of squarer A, codes 0, 1 and 7.  Currents injected either side
* of RB give the two-node impedance matrix; its inverse separates RB from the
* loop's transconductance, the drive-side and the gate-side admittances.
* ---------------------------------------------------------------------------
set pms = ( )
foreach c 0 1 7
  alterparam ib = {$c * 2u}
  alterparam inj_d = 1
  alterparam inj_g = 0
  reset
  ac dec 40 100k 2g
  let z11 = v(xsqa.d)
  let z21 = v(xsqa.dg)
  set first = $curplot
  alterparam inj_d = 0
  alterparam inj_g = 1
  reset
  ac dec 40 100k 2g
  let z12 = v(xsqa.d)
  let z22 = v(xsqa.dg)
  let z11 = {$first}.z11
  let z21 = {$first}.z21
  let det = z11 * z22 - z12 * z21
  let gb = z21 / det
  let gloop = (z21 - z12) / det
  let yd = (z22 - z21) / det
  let yl = (z11 - z21) / det
  let t = gloop * gb / (yd * yl + yd * gb + yl * gb)
  let tm = mag(t)
  let tp = 180 / pi * cph(t)
  let pm = 360
  let k = 1
  while k < length(tm)
    if tm[k-1] >= 1
      if tm[k] < 1
        let pmk = 180 + tp[k]
        if pmk < pm
          let pm = pmk
        end
      end
    end
    let k = k + 1
  end
  set pms = ( $pms "$&pm" )
end
alterparam inj_d = 0
alterparam inj_g = 0
set pmin = $pms[2]
if $pms[3] < $pms[2]
  set pmin = $pms[3]
end

* ---------------------------------------------------------------------------
* FO at code 7: standing current, conductance from 0.7 V to 0.9 V, supplies
* ---------------------------------------------------------------------------
alterparam ib = 14u
reset
op
let fodc = -i(vfo) * 1e9
set fodc = "$&fodc"
let ia = -i(vdda) * 1e6
let ib_ = -i(vddb) * 1e6
let isq = ia
if ib_ > ia
  let isq = ib_
end
let imo = -i(vddo) * 1e6
set isq = "$&isq"
set imo = "$&imo"
alterparam vfo = 0.7
reset
op
let ilow = -i(vfo)
set ilow = "$&ilow"
alterparam vfo = 0.9
reset
op
let gfo = (-i(vfo) - $ilow) / 0.2 * 1e9
set gfo = "$&gfo"

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
let vov_mv = $vovmin * 1000
let vov17_mv = $vov17 * 1000
echo "g1 = $gains[1]"
echo "g7 = $gains[7]"
echo "lin1_pct = $lins[1]"
echo "lin2_pct = $lins[2]"
echo "lin3_pct = $lins[3]"
echo "lin4_pct = $lins[4]"
echo "lin5_pct = $lins[5]"
echo "lin6_pct = $lins[6]"
echo "lin_min_pct = $linmin"
echo "lin_max_pct = $linmax"
echo "vov_min_mv = $&vov_mv"
echo "vov_c17_mv = $&vov17_mv"
echo "in_min_v = $inmin"
echo "in_max_v = $inmax"
echo "path_mhz = $fpath"
echo "lag_deg = $lag"
echo "peak_db = $peak"
echo "loop_pm_deg = $pmin"
echo "loop_pm0_deg = $pms[1]"
echo "fo_dc_na = $fodc"
echo "fo_g_ns = $gfo"
echo "i_ua = $isq"
echo "i_mo_ua = $imo"
.endc

.end
