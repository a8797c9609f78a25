.. ---------------------------------------------------------------------------
.. offset_sigma.rst -- recorded attempts at the offset
.. ---------------------------------------------------------------------------

===============================
offset_sigma: recorded attempts
===============================

The row asks for a mismatch sigma of OUT minus IN of 60 mV or less at code
7, 30 fixed-seed samples at each corner, judged at the worst corner.
Figures are from ``signoff sim signoff/llacap.toml offset --samples 30``.

1. First cut (commit 3d110f9)
   324 mV at tt, 342 mV at fast.  The CCII's 1 um sensed device and its Z
   copies, with a cancelled 1.1 uA standing current, left about 94 nA of
   error at the level of i, multiplied by k_a·R.

2. Second cut, first integration (commit 667f327)
   58.4 mV at tt (range -116 mV to +100 mV).  The input chain now sits near
   its budget; the squarer bench under mismatch gives 576 nA of sigma at FO
   (58 mV through R), so the squarers' and mirror_out's devices (1.2 % to
   2.8 % a unit) carry almost the whole offset.

3. Faster chain and the drawn core (commits 0b94185 and 9002db8)
   On the schematic at 0b94185: 53.7 mV at slow (the whole CI run).  With
   the core extracted and the old tilt: 61.1 mV at slow, 56.3 mV at tt,
   44.7 mV at fast (``signoff run``, before the tilt of 9002db8).  At
   9002db8, whose tilt lowers k_a at slow by 16 %: 47.7 mV at slow and
   37.3 mV at fast (``signoff sim ... offset --corner slow,fast --samples
   30``, extracted core): met.

4. PTAT unit current (commit 94150e8, extracted core)
   The bias cell's unit current gained a PTAT part (36 more devices in the
   bias cell, so every later device draws a new mismatch sample): 63.1 mV
   at slow, 55.0 mV at fast (``signoff sim ... offset --corner slow,fast
   --samples 30``).  k_a at slow is within 1 % of attempt 3's, so the
   change from 47.7 mV is mostly the draw: with 30 samples a sigma estimate
   has a relative spread of about 13 %, and the two runs sit 2.4 of those
   apart around 55 mV.  Best figure: 47.7 mV at slow (attempt 3, another
   draw of the same chain); the current circuit gives 63.1 mV.  It falls
   short because the chain's true sigma sits near the limit: the output
   copies of the squarers (1.2 % and 2.5 % a unit) and mirror_out carry
   almost all of it, and they were not made larger, which would slow the
   multiplier inside the node loop (node_pm attempt 4).

   The whole CI run at commit 2c4daec (same circuit as 94150e8, ``bash
   .ci/run``, extracted core) adds tt: 65.4 mV at tt, 63.1 mV at slow,
   55.0 mV at fast, 30 samples each.

   The offset record of 200 mismatch samples at tt (``make
   record-offset200``, transistors, extracted core, commit 6116644 with the
   same circuit) gives 62.9 mV of sigma, so the chain's true sigma sits
   above the limit at tt, not at it.
