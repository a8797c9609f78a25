.. ---------------------------------------------------------------------------
.. design_review.rst -- review findings, fixes and the runs that cover them
.. ---------------------------------------------------------------------------

=========================
llacap design review
=========================

1. Scope
========

Four sets of findings are kept here:

* R1 to R8: the plan read before any circuit existed, from the
  requirements and the plan alone, with concrete cases worked through it.
* C1, C2: a second reading of the plan once the first circuits existed;
  each was checked with the shortest simulation that shows it.
* F1 to F6: the review of the first cut (commit 3d110f9) that opened the
  second cut.
* S1 to S5: the second round, a reading of the revised plan (the
  architecture plan, section 9) by a reviewer who had no part in the revision, against
  the specification, the locked rows, the first round and the first cut's
  netlists and notes; it simulated nothing.  The second cut stays within
  section 9 as revised (code 0 passive with C_F = 40 pF, one of the two
  ways of 9.3; the tilt from the resistor, 9.4), so no further reading was
  made.  Two departures in detail: the tilt comes from the unit current's
  flat and PTAT parts (the second-cut architecture, section 5), and the
  CCII's closed-loop poles sit at 1.7 MHz and 38 MHz rather than 3.5 MHz
  and 10 MHz (S2).  The PTAT part adds a dependence on
  temperature to the resistor's; it answers a drift of the squarers' law
  that the plan did not foresee, and it is checked by the crossing runs.

Unless a row says otherwise, the figures in the status column are from
``signoff sim signoff/llacap.toml BENCH --corner tt,slow,fast`` at commit
94150e8, on the extracted core with bias and buffer as schematics, no
mismatch, worst corner named; rows with samples name them.  The closing
figures of the whole CI run are in the README.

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
     - Z outputs met (0.09 nA and 0.17 nA, fast; ccii bench).  ka_high met (-0.31 %, slow); ka_low open: -8.7 % at slow, code 1 (the ka_low attempt record).
   * - R2
     - The stacked thesis squarer keeps about 20 mV of overdrive at ss,
       -40 C, 1.62 V, and body effect halves its gain.
     - critical
     - Squarer devices with sources at a rail or on their own well; no node
       two gate-source drops above a rail; 0.15 V of overdrive or more.
     - Row squarer_overdrive (squarer bench).
     - Met: smallest overdrive 160 mV at slow (squarer bench, schematic).
   * - R3
     - Node F is a feedback loop with a loop gain of C_EQ/C_F; with only
       parasitics at F it oscillates, and benches that drive F from 100 Ohm
       hide it.
     - critical
     - A passive C_F at F (10 pF in the plan, 40 pF now; counted in C_EQ,
       code 0 passive); Y and FO separate core ports.
     - Locked row node_pm (node bench); row node_ripple (filter bench).
     - Met: node_pm 48.6 degrees at fast on the extracted core (70.3 tt, 82.7 slow), ripple 0.054 mV at slow.  C_F = 40 pF, the Y low-pass removed, the CCII's gate diode 2/1 um (failures 8.3).
   * - R4
     - Any conductance at X reaches F multiplied by k; a plain 10 uA source
       on X gives up to 22 uS at F and a DC gain of 0.3 to 0.5 away from
       0.8 V.
     - high
     - Every current source on X cascoded; g_X of 4 nS or less.
     - Rows x_conductance (ccii bench), dc_gain_07, dc_gain_09 (filter
       bench).
     - Met: g_X 0.90 nS at fast (ccii bench); DC gain 0.990 to 0.999 (filter bench).
   * - R5
     - A MIM sized for the whole 4 pF puts C_EQ 7.6 % high at typical and
       out of the window at slow.
     - high
     - C_X (MIM plus X wiring) is 4.0 pF at typical: a 44.05 um square
       MIM of 3.9 pF and 0.1 pF of drawn X net (failures 8.1).
     - Locked rows ceq_code0, ceq_code7, main_corners at every corner.
     - Met: ceq_code7 175.4 pF at fast, 186.2 pF at slow; ceq_code0 35.46 pF at fast, 44.50 pF at slow; main_corners 15.9 us at fast, 20.2 us at slow.
   * - R6
     - The offset allocation missed the common CCII term (weight k), the
       squarers' standing currents in mirror_out and the slow corner's
       higher resistor and gm/I.
     - high
     - Allocation redone against 45 mV at typical (RSS 39 mV).
     - Locked row offset_sigma, 30 samples at every corner.
     - Open, listed: 65.4 mV sigma at tt, 63.1 mV at slow, 55.0 mV at fast (30 samples each, CI run at 2c4daec); 47.7 mV at slow on another draw of the same chain (the offset_sigma attempt record).
   * - R7
     - A plain 1:60 mirror at 50 nA to 280 nA has its pole under 1 MHz.
     - high
     - mirror_in in two cascoded stages (gains 6 and 10) with its input at
       four times IB/n; the excess is taken back before the squarer.
     - Row mirror_in_pole (squarer bench); locked row phase_code7.
     - Met: 16.7 MHz at fast, at code 1 as the circuit biases it (mirror_in bench, schematic).  mirror_in is now one followed pfet stage of 1:15 behind 4:1 Z outputs (n = 60).
   * - R8
     - An open code pin drifts to mid-rail; with IREF absent OUT floats.
     - medium
     - Weak pull-downs on the code pins (two 0.5/20 um nfets in series,
       1.7 uA at 1.8 V).
     - Benches for an open code pin and for IREF absent.
     - Met: an open CODE2 reads 0 V and code 3's C_EQ is 91.8 pF at fast (openpin bench); with IREF absent OUT settles at 2 uV and no node leaves the rails (noiref bench).
   * - C1
     - Mirror_out copies sized for offset (100 to 200 um² at 0.3 V
       overdrive) put a pole at 13 to 26 MHz, and the node loop misses 45
       degrees of margin.
     - high
     - C_F raised from 10 pF to 30 pF (loop gain 5 at code 7, under 1 at code 0).  The squarers fold their outputs, so only 2 to 6 uA of standing current reaches FO and mirror_out stays small.
     - Locked rows node_pm and offset_sigma together.
     - node_pm met with C_F = 40 pF (48.6 degrees at fast); offset_sigma open (63.1 mV at slow).
   * - C2
     - The Z-output mismatch allowed by the offset budget moves k_a by
       6.7 % sigma at code 0, where mirror_in is biased at IB/n = 50 nA, so
       C_EQ at code 0 leaves the 12 % window; the ceq rows run without
       mismatch.
     - high
     - The row of the project's own was added; code 0 made passive (C_F = 40 pF, S3), so no Z error reaches it through mirror_in at its design bias.
     - Row ceq_code0_mismatch (ceqmm bench, 30 samples at every corner).
     - Open, listed: code 0 is passive; 44.50 pF to 44.51 pF at slow, 35.02 pF to 35.93 pF at fast, one of 60 samples under 35.2 pF (the ceq_code0_mismatch attempt record).
   * - F1
     - signoff/pending gave phase_code7 as 7.3 degrees at tt; the run at
       3d110f9 printed 8.4 degrees at tt and 7.3 degrees at fast.
     - medium
     - Every pending figure is the one the run printed, with its corner.
     - signoff/pending, rewritten from the CI run that the README gives.
     - Done.
   * - F2
     - The squarer bench biased IB as (1.5 + code)·2 uA where the bias cell
       gives code·2 uA, so mirror_in_pole was judged at the wrong current.
     - high
     - Block benches are biased as the circuit biases them; mirror_in_pole
       is judged at code 1 in the mirror_in bench.
     - Row mirror_in_pole (mirror_in bench).
     - Met: 16.7 MHz at fast.
   * - F3
     - The devices that matching or speed rests on had no size reason and no
       matching target beside them.
     - medium
     - Each carries its current, overdrive and the sigma it is sized for,
       from a mismatch run of the device at its current.
     - The schematics' device notes (cells/*.sch).
     - Done for the CCII, mirror_in, the squarers, mirror_out and the bias
       legs.
   * - F4
     - k_a 5.7 % low at tt (ceq_code7 171.6 pF against 180 pF).
     - high
     - Cause found along the chain: the X devices add under 0.05 pF where
       the plan counted 0.3 pF.  The MIM at X made 44.05 um.
     - Locked rows ceq_code7, main_typ.
     - Met: 182.0 pF at tt; main_typ 18.2 us at tt (filter bench).
   * - F5
     - A 50 kOhm, 2 pF low-pass ahead of the CCII's Y input cost the phase
       row.
     - high
     - Removed; the node loop is held by the CCII's own poles and R_d.
     - Locked rows phase_code7, node_pm.
     - Removed.  node_pm met; phase_code7 open at 8.2 degrees (S2).
   * - F6
     - ``make`` on a fresh clone stopped after a minute without the
       figures: signoff sim exits 1 on a missed row.
     - medium
     - The main job prints every bench's figures at tt, stops only on a run
       that prints none.
     - ``make`` (Makefile, target all).
     - Done.
   * - S1
     - With n = 20, IB/IA = 3.75 at code 7 and the weaker squarer device
       carries 16 nA at full input: weak inversion, no square law.
     - critical
     - n stays 60 (4:1 Z outputs, 1:15 mirror_in), IB/IA = 1.17 at code 7.
     - Row squarer_overdrive; ceq_code7; monotonic.
     - Met: 160 mV at slow; smallest code step 16.7 pF at slow.
   * - S2
     - The CCII's own closed loop sits inside the node loop and was left
       out of its budget; a complex pair at 7 MHz leaves the node loop at
       15 degrees or less.
     - critical
     - The CCII's closed-loop poles made real.  On the extracted core they
       sit at 1.7 MHz and 38 MHz (gate diode 2/1 um), which holds the node
       loop and costs the admittance phase.
     - Locked rows node_pm, ccii_pm, phase_code7.
     - node_pm met (48.6 degrees, fast), ccii_pm met (82.2 degrees, slow);
       phase_code7 open: 8.2 degrees at slow (the phase_code7 attempt record).
   * - S3
     - e_cm of 2.4 nA or more against IB/n = 17 nA at code 0 gives sigma(k_a)
       near 14 %; 30 slow samples pass about 5 % of the time.
     - high
     - Code 0 made passive: C_F = 40 pF (four MIMs) is the whole of C_EQ at
       code 0.
     - Rows ceq_code0_mismatch, ceq_code0.
     - ceq_code0 met.  ceq_code0_mismatch open at fast: sigma 0.16 pF
       there against 0.0035 pF at slow, two of 30 samples under 35.2 pF
       (35.03 pF at worst).
   * - S4
     - With the MIM's perimeter term C_X moves +11.95 % and -11.56 %;
       with an exact k_a C_EQ(7) at slow is 201.5 pF and f3db_code6 at
       fast 12.61 kHz.
     - high
     - k_a follows 1/R: Iu is 0.5 uA of V_GS(ZTC)/R_u and 1.5 uA of a
       PTAT voltage over R_p, both res_high_po, since the squarer's own
       gain moves +7 % at slow and -10.5 % at fast with temperature
       (failures 8.2, 8.6).  ib_ratio restated against code 7; the tilt
       has rows at slow and fast.
     - Rows ceq_code0, ceq_code7, f3db_code6, ka_tilt_slow, ka_tilt_fast,
       ib_ratio; the crossing runs (the crossing record).
     - Met: tilt -16.5 % at slow, +21.0 % at fast (bias bench); ceq_code7
       175.4 pF at fast; f3db_code6 11.42 kHz at fast; ib_ratio 0.02 %.
       At the crossings (the crossing record) k_a moves +5.1 % with res and
       cap low and -3.0 % with them high, C_EQ at code 7 stays within
       172.6 pF to 190.2 pF, f3db_code6 within 8.19 kHz to 12.31 kHz and
       the step's time constant within 14.6 us to 21.8 us.
   * - S5
     - A follower-driven nfet mirror_in does not fit 1.62 V at slow, and the
       power was undercounted.
     - high
     - mirror_in's followed stage is pfet, fed by nfet Z outputs.
     - power_typ; mirror_in_pole; the slow crossing at 1.98 V.
     - Met: 1.017 mW at tt (filter bench); mirror_in_pole 16.7 MHz at fast.  The slow crossing at 1.98 V leaves mirror_in's loop at 44.7 degrees (listed).

