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
