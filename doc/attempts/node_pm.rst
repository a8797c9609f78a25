.. ---------------------------------------------------------------------------
.. node_pm.rst -- recorded attempts at the node loop margin
.. ---------------------------------------------------------------------------

==========================
node_pm: recorded attempts
==========================

The row asks for 45° of phase margin in the loop through node F, the
smaller of codes 0 and 7, at tt, slow and fast.  Figures are from
``signoff sim signoff/llacap.toml node`` on the schematic, no mismatch.

1. First cut (commit 3d110f9)
   C_F = 30 pF, a 1.6 MHz RC low-pass ahead of the CCII's Y input, the
   multiplier's other poles near 7 MHz to 13 MHz.  35° at tt, 22° at fast.
   It fell short because three or more poles sat within a factor of two of
   the crossover while the loop gain was 5.

2. Second cut, first integration (commit 667f327)
   C_F = 40 pF (code 0 passive, loop gain 3.3 at code 7), R_d = 400 Ohm,
   no low-pass at Y.  -1.4° at tt.  The stage transfers in the circuit show
   why: the CCII's closed loop lags 116° at 5 MHz (poles 2.8 MHz and
   7.2 MHz), the ZN inversion node 52° on side B, and mirror_in 17° at 5 MHz
   and 34° at 10 MHz with its magnitude still flat; the loop crosses near
   7 MHz.

3. Faster CCII and mirror_in (commit 0b94185)
   The CCII's output device and Z copies shortened to 0.5/8 um, its tail
   raised to 170 uA and the pair made unequal (the X side a third as wide,
   which cuts the feedthrough of F into both Z outputs); mirror_in given a
   common-gate input so the Z net's wire load leaves its follower loop, and
   1/2.5 um units; R_d about 300 Ohm (zero near 13 MHz).  The CCII's poles
   are 3.3 MHz and 25 MHz.  47.8° at tt, 46.3° at slow, 47.7° at fast: met,
   with little margin.  Tries given up on the way (tt, node_pm / phase):
   0.5/10 um units 19.9° to 46.1° with 4.8° to 5.4°; 0.5/9 um 32.7° to
   48.4° with 4.7° to 5.2°; a cascoded pair 40.8° / 5.24° and 57.5° /
   6.02°; a 60 uA mirror follower 49.3° / 4.86° with its own loop at 28°;
   1/3 um mirror units 44.9° at slow and fast.  The squarer with
   mirror_out now lags 15° at 10 MHz with 12 % of excess gain, and a loop
   model puts about 20° more margin there.

4. Drawn core (commit 9002db8, extracted core)
   Attempt 3's circuit on the extracted core: -3.0° at tt, 20.8° at slow,
   -27.6° at fast; the filter's step at tt crept past its final value and
   its fast transient did not finish in 15 minutes.  The core's wiring
   lumped to ground on the schematic costs 39° (CCII 7°, mirror_in 11°,
   squarers 11°, core nets 13°) and two couplings, X to squarer A's D
   (16 fF) and ZP to squarer B's D (11 fF), about 11° more.  The CCII's
   gate diode MG made 2/1 um spreads its closed-loop poles to 1.7 MHz and
   38 MHz: 72.4° at tt, 83.9° at slow, 52.1° at fast, met.  It costs
   phase_code7 (attempt 4 there).
