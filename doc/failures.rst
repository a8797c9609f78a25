.. ---------------------------------------------------------------------------
.. failures.rst -- design failures met on the way, cause and fix
.. ---------------------------------------------------------------------------

======================
llacap design failures
======================

Each entry gives what failed, the cause and the fix.  Figures are from
``signoff sim signoff/llacap.toml BENCH`` at the corner named, with no
mismatch: on the schematics in sections 1 to 7, and in section 8 on the
extracted core (bias and buffer as schematics) unless the entry says
otherwise.  The closing figures are those of the README.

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

5. Second cut: bias
===================

5.1 Unit-current loop with 40 degrees of margin at fast
   The loop that forces the ZTC gate-source voltage across R_u was
   compensated with 1.3 pF and a 60 kOhm zero resistor.  Fix: a 35 um MIM
   with a 90 kOhm zero resistor; the margin is 80 degrees or more (bias
   bench).

5.2 Loop margin read 4 % off
   Cause: the resistance that the kit reports for a res_high_po leaves out
   its temperature coefficient, and the bench divided by it.  Fix: the bench
   reads the injection resistor from its own drop at 10 Hz.

5.3 IS code error of 1.3 % at slow
   Cause: leg cascodes of different widths fell in different model bins,
   and the units sat at the edge of saturation.  Fix: one 1/1 um cascode a
   unit and a higher cascode bias; the error is 0.02 %.

5.4 IA 6 % low at slow, which cancelled the tilt
   Cause: the IREF copy sat at 0.27 V of VDS while its diode sat at 0.75 V,
   and a long nfet still moves 2 % over that span.  Fix: L = 8 um with
   self-cascodes on both; IA moves 0.7 % from tt.

5.5 Tilt of only 7 %
   Cause: a 0.35 um wide R_u has a smaller corner spread than the filter's
   0.69 um resistor.  Fix: R_u drawn at 0.69 um, as the filter resistor; the
   tilt is -5.3 % at slow and +7.0 % at fast.

6. Second cut: mirror_in
========================

6.1 Ratio read as 31 at code 1
   Cause: the bench's 10 MOhm beside the stand-in sink drew current from IN
   and was not counted.  Fix: an ammeter reads the whole IN current.

6.2 Input cascode in triode at code 1
   Cause: a fixed cascode bias.  Fix: the cascode gate is taken from the
   mirror gate through a 150 kOhm and pfet-capacitor filter.

6.3 Follower loop unstable with 2/8 um and 3/6 um units
   The margin fell from 17 degrees to below zero with 12 dB to 37 dB of
   peaking.  Cause: with the kit's 40/60 split of channel charge the input
   unit has a right-half-plane zero near gm/C, below the loop's crossover at
   code 1.  Fix: 1/6 um units; the ratio sigma is 1.3 % rather than 1 %.

6.4 xschem stopped with no netlist
   Cause: a symbol pin's direction differed from the schematic pin's.  Fix:
   the two made equal.

6.5 mirror_in lag with a flat magnitude
   The mirror lagged 34 degrees at 10 MHz with its gain flat to 20 MHz in
   the circuit, where its own bench showed a 50 MHz -3 dB point.  Cause:
   the 40 fF of wire load on the Z net sat inside the follower loop.  Fix: a
   common-gate nfet between IN and the sensed node, IN held near 0.68 V by
   a replica branch; 14 degrees at 10 MHz.  Its first sizing peaked 2.3 dB,
   mended with a 16 um follower.

7. Second cut: CCII
===================

7.1 Output device at the edge of triode
   With the nfet cascode bias from a long diode, the output device's drain
   sat at 0.27 V and its copies were 1.35 % off; the cascode sources also
   moved 0.27 V over the corners.  Fix: each cascode bias is a replica device
   on 0.45 V of res_high_po.

7.2 pfet units and the IS cascode in triode at slow or fast
   Cause: 1/1 um pfet cascodes need about 1.1 V of VSG.  Fix: 8/0.5 um
   cascodes on the replica bias.

7.3 Y-to-X gain error of 0.8 % to 0.96 % at slow
   Cause: the pair's drains sat 0.5 V apart and their output conductances
   differed.  Fix: an nfet follower on the load mirror lifts d1 to g's
   level; the error is 0.06 % to 0.25 %.  Cascoding the pair instead made
   R_g follow the code and cut the code-1 margin to 31 degrees.

7.4 IS reference port at 0.19 V at slow
   A plain pfet diode at 933 nA left the bias cell's sink out of
   saturation.  Fix: the reference units' gates are driven by a follower
   from the IS port, which sits at 0.87 V at slow; a 1 pF MIM on IS makes
   that node dominant, because without it the reference loop rang after
   code steps.

7.5 Model-bin stops
   An nfet 4/1 with nf = 2 or 4 and a pfet 4/1 with nf = 4 stopped ngspice
   (negative Dsub).  Fix: single fingers or 1 um units.

7.6 ZN inversion node at 6.3 MHz
   No unit that matches to 1 % reaches 40 MHz at 233 nA: 0.5/20 um gives
   1.7 MHz, 0.5/8 um (chosen) 6.3 MHz at 2.4 % a unit.  A follower-driven
   gate does not fit in 1.62 V.  Not fixed: side B carries this pole (see
   the node and phase rows).

7.7 F fed through into both Z outputs
   At 20 MHz the Z current ran 1.3 times the X current.  Cause: the wide
   feedback-side lvt device's gate capacitance carried F into X, and the
   output device copied it.  Fix: that device made 40 um wide, a third of
   the Y side.

7.8 Node loop at -1.4 degrees on the first integration
   The CCII's poles at 2.8 MHz and 7.2 MHz with 0.5/20 um output units,
   mirror_in's follower loop loaded by the Z net, and the ZN node near
   6 MHz put three lags under the loop's 7 MHz crossover (node bench, tt).
   Fix: 0.5/8 um output units, a 170 uA tail and R_g retuned (poles 3.3 MHz
   and 25 MHz), mirror_in's common-gate input, R_d about 300 Ohm; 46 to 48
   degrees at every corner.

8. Drawn core and the corners
=============================

8.1 k_a 5 % low at tt
   C_EQ at code 7 read 171 pF on the extracted core and 167 pF on the
   schematic, against 180 pF.  Cause, from the currents along the chain
   at code 7 (AC, tt): the 42.9 um MIM at X gives 3.70 pF and the Z
   outputs carry 4.04 times its current, so the X devices add under
   0.05 pF, not the 0.3 pF that the plan assumed; the drawn X net adds
   0.1 pF.  Fix: the MIM made 44.05 um a side, so C_X is 4.0 pF on the
   extracted core; code 7 reads 177.5 pF at tt.

8.2 The squarer's gain moves with temperature and undid the tilt
   The squarer bench gives g7 0.2932 at tt, 0.3136 at slow (+7 %) and
   0.2624 at fast (-10.5 %), against a tilt of -5.3 % and +7.0 % from the
   bias cell; C_EQ at code 7 was 148.6 pF at fast (limit 158.4).  Cause:
   the law of a 0.59/3 um nfet at 0.2 V to 0.6 V of overdrive, not the
   process: a device sweep gives gain/ideal 0.884 at tt, 0.778 at tt and
   105 C, 0.945 at tt and -40 C.  A square law that holds over temperature
   needs short devices or less than 150 mV of overdrive (squarer_overdrive
   row); moving the loop's reference devices R1 and R2 into moderate
   inversion left the drift as it was (+7.9 % and -11.2 %).  First fix
   (commit 9002db8), in the bias cell: I_fix, four IREF units (4 uA), into
   the R_u node, with R_u shortened to 303 um, so Iu = V_GS/R_u - I_fix
   moves three times the resistor's tilt: k_a -15.8 % at slow and +20.9 %
   at fast, C_EQ at code 7 170.9 pF at fast and 182.7 pF at slow.  It
   failed at the crossings (8.6).

8.3 Node loop lost its margin on the extracted core
   The node bench on the extracted core gave -3.0 degrees at tt, 20.8 at
   slow and -27.6 at fast (46 to 62 on the schematic).  The step response
   at tt crept past its final value 100 us after the step, and the fast
   filter transient did not finish in 15 minutes.  Cause: the core's wiring,
   about 100 fF on each internal net, lumped to ground on the schematic
   costs 39 degrees (ccii 7, mirror_in 11, squarers 11, core nets 13), and
   two couplings into current-mode nodes (X to squarer A's D, 16 fF; ZP to
   squarer B's D, 11 fF) about 11 degrees more.  Fix: the CCII's gate diode
   MG made 2/1 um, which spreads its closed-loop poles to 1.7 MHz and
   38 MHz; 52 degrees at fast, 72 at tt, 84 at slow (commit 9002db8; 48.6
   at fast with the unit current of 94150e8).  Its cost is the
   admittance phase: 7.9 to 8.2 degrees against 5 (phase_code7 stays
   pending).  A smaller R_d or removing the two couplings alone gave 8 to
   9 degrees.

8.4 Code 0 read 2.5 % higher in the mismatch bench
   ceqmm (AC) gave 45.5 pF at slow where ceq (20 mV peak) gave 44.4 pF.
   Cause: at code 0 the CCII carries no standing current, so its
   small-signal input capacitance differs from the 20 mV figure.  Fix: the
   mismatch bench uses the row's own stimulus (20 mV peak at 10 kHz, four
   periods, a 0.5 us step).

8.5 Code 0 at the edge of both limits
   With C_F passive the window at code 0 is the MIM's own (+11.8 % and
   -11.0 % with the parasitics at F against ±12 %).  C_F made 69.66 um a
   side (four MIMs) to sit midway: 44.50 pF at slow and 35.46 pF at fast
   (ceq bench, extracted core), 0.7 % inside each limit.

8.6 The amplified tilt broke the crossings
   With Iu = V_GS/R_u - I_fix the bias bench gave k_a +78.7 % at ss with
   res and cap low and -59.1 % at ff with res and cap high; C_EQ at code 7
   read 269.6 pF and 95.8 pF there, and the filter's time constant 11.6 us
   at ff with res and cap high (crossings at commit 9002db8).  Cause:
   tripling the resistor's tilt to undo the squarer's temperature drift
   made k_a·R move with R squared.  Fix (commit 94150e8): Iu = 0.5 uA of
   V_GS(ZTC)/R_u plus 1.5 uA of a PTAT voltage, n U_T ln(8 x 1 uA / I_p)
   from two weak-inversion nfet groups, over R_p, a res_high_po of the same
   width.  Both parts follow 1/R, and the PTAT part rises with temperature
   where the squarer's gain falls.  Bias bench: k_a -16.5 % at slow, +21.0 %
   at fast, +4.4 % at ss with res and cap low, -2.6 % at ff with res and
   cap high; C_EQ at code 7 is 175.4 pF at fast and 186.2 pF at slow (ceq
   bench, extracted core).


9. Model bench
==============

9.1 The blocks gave k_a 3.4 % high
   The first model bench read k_a(7) = 36.48 from the blocks against 35.3
   from the extracted active capacitor, so the model read C_EQ(7) at
   185.5 pF against 182.0 pF at tt.  Cause: the bias cell's outputs were
   each loaded by a kit nfet diode, whose level differs from the pins that
   they feed.  The cell's IA output gave 11.88 uA into the diode and
   12.09 uA into the squarer's IA pin (1.15 V), so the squarers' gain read
   1.2 % high, and the rest came from the same cause in the other legs.
   Fix: the bias cell feeds every block as it feeds the core, each output
   behind an ammeter.  The model then reads 183.5 pF (0.8 %).

9.2 Code 0 read 3.3 % low
   The model gave 39.25 pF at code 0 against 40.60 pF.  Cause: at code 0
   the CCII carries no standing current, so its loop does not bootstrap
   Y's gate capacitance, which then adds 1.37 pF at F.  Fix: the model's
   node capacitance gains c_y0, Y's capacitance at code 0 less its value
   at code 7, both from the CCII block (0.05 % at code 0).

9.3 The transistor step took 5 GB
   Eight copies of the active capacitor with the extracted core in one
   deck took 5.4 GB a corner, 16 GB for a CI run with three corners at
   once.  Fix: one copy stepped through the codes, 1.1 GB at most and
   2 minutes a corner.

9.4 ngspice's ac lin 2 gives one point
   The block pass asked for 10 kHz and 200 kHz with `ac lin 2` and got
   only the first.  Fix: `ac lin 3` (10 kHz, 105 kHz, 200 kHz), read at
   the first and last point.

9.5 Code steps stalled at the first edge
   The code-step record did not pass the edge from code 0 to 1 at fast
   under the trapezoidal rule.  Cause: the model's current limit went as
   k_a squared to a 1 pA floor, so near code 0 its tanh was at full scale
   for any slew at F.  Fix: the limit is held at its code-1 value below
   code 1 (commit 622cab1); the records keep Gear integration.
