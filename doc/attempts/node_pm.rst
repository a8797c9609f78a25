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
