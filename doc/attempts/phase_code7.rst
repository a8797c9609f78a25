.. ---------------------------------------------------------------------------
.. phase_code7.rst -- recorded attempts at the admittance phase
.. ---------------------------------------------------------------------------

==============================
phase_code7: recorded attempts
==============================

The row asks that the node's admittance phase stay within 5° of 90° from
10 kHz to 200 kHz at code 7, at tt, slow and fast.  Figures are from
``signoff sim signoff/llacap.toml phase`` on the schematic.

1. First cut (commit 3d110f9)
   8.4° at tt, 10.0° at slow.  The 1.6 MHz low-pass at Y alone took about
   100 ns of the roughly 90 ns that the row allows the active path.

2. Second cut, first integration (commit 667f327)
   7.3° at tt.  The low-pass is gone, but the CCII's closed loop takes
   89 ns (poles 2.8 MHz and 7.2 MHz) and the ZN node and mirror_in about
   25 ns more, against about 89 ns allowed with C_F = 40 pF.

3. Faster CCII and mirror_in (same change as node_pm attempt 3)
   4.81° at tt, 4.88° at slow, 4.97° at fast: met, with little margin.
   The CCII's closed loop now takes about 55 ns; a faster one (0.5/6 um
   units) was given up for its matching (3.2 % a unit).
