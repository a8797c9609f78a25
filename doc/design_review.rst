.. ---------------------------------------------------------------------------
.. design_review.rst -- review findings, fixes and the runs that cover them
.. ---------------------------------------------------------------------------

=========================
llacap design review
=========================

1. Scope
========

The plan was reviewed before any circuit existed, by reading the
requirements and the plan alone and working concrete cases through it.  A
second reading of the plan added two cases (C1, C2) after the first
circuits existed; each was checked with the shortest simulation that shows
it.  Figures below are from the schematics, as run by ``bash .ci/run``
(``signoff run signoff/llacap.toml``) at commit e589953, at the corner
named, with no mismatch unless samples are named.

2. Findings
===========

The table lists each finding with its failing case, severity, fix, the row
or run that covers it, and its status.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 25 18 16

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - The CCII's standing Z current reaches mirror_in multiplied by n; 1 uA
       at Z makes the squarers act as plain mirrors and C_EQ about 320 pF.
     - critical
     - DC-only matched sinks inside the CCII cancel the standing current, and
       mirror_in takes its own bias from the bias cell.
     - Rows z_standing_p, z_standing_n (ccii bench); ka_low, ka_high (codes
       bench).
     - Z outputs met (worst 0.10 nA and -0.40 nA, slow).  k_a against code 7 open: -2.8 % to +4.3 % at tt, up to +25 % at fast.
   * - R2
     - The stacked thesis squarer keeps about 20 mV of overdrive at ss,
       -40 C, 1.62 V, and body effect halves its gain.
     - critical
     - Squarer devices with sources at a rail or on their own well; no node
       two gate-source drops above a rail; 0.15 V of overdrive or more.
     - Row squarer_overdrive (squarer bench).
     - Met: smallest overdrive 153 mV at slow.
   * - R3
     - Node F is a feedback loop with a loop gain of C_EQ/C_F; with only
       parasitics at F it oscillates, and benches that drive F from 100 Ohm
       hide it.
     - critical
     - A passive C_F at F (10 pF in the plan, 30 pF now; counted in C_EQ,
       fixed leg 0.5 units); Y and FO separate core ports.
     - Locked row node_pm (node bench); row node_ripple (filter bench).
     - C_F raised to 30 pF and a 1.6 MHz RC pole added at the CCII's input (see the failure log).  No ripple (below 0.01 mV).  node_pm open: 35 degrees at tt, 22 at fast.
   * - R4
     - Any conductance at X reaches F multiplied by k; a plain 10 uA source
       on X gives up to 22 uS at F and a DC gain of 0.3 to 0.5 away from
       0.8 V.
     - high
     - Every current source on X cascoded; g_X of 4 nS or less.
     - Rows x_conductance (ccii bench), dc_gain_07, dc_gain_09 (filter
       bench).
     - Met: g_X 1.0 nS worst; DC gain 0.987 to 0.995.
   * - R5
     - A MIM sized for the whole 4 pF puts C_EQ 7.6 % high at typical and
       out of the window at slow.
     - high
     - C_X (MIM plus X parasitics) is 4.0 pF at typical: a 42.9 um square
       MIM of 3.7 pF.
     - Locked rows ceq_code0, ceq_code7, main_corners at every corner.
     - ceq_code7 met at every corner (158.9 pF worst, fast); IB/IA within 0.09 %.  ceq_code0 open: 47.0 pF at slow.
   * - R6
     - The offset allocation missed the common CCII term (weight k), the
       squarers' standing currents in mirror_out and the slow corner's
       higher resistor and gm/I.
     - high
     - Allocation redone against 45 mV at typical (RSS 39 mV).
     - Locked row offset_sigma, 30 samples at every corner.
     - Open: 324 mV sigma at tt, 342 mV at fast.  The CCII's 1 um sensed device and its Z copies dominate.
   * - R7
     - A plain 1:60 mirror at 50 nA to 280 nA has its pole under 1 MHz.
     - high
     - mirror_in in two cascoded stages (gains 6 and 10) with its input at
       four times IB/n; the excess is taken back before the squarer.
     - Row mirror_in_pole (squarer bench); locked row phase_code7.
     - Open at fast: 9.5 MHz (12.1 MHz at tt).  The squarer bench still biases code 0 at 3 uA; the filter gives it 1 uA since C_F became 30 pF.
   * - R8
     - An open code pin drifts to mid-rail; with IREF absent OUT floats.
     - medium
     - Weak pull-downs on the code pins (two 0.5/20 um nfets in series,
       1.7 uA at 1.8 V).
     - Benches for an open code pin and for IREF absent.
     - Pull-downs built; their benches are not built yet (listed in
       signoff/pending).
   * - C1
     - Mirror_out copies sized for offset (100 to 200 um² at 0.3 V
       overdrive) put a pole at 13 to 26 MHz, and the node loop misses 45
       degrees of margin.
     - high
     - C_F raised from 10 pF to 30 pF (loop gain 5 at code 7, under 1 at code 0).  The squarers fold their outputs, so only 2 to 6 uA of standing current reaches FO and mirror_out stays small.
     - Locked rows node_pm and offset_sigma together.
     - Held (with C_F = 10 pF the node oscillated).  Still open and listed: node_pm 35 degrees at tt.
   * - C2
     - The Z-output mismatch allowed by the offset budget moves k_a by
       6.7 % sigma at code 0, where mirror_in is biased at IB/n = 50 nA, so
       C_EQ at code 0 leaves the 12 % window; the ceq rows run without
       mismatch.
     - high
     - The row of the project's own was added.  The Z error budget against IB/n at code 0 is not redone yet.
     - Row ceq_code0_mismatch (ceqmm bench, 30 samples at every corner).
     - Held: 72 of 90 samples fall outside 35.2 pF to 44.8 pF (28.5 pF to 204 pF).  Still open and listed.
