.. ---------------------------------------------------------------------------
.. architecture.rst -- second-cut plan: currents, budgets and blocks
.. ---------------------------------------------------------------------------

===============================
llacap architecture, second cut
===============================

1. Design
=========

The first cut met the main function at typical and missed the offset, the
node margin, the admittance phase and the code-0 capacitance (figures in
the design review).  The measured cause is the input chain: near-minimum
devices between the X capacitor and the squarers, whose DC errors reach OUT
multiplied by k_a·R = 3.75 MOhm at code 7, and a 1.6 MHz low-pass at Y that
kept the node loop stable at the cost of phase.  The second cut keeps the
signal path (CCII, two mirror_in, two squarers, mirror_out) and changes how
each stage is biased and sized.  The Y low-pass is removed.

Code 0 is made passive.  C_F = 40 pF (less the parasitic capacitance at F)
is the whole of C_EQ at code 0, so the bias has no fixed leg (f = 0) and
IB = code·Iu.  This departs from the specification's two-unit fixed leg: the
two units are drawn as a MIM capacitor.  It brings the node loop gain at
code 7 from 5 to 3.5, which the node margin needs (design review, R3), and
it takes the code-0 capacitance out of the reach of bias mismatch (S3).

The CCII's standing current follows the code.  The X output device carries
I_s = IB/n, and the Z outputs deliver their standing current straight into
mirror_in as the squarers' bias, so no standing current is cancelled and the
chain has no separate IB/n legs.

2. Signal path and currents
===========================

The gain n = 60 is split between the CCII's Z copies (4) and one followed
pfet stage in each mirror_in (15), so that the mirror_in input runs at
IB/15 rather than IB/60.  The table gives each quantity at tt.

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - Quantity
     - Value
     - Reason
   * - Unit current Iu
     - 2 uA: 0.5 uA V_GS(ZTC)/R_u and 1.5 uA PTAT/R_p
     - follows 1/R of the res_high_po and rises with temperature (section 5)
   * - IB = code·Iu
     - 0 to 14 uA
     - k_a = 5·code with n = 60 and IA = 12 uA; k_a(7) = 35
   * - X standing current I_s = IB/60
     - 0, 33 nA to 233 nA
     - one long nfet output device; its copies carry only their own error
   * - Z outputs (4 units each of the output device)
     - sink 4·(I_s ∓ i), 133 nA to 933 nA
     - ZP sinks 4·(I_s − i), ZN sinks 4·(I_s + i)
   * - mirror_in (1:15, one followed pfet stage)
     - sources IB ∓ 60·i
     - input diode and 15 copies on one follower-driven gate
   * - IA
     - 12 uA from IREF
     - IB/IA = 1.17 at code 7, 1.45 at the cold crossing (S1: at most 1.5)
   * - C_F and R_d
     - 40 pF in series with R_d ≈ 300 Ohm res_high_po (303 Ohm at tt)
     - node loop gain M = 3.5 at code 7, zero on the CCII's second pole
   * - C_X
     - 44.05 um MIM plus the drawn X net, 4.0 pF
     - 4.0 pF as in the first cut

The bias cell sinks IS = IB/15 from a pfet reference diode inside the CCII,
which mirrors it into the X source (I_s) and into the source of 8·I_s that
forms ZN (ZN = 8·I_s − 4·(I_s − i)).  At code 0 IS is zero and the whole
multiplier carries no signal current.  The CCII's tail (ICC), the mirror_in
followers (IMA, IMB), IA (IAA, IAB), the squarers' follower currents (IFA,
IFB), mirror_out (IO) and the buffer (IBUF) are fixed currents from IREF.

3. Offset budget
================

At code 7 and tt, with k_a = 35, I_s = 233 nA and R = 100 kOhm, a relative
error that acts like i on both sides reaches OUT with a weight of
k_a·I_s·R = 0.82 V, and one on a single side with half of it, 0.41 V.  The
output device's own error enters both Z copies in phase and so acts like i.
Errors at FO reach OUT through R alone (0.1 mV per nA).  The budget aims at
32 mV at tt, which leaves room for the slow corner's higher resistor and
gm/I against the 60 mV limit.

.. list-table::
   :header-rows: 1
   :widths: 44 14 14 14 14

   * - Error source
     - Weight
     - Sigma
     - Share at tt
     - Device target
   * - X source (one pfet unit) against the 8·I_s source
     - 0.82 V
     - 1.06 %
     - 8.7 mV
     - 1 % a unit
   * - output device (one nfet unit), in both Z copies
     - 0.82 V
     - 1 %
     - 8.2 mV
     - 1 % a unit
   * - ZP copy, ZN copy, ZN inversion diode and its copy
     - 0.41 V
     - 1 %
     - 4.1 mV
     - 1 % a unit, 4 units each
   * - mirror_in ratio, both sides
     - 0.41 V
     - 1.46 %
     - 6 mV
     - 1 % a unit
   * - IA of side A against side B (weight 2 in I1 + I2)
     - 0.1 mV/nA
     - 81 nA
     - 8.1 mV
     - 0.24 % each
   * - squarer devices and mirror_out copies
     - 0.1 mV/nA
     - 120 nA
     - 12 mV
     - 0.33 % of I1 + I2 a side
   * - buffer
     - 1
     - 5 mV
     - 5 mV
     - as built

The sum in quadrature is 21 mV at tt.  The common reference of IS (the bias
cell's output device) cancels between the two sides and moves only k_a.
Every sigma is taken from benches/devices.py at the device's own current at
code 7 and is checked again at ss, -40 C, where it is larger.

4. Speed budget
===============

The admittance phase allows the active path about 89 ns of summed time
constants at 200 kHz (5° after the dilution by C_EQ/(k_a·C_X) = 1.29).  The
node loop M·H(s)·(1 + s·R_d·C_F) with M = 3.5 needs one dominant pair and
nothing else below 30 MHz, and no more than three such poles on a side; with
poles at 3.5 MHz and 10 MHz, the zero on 10 MHz and three poles at 30 MHz the
loop model gives 55° and 4.6° at tt, and with the three at 40 MHz it gives
60° at fast (M = 3.8) and 53° at the cold crossing (M = 4.3).  Each target
below is at code 7, tt.

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Stage
     - Target
     - Time constant
   * - CCII closed loop Y to X
     - real poles near 3.5 MHz and 10 MHz; ccii_pm ≥ 55°
     - 55 ns to 62 ns
   * - ZN inversion node (side B only)
     - 40 MHz or more
     - 2 ns on average
   * - mirror_in input node and follower
     - 40 MHz or more each
     - 8 ns
   * - squarer and its local loop
     - 40 MHz or more, no capacitor at its input
     - 4 ns
   * - mirror_out
     - 40 MHz or more
     - 2 ns (side B only)
   * - R_d with C_F
     - zero at the CCII's second pole
     - 0.2° at 200 kHz

The gate node of the CCII carries nine units (the output device and two Z
copies of four).  At 55 fF a unit (0.5/20 um) that is 0.5 pF, and with the
first-stage load it sets R_g near 20 kOhm and gm1 near 1.6 mS (about 75 uA a
side of the lvt pair) for the 13.5 MHz gate pole.  At lower codes I_s falls
with the code, so the CCII and mirror_in slow down, but the node loop gain
M = (C_EQ − C_F)/C_F falls with it (2.5 at code 5, 0.5 at code 1) and no
phase row applies there.  mirror_in's slowest active bias is code 1 (133 nA).

5. Gain over the corners
========================

k_a = n·IB/(2·IA) times the squarers' own law.  IA comes from IREF; IB is
code·Iu, and Iu carries the corners:

* Flat part, 0.5 uA: the gate-source voltage of a 2/8 um nfet_01v8 at its
  zero-temperature-coefficient current (3 uA from IREF), forced across a
  res_high_po R_u (911 um of 0.69 um) by a loop; one of the loop's four
  output units reaches the IS reference.
* PTAT part, 1.5 uA: V_GS(MA) - V_GS(MB) = n·U_T·ln(8 x 1 uA / I_p) from
  two groups of 5/1 um nfets in weak inversion (four at 1 uA from IREF,
  32 at I_p), across R_p, 107 um of the same res_high_po; two copies
  reach the IS reference.

Both parts follow 1/R of the filter's resistor, so k_a·R holds where the
resistor alone moves (the crossings with res against the transistors).  The
PTAT part rises with temperature, where the squarers' gain falls: a
0.59/3 um nfet at 0.2 V to 0.6 V of overdrive gives the squarer 7 % more
gain at -40 C and 10.5 % less at 105 C than at 27 C (squarer bench), a
drift of the device's law that no size meeting the 150 mV overdrive row
removes (design failures, 8.2).  An earlier cut took the whole correction
from the resistor (Iu = V_GS/R_u - I_fix, three times its tilt); it held
the main corners and broke the crossings (failures 8.6).

Figures below: ``signoff sim signoff/llacap.toml bias`` and ``ceq``, ``lpf``
at commit 94150e8, extracted core with bias and buffer as schematics, no
mismatch; the crossings are in the crossing record.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Figure
     - Slow
     - Fast
     - Limit
   * - k_a at code 7 against tt (bias)
     - -16.5 %
     - +21.0 %
     - at most -3 % / at least +3 %
   * - squarer gain g7 against tt
     - +7.0 %
     - -10.5 %
     -
   * - ceq_code0
     - 44.50 pF
     - 35.46 pF
     - 35.2 pF to 44.8 pF
   * - ceq_code7
     - 186.2 pF
     - 175.4 pF
     - 158.4 pF to 201.6 pF
   * - f3db_code6
     - 8.79 kHz
     - 11.42 kHz
     - 7.5 kHz to 12.5 kHz

The code-0 window is the MIM's own (+11.8 % and -11.0 % with the parasitics
at F, against ±12 %), so C_F is sized from the simulated total at F to sit
midway, 0.7 % inside each limit.  Two rows of the project's own hold the
tilt (k_a at code 7 at least 3 % under its tt value at slow and 3 % over at
fast), and ib_ratio is judged as IS at each code against code 7, by code/7,
within 0.3 %.

6. Blocks and ports
===================

Leaf cells are xschem schematics; core, active_cap and llacap are SPICE.
The port lists below replace the first cut's.

.. list-table::
   :header-rows: 1
   :widths: 15 45 40

   * - Cell
     - Ports
     - Change
   * - ccii
     - VDD VSS Y X XF ZP ZN ICC IS
     - output device a long nfet at I_s; Z copies 4:1; no cancellation sinks
   * - mirror_in
     - VDD VSS IN OUT IM
     - one followed pfet stage, 1:15; its own follower bias
   * - squarer
     - VDD VSS IN OUT IA IF
     - local loop compensated without a capacitor at IN
   * - mirror_out
     - VDD VSS INB FO IO
     - sized for matching at its poles
   * - bias
     - VDD VSS IREF CODE0 CODE1 CODE2 ICC IS IMA IMB IAA IAB IFA IFB IO IBUF
     - Iu = V_GS/R_u; IS sinks IB/15 with no fixed leg; IA matched to 0.24 %
   * - core
     - VDD VSS Y FO ICC IS IMA IMB IAA IAB IFA IFB IO
     - CCII's Y is the core's Y; no RC at Y
   * - active_cap
     - VDD VSS F FO IREF CODE0 CODE1 CODE2 IBUF
     - C_F of 40 pF in series with R_d

7. Model
========

model/llacap.va models the active capacitor at F for OpenVAF and ngspice.
The code enters as three continuous voltages, weighted 1, 2 and 4, so a
code step is as smooth as its pins.  The equations are these:

.. code-block:: text

   C_EQ(code) = C_node + k_a(code)·C_X
   k_a        = 5·(f + code)·(1 + e(code))        f = 0, e straight between codes
   i_a        = k_a·(C_X·dv_s/dt + g_X·(v_s − v_q))
   I(F)       = C_node·dV/dt + g_FO·(V − v_q) + i_lim·tanh(i_a/i_lim) + i_os

v_s is V(F) behind the active path's first pole f_p, and i_lim, the
multiplier's largest output current, goes as k_a squared.  C_node is C_F
with R_d, the CCII's Y, the squarers' FO, the buffer's input and the drawn
wiring of F, with Y's own capacitance added at code 0, where the CCII is
idle and does not bootstrap it.

The model bench (benches/model.py, [[bench]] model) takes every parameter
from the blocks at the corner, never from the whole circuit.  The bias
cell feeds the CCII, both mirror_in, the squarers with mirror_out and the
buffer as it feeds the core, and the signal chain is broken between blocks
so that each is read alone.  The table lists where each parameter comes
from.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Parameter
     - Block figure
   * - e(1) to e(7)
     - k_a = (X over Y)·(ZN over X·mirror_in A·squarer A + ZP over X·mirror_in B·squarer B with mirror_out), at 10 kHz, each code
   * - C_X
     - current into the 44.05 um MIM and the extracted X wiring over V(X), 10 kHz
   * - C_node, c_y0
     - C_F with R_d, Y's input, FO's output and the buffer's input, 10 kHz, plus the extracted wiring of Y and FO
   * - g_X
     - Z currents per volt at X (Y stepped by 40 mV) through the chain, code 7
   * - g_FO, i_os
     - FO current at 0.7 V and 0.9 V, and at 0.8 V with the chain balanced, code 7
   * - i_lim
     - FO current with one squarer at twice IB and the other at 1 nA, code 7
   * - f_p
     - summed lag of the four blocks at 200 kHz, code 7

The bench then runs the model and the active capacitor (extracted core,
bias and buffer from their schematics), each at the eight codes, and
prints the largest difference in C_EQ at 10 kHz as ceq_err_pct.

The model's parameters and its agreement at each corner are given below,
from ``signoff sim signoff/llacap.toml model --corner tt,slow,fast`` at
commit b1e1502 (the blocks as schematics, the active capacitor with the
extracted core).

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - tt
     - slow
     - fast
   * - k_a at code 7
     - 35.99
     - 32.02
     - 39.98
   * - C_X
     - 4.008 pF
     - 4.476 pF
     - 3.564 pF
   * - C_node (c_y0 at code 0)
     - 39.25 pF (1.37 pF)
     - 43.86 pF (1.72 pF)
     - 34.87 pF (0.51 pF)
   * - g_X, g_FO
     - 0.10 nS, 11.9 nS
     - 0.10 nS, 19.6 nS
     - 0.19 nS, 23.4 nS
   * - i_os, i_lim at code 7
     - 0.82 nA, 8.48 uA
     - 0.12 nA, 6.15 uA
     - 8.57 nA, 6.92 uA
   * - lag at 200 kHz, f_p
     - 9.18°, 1.24 MHz
     - 9.87°, 1.15 MHz
     - 8.98°, 1.27 MHz
   * - largest C_EQ difference (code)
     - 0.82 % (7)
     - 0.52 % (7)
     - 1.13 % (7)
