.. ---------------------------------------------------------------------------
.. datasheet.rst -- llacap datasheet: rows, curves and limits of use
.. ---------------------------------------------------------------------------

================
llacap datasheet
================

1. Design
=========

llacap is a tunable capacitance multiplier and low-pass filter on SKY130,
made for the DC-offset-cancellation loop of an optical-link receiver.  A 100 kOhm res_high_po resistor feeds node F, and a two-stage
Miller op-amp with an nfet_01v8_lvt input pair buffers F into the next
stage's 5 pF.  The capacitance at F is made in current mode.  A CCII copies
F onto its X node, where C_X = 4.0 pF (a 3.9 pF MIM and the drawn X net)
draws a current i.  Two MOS square-law squarers multiply that current by
k_a = 5·code, and the product is sunk from F.  A passive C_F of 40 pF (four
MIMs with R_d in series) keeps the node's feedback loop stable and is the
whole of C_EQ at code 0, so C_EQ = C_F + k_a·C_X = 20 pF·(code + 2).  This
is the specification's k·4 pF with k = 5·(code + 2), 40 pF to 180 pF over
the 3-bit code.

The multiplier core (CCII, two mirror_in, two squarers, mirror_out and C_X)
is drawn in Magic, and every figure of a bench that holds it comes from its
extraction.  The bias cell, the buffer and C_F are simulated from their
schematics around it.  At tt the filter's -3 dB frequency is 39.1 kHz at
code 0, 9.83 kHz at code 6 and 8.70 kHz at code 7, and a 20 mV input step
at code 7 settles with a time constant of 18.2 us (section 5).

The block diagram shows the signal path and the bias.

::

    IN ──R 100k res_high_po──┬──── F ──────────────────► opamp (+) ──┬──► OUT (5 pF)
                             │     │ C_F 40 pF (MIM)           (−) ◄─┘
                active_cap   │ Y   ╧ R_d in series
     ┌───────────────────────┼────────────────────────────────────────FO───────────────┐
     │ core (drawn)          ▼                                         ▲               │
     │  ccii       Y ─ lvt pair ─► X ══ MIM 3.9 pF ══ VSS              │               │
     │             ZN, ZP: 4·(I_s ± i), I_s = IS/4 follows the code    │               │
     │  mirror_in ─► IB + 60·i ─► squarer A ─► I1 ─┐                   │               │
     │  mirror_in ─► IB − 60·i ─► squarer B ─► I2 ─┴─► mirror_out ─────┘               │
     │ bias       IREF 10 uA and CODE[2:0] ─► IS = code·Iu/15, IA, fixed biases        │
     │            Iu = V_GS(ZTC)/R_u + PTAT/R_p, follows 1/R, rises with temperature   │
     └─────────────────────────────────────────────────────────────────────────────────┘

2. Pins
=======

The llacap cell has the pins below.

.. list-table::
   :header-rows: 1
   :widths: 14 20 66

   * - Pin
     - Type
     - Function
   * - VDD
     - supply
     - 1.8 V nominal
   * - VSS
     - ground
     - 0 V, the return of every block
   * - IN
     - analog input
     - filter input from the data path, at a 0.8 V DC level, into the 100 kOhm resistor
   * - OUT
     - analog output
     - node F through the unity-gain buffer, into a 5 pF load
   * - IREF
     - current input
     - 10 uA sourced into the pin, which sinks it through an nfet diode to VSS
   * - CODE0
     - code input
     - code bit of weight 1
   * - CODE1
     - code input
     - code bit of weight 2
   * - CODE2
     - code input
     - code bit of weight 4

Each code pin is held low by two 0.5/20 um nfets in series, which draw
1.7 uA at 1.8 V (the design review, R8), so an open pin reads as 0.

3. Operating conditions
=======================

The block is specified and simulated over the conditions below.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 24

   * - Quantity
     - Minimum
     - Typical
     - Maximum
     - Unit
   * - Supply VDD
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Temperature
     - -40
     - 27
     - 105
     - °C
   * - Reference current into IREF
     -
     - 10
     -
     - uA
   * - DC level at IN
     - 0.7
     - 0.8
     - 0.9
     - V
   * - Load at OUT
     -
     - 5
     -
     - pF
   * - Code pin, logic 1
     -
     - VDD
     -
     - V
   * - Code pin, logic 0
     -
     - VSS
     -
     - V

The benches drive each code pin through 1 kOhm from VDD or VSS, and no
switching threshold between the two levels was measured.  Every row of
section 4 is specified with IN at 0.8 V.  The levels 0.7 V and 0.9 V bound the
rows dc_gain_07 and dc_gain_09 alone, and with IN at 0.7 V thd_code7 fails its
1 % at slow and fast.  The sign-off corners are the specification's, listed
below.  The resistors and capacitors move with the transistors.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 36

   * - Corner
     - Process
     - Supply
     - Temperature
     - Passives
   * - tt
     - tt
     - 1.8 V
     - 27 °C
     - typical
   * - slow
     - ss
     - 1.62 V
     - -40 °C
     - res and cap high
   * - fast
     - ff
     - 1.98 V
     - 105 °C
     - res and cap low

4. Rows
=======

The table gives every row of the sign-off configuration from the run named
in its title.  Typical is the figure at tt, the tt statistic for a row with
one, or the tt sample nearest the limits for a row that judges every
mismatch sample.  Worst is the figure nearest its limits, or farthest past
them, over the corners and samples.  Margin is its distance to the nearest
limit, negative where the limit is missed, and is also given in percent of
that limit except for rows in percent.  Source says whether a figure comes
from the extracted core, the schematics or the model.  Every row marked no
stands in section 8.

.. include:: datasheet_rows.rst

5. Curves
=========

Each curve below comes from a transistor run at tt with the extracted core.

5.1 C_EQ against code
---------------------

.. figure:: curve_ceq.png

   Run: ``make curves`` (``signoff sim signoff/llacap.toml codes phase lpf
   filter --corner tt --samples 0``) on commit 5ec3d8d with the lpf bench of
   commit c9bd53f, tt, extracted core with bias and buffer as schematics.

   C_EQ at 10 kHz from the codes bench (AC) rises from 40.60 pF at code 0 to
   181.99 pF at code 7 in steps of 18.0 pF to 21.1 pF.  The dashed line is
   the specification's k·4 pF, and the bars are its ±12 % windows at codes 0
   and 7.  The rows ceq_code0 and ceq_code7 use a 20 mV transient instead,
   which gives 39.83 pF at code 0 because the idle CCII's input capacitance
   differs in small signal (the design failures, 8.4).

5.2 Admittance phase at code 7
------------------------------

.. figure:: curve_phase.png

   Run: ``make curves`` as in 5.1, phase bench, tt, extracted core with bias
   and buffer as schematics.

   The phase of the admittance at F falls from 89.5° at 10 kHz to 82.1° at
   200 kHz and leaves the 5° band near 125 kHz, so phase_code7 reads 7.93°
   at tt against its 5° (section 8).

5.3 Filter response at codes 0, 6 and 7
---------------------------------------

.. figure:: curve_lpf.png

   Run: ``make curves`` as in 5.1, lpf bench at codes 6, 0 and 7, tt,
   extracted core with bias and buffer as schematics.

   The gain from IN to OUT with the 5 pF load falls 3 dB at 39.1 kHz at
   code 0, 9.83 kHz at code 6 and 8.70 kHz at code 7.  The shaded band is
   the window of the row f3db_code6.

5.4 Step response at code 7
---------------------------

.. figure:: curve_step.png

   Run: ``make curves`` as in 5.1, filter bench, tt, extracted core with
   bias and buffer as schematics.

   After the supply ramps up, IN steps by 20 mV at 250 us.  OUT follows
   with a time constant of 18.2 us (main_typ) and settles 0.87 mV under IN.

5.5 Layout of the core
----------------------

.. figure:: core_layout.png

   Run: the layout PNG as committed at 9002db8, drawn by KLayout from the
   GDS that layout/core.tcl makes (``make doc/core_layout.png``).  The
   core's cells and netlist have not changed since.

   The drawn core is 150 um by 550 um.  Its configuration gave SIGNOFF PASS
   in the CI run at commit 622cab1 with zero DRC errors, an LVS match and
   ceq_code7 on the extracted core at every corner (the README, section 2).

5.6 Model figures
-----------------

The Verilog-A model (the second-cut architecture, section 7) takes its
parameters from the block benches at each corner and agrees with the
active capacitor on the extracted core within 0.82 % at tt, 0.52 % at slow
and 1.13 % at fast, the largest difference at code 7 in each case (row
model_agrees, CI run at commit 622cab1).  The long records run on the model
at commit 3c8d3cc (``make record-settling``, ``record-codesteps`` and
``record-ceq``) and on transistors at commit 6116644, whose circuit is the
same (``make record-offset200``).  Their headline figures are given below.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Record
     - Figure
   * - Offset-cancellation loop, forward gain 10, steps of 1 mV to 50 mV
     - settles to 0.1 % in 2.7 us to 4.2 us at code 0, 12.4 us to 16.0 us
       at code 6 and 14.2 us to 17.9 us at code 7 (tt, slow, fast); the
       current limit is not reached (largest ratio 0.85 of it)
   * - Code steps 0 to 7 and back, 10 ns edges
     - F moves by 4.7 uV to 11.4 uV a step with no overshoot, settling in
       14.6 us to 80.8 us; the model carries no charge injection at the
       edges, so the circuit's own glitch is not in this record
   * - C_EQ at 10 kHz, codes 0 to 7
     - 40.62 pF to 183.5 pF at tt, 45.58 pF to 187.2 pF at slow,
       35.38 pF to 177.3 pF at fast
   * - Offset at code 7, 200 mismatch samples at tt (transistors)
     - sigma 62.9 mV, mean 4.1 mV, from -168.7 mV to 161.9 mV

6. Crossings and bad inputs
===========================

Each block's shortest bench was also run outside CI at the crossings that
the specification's ranges allow, at commit 94150e8 with no mismatch (the
crossing runs).  The table gives the main figures of the whole filter there,
on the extracted core with bias and buffer as schematics.

.. list-table::
   :header-rows: 1
   :widths: 20 14 14 13 13 13 13

   * - Crossing
     - C_EQ code 0 (pF)
     - C_EQ code 7 (pF)
     - f3db code 6 (kHz)
     - Time constant (us)
     - Phase, code 7 (deg)
     - node_pm (deg)
   * - slow, 1.98 V
     - 44.48
     - 190.2
     - 8.61
     - 20.7
     - 8.06
     - 84.2
   * - fast, 1.62 V
     - 35.26
     - 172.6
     - 11.55
     - 15.7
     - 8.26
     - 48.9
   * - ss, res and cap low
     - 35.51
     - 178.5
     - 12.31
     - 14.6
     - 7.31
     - 57.0
   * - ff, res and cap high
     - 44.44
     - 180.3
     - 8.19
     - 21.8
     - 9.33
     - 87.3

C_EQ, the filter's corner and the time constant stay within the rows of the
corners (ceq_code0, ceq_code7, f3db_code6 and main_corners), and the node
loop keeps its 45°.  The admittance phase misses at every crossing, as it
does at the corners, and mirror_in's local loop has 44.7° at slow with
1.98 V against its 45°.  Both stand in section 8.  ka_low misses at the
crossings as it does at the corners (-2.4 % to -7.2 %).  The crossing runs
also judge rows that belong to other corners (main_typ, power_typ and the
two tilt rows), which are not meant to hold there.

Two kinds of bad input are covered by rows of their own, whose figures are
in section 4.  With CODE2 open and CODE0 and CODE1 high, the open pin reads
0 V and C_EQ is code 3's, 91.8 pF at fast to 103.5 pF at slow, within 12 %
of 100 pF (open_pin_level, open_pin_ceq).  With IREF left open, OUT settles
at 2.2 uV or less after power-up and no node rises above the supply or
falls below VSS (noiref_out, noiref_vmax, noiref_vmin).

7. Departures from the specification's words
============================================

7.1 Code 0 passive
------------------

The specification's bias has a fixed two-unit leg, so that k = 5·(code + 2).
Here the bias has no fixed leg (IB = code·Iu, k_a = 5·code), and C_F, a
40 pF MIM with R_d, stands for the two units.  C_EQ is the same at every
code.  It brings the node loop's gain at code 7 from 5 to 3.5, which the
node margin needs, and it takes code 0 out of the reach of bias mismatch,
which with the fixed leg moved k_a by 7 % to 14 % sigma at code 0 (the
architecture, section 1, and the design review, C2 and S3).  Its cost is
that code 0's window is the MIM's own corner spread, +11.8 % and -11.0 %
against ±12 % (the design failures, 8.5), which leaves ceq_code0_mismatch
open.

7.2 Gain n split over two stages
--------------------------------

The specification calls n the input mirror ratio.  Here n = 60 is the
product of the CCII's 4:1 Z outputs and mirror_in's 1:15, so that mirror_in
runs at IB/15 rather than IB/60 (the architecture, section 2).

7.3 Gain that follows the resistor and temperature
--------------------------------------------------

The specification gives the gain as k = 5·(code + 2).  Here the unit
current follows 1/R of the res_high_po and has a part that rises with
temperature, so k_a at code 7 sits 16.5 % under its tt value at slow and
21.0 % over it at fast (rows ka_tilt_slow and ka_tilt_fast).  This holds
C_EQ in its window against the MIM's spread and the squarers' drift with
temperature (the architecture, section 5, the design review, S4, and the
design failures, 8.2 and 8.6).

7.4 C_X of MIM and wiring
-------------------------

The specification builds C_EQ from a 4 pF MIM.  Here C_X is a 3.9 pF MIM
(44.05 um a side) and 0.1 pF of drawn X net, 4.0 pF together (the design
review, R5 and F4, and the design failures, 8.1).

8. What was not done
====================

The items below stand on the pending list.  The CI run at commit 622cab1
ended SIGNOFF OPEN with phase_code7, offset_sigma, ka_low and
ceq_code0_mismatch unmet.  Each row's figures are those of section 4, and its
recorded attempts are in the documents named.

.. list-table::
   :header-rows: 1
   :widths: 20 36 44

   * - Item
     - Figure
     - Reason and records
   * - phase_code7 (specification)
     - 8.28° at slow, 7.93° at tt, 7.95° at fast, against 5°
     - The drawn core's wiring adds about 30 ns of lag inside the node
       loop, and the CCII's gate diode widened to hold node_pm costs this
       row.  Four attempts, "phase_code7: recorded attempts", 1 to 4.
   * - offset_sigma (specification)
     - 65.4 mV at tt, 63.1 mV at slow, 55.0 mV at fast, sigma of 30
       samples, against 60 mV
     - The squarers' and mirror_out's units carry the offset, and the row
       sits at its limit, where a 30-sample sigma moves by about 13 %;
       200 samples at tt give 62.9 mV (section 5.6).  Four attempts, "offset_sigma: recorded attempts", 1 to 4.
   * - ka_low (project's own)
     - -8.75 % at slow, -4.63 % at tt, -5.39 % at fast, against -0.3 %
     - k_a falls at code 1, where the CCII's output device carries 33 nA
       and the squarer's law is at IB = 2 uA.  Three attempts, "ka_low,
       ka_high: recorded attempts", 1 to 3.
   * - ceq_code0_mismatch (project's own)
     - 35.03 pF at fast, sample 12, two of 30 samples under 35.2 pF
     - Code 0 is passive, and at fast the samples spread 0.16 pF sigma in
       a window that the MIM's corners leave 0.7 % wide on either side.
       Three attempts, "ceq_code0_mismatch: recorded attempts", 1 to 3.
   * - mirror_in's loop at a crossing
     - 44.68° at slow with 1.98 V, against 45°
     - Not mended (the crossing runs).
   * - admittance phase at the crossings
     - 7.31° to 9.33°, against 5°
     - As phase_code7 (the crossing runs).
   * - noise_out (stretch)
     - 0.82 mVrms to 0.93 mVrms, against 300 uVrms
     - It gates nothing and has not been worked.

llacap has no logic.  Each code pin passes through two static inverters to
the gates of its leg's steering switches in the bias cell, and no latch,
register or clock holds a state anywhere in the block.  So no SystemVerilog
exists, no digital flow is run, no logic bench or reset test applies and no
logic fault is planted.  The whole filter's power-up and step response
stand in for a logic function in the sign-off configuration.
