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

4. Drawn core (commit 9002db8, extracted core)
   On the extracted core with attempt 3's circuit: 5.52° at tt, 5.48° at
   slow, 5.79° at fast, with the node loop at -3.0°, 20.8° and -27.6°
   (node_pm attempt 4).  Tried at tt on the extracted netlist: R_d from 0
   to 11.2 um long, 5.32° to 6.23° with the loop at -108° to 9.5°; the two
   couplings into X and ZP moved to ground, 4.89° with the loop at 8.3°;
   the CCII's gate diode MG 1.5/1, 2/1 and 2.5/1 um, 6.61°, 7.69° and
   8.77° with the loop at 53°, 74° and 83°.  MG 2/1 is kept, because it is
   the narrowest that holds the loop at 45° or more at fast: 7.88° at tt,
   8.23° at slow, 7.90° at fast.  Best figure with a stable node: 8.23° at
   slow.  It falls short because the drawn core's wiring (about 100 fF a
   net, on a 150 um by 550 um core with long vertical trunks) adds about
   30 ns of lag to the path inside a loop of gain 3.5, whose crossover must
   then fall near 5 MHz; the active part then lags about 150 ns at 200 kHz
   against the 90 ns the row allows.  What is left: a compact core (short
   X, Z and squarer nets, X away from the squarers' D nodes), then MG back
   toward 1/1 um.
