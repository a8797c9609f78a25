.. ---------------------------------------------------------------------------
.. failures.rst -- design failures met on the way, cause and fix
.. ---------------------------------------------------------------------------

======================
llacap design failures
======================

Each entry gives what failed, the cause and the fix.  Figures are from the
schematics at the corner named, as run by ``signoff sim`` on the bench named
while the block was designed; the closing figures are those of the README.

1. CCII
=======

1.1 First-stage devices out of saturation at slow
   The lvt pair's drain sat at 0.21 V at ss, -40 C, 1.62 V, so one side of
   the pair was in triode and X stood 20 mV away from Y (ccii bench).
   Cause: pfet_01v8 needs about 1.2 V of gate drive at 1 uA there, which
   left the pair 0.23 V.  Fix: wider first-stage load devices.

1.2 Y-to-X gain error of 0.16 % to 0.45 % at slow
   Cause: with the pair near the edge of saturation, a few mV between its
   two drain voltages changed their output conductance a lot, and the tail's
   conductance added to it.  Fix: the load mirror is built from 1 um fingers
   at the sensed device's current density, so its drain tracks its gate
   within 7 mV.  The error at slow fell to 0.076 %.

1.3 Z- standing current of -6.4 nA at slow
   Cause: the pfet diode of the Z- cancellation path pulled its node to
   0.22 V and crushed the nfet cascode below it.  Fix: that pfet pair made
   W = 8 um, L = 4 um, which lifts the node to 0.37 V; the leftover is
   -0.43 nA.

1.4 Follower margin traded against X impedance
   Both follow the length of the gate-node diode MPD2: L = 2 um gave 55.4
   degrees at fast, L = 1.5 um gave 3.02 kOhm at X at slow.  L = 1.75 um
   meets both (58.5 degrees, 2.85 kOhm).

2. Bias and op-amp
==================

2.1 Code pull-down with no operating point at slow
   A single nfet_01v8 of W = 0.42 um, L = 20 um evaluates to nan at ss,
   -40 C, and the whole bias operating point failed.  Fix: two 0.5/20 um
   devices in series.

2.2 IB/IA ratio moved 0.5 % over corners
   Cause: in the kit's ss and ff corners the current per finger of a
   12-finger pfet differs from a single finger's by +0.56 % and -0.5 %
   (0 at tt).  With IA built as one 12-finger device the IB/IA error reached
   0.58 % at slow and 0.45 % at fast (bias bench).  Fix: every half unit of
   IA and IB is its own single-finger instance; the error is now 0.08 % at
   slow and 0.017 % at fast.

3. Node loop
============

3.1 Node F oscillated with C_F = 10 pF
   The node bench at tt showed a loop gain of 15.5 above 1 MHz at code 7,
   already 111 degrees late at 10 MHz, and crossing unity beyond 180
   degrees; the filter transient limit-cycled and took 15 minutes.  Cause:
   with C_F = 10 pF the loop gain is C_EQ/C_F - 1 = 17, which needs every
   pole of the path but one at 160 MHz or more, and the multiplier's poles
   sit near 8 to 30 MHz.  Fix: C_F raised to 30 pF (four 7.5 pF MIMs; fixed
   leg 0.5 units), which brings the loop gain to 5 at code 7 and under 1 at
   code 0, and a 50 kOhm res_high_po with a 2 pF MIM ahead of the CCII's Y
   input makes a dominant pole at 1.6 MHz.  Node margin at tt became 35
   degrees (45 needed), so the row stays open.

3.2 Conductance of 2.1 uS at F
   The codes bench at tt showed 2.1 uS in the active path at every code:
   40 degrees of admittance phase at code 0, a DC gain from IN to OUT of
   0.81 and a time constant of 14.4 us at code 7 (filter bench).  Cause: the
   devices on FO (squarer A's output copies and mirror_out's copies) were
   not cascoded, and carried 36 uA of standing current.  Fix: each squarer
   folds its output, so only PCU - I1 - I2 (2 to 6 uA) reaches FO, through
   common-gate and cascoded devices; mirror_out's copy is cascoded too.  FO
   now shows 17 nS at tt (squarer bench), the DC gain is 0.995 and the time
   constant 17.1 us (filter bench, tt).

4. Multiplier
=============

4.1 Thesis squarer out of headroom
   The stacked squarer puts two gate-source voltages at one gate; pfet_01v8
   alone needs 1.2 V to 1.3 V at ss, -40 C, 1.62 V, so no such stack fits.
   Fix: an alternating loop VGS(M1) - VGS(R1) + VGS(M2) - VGS(R2) = 0, with
   no node two gate-source drops above a rail and the floating pair's bulk
   tied to its source (deep n-well when drawn).

4.2 Broken model bins at odd device sizes
   Single-finger pfets of W = 1 um and an nfet of W = 6 um, L = 4 um hit
   model bins that stop ngspice (negative Nfactor, Pclm), and copy ratios
   came out 15 % to 40 % off.  Fix: every matched group is repeated unit
   instances of a size that works (pfet W = 2 um, nfet W = 1 um or
   0.5 um).

4.3 Input passed straight to the output
   The first squarer took its output from the follower's shunt device with
   the input entering at the floating node, so above the internal loop's
   bandwidth the input reached the output directly and the gain rose to 16.
   Fix: the input enters through the pfet flip and the output is formed
   from gate voltages only.

4.4 Dead state after power-up
   With a cascode gated from the square-law node, a supply ramp at ss,
   code 0 settled with that node at 0.03 V and the loop off.  Fix: the
   cascode is gated from the IA diode.

4.5 Gain halved at slow and doubled at fast
   The first mirror_in ran at three times IB/n and the excess 2·IB was taken
   back at the squarer, so any ratio error of the short copies was tripled;
   the squarer's input node moved from 0.38 V to 1.0 V over the corners and
   moved those ratios.  Fix: mirror_in is now two cascoded stages (gains 6
   and 10) whose copies run at one drain voltage, and the flip is cascoded;
   k_a now moves -5 % at slow and -10 % at
   fast against the bench's target (still outside the -0.3 % to +0.8 %
   window).
