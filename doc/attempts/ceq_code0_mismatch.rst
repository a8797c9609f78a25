.. ---------------------------------------------------------------------------
.. ceq_code0_mismatch.rst -- recorded attempts at C_EQ of code 0 under mismatch
.. ---------------------------------------------------------------------------

=====================================
ceq_code0_mismatch: recorded attempts
=====================================

The row (design review C2, S3) asks that C_EQ at 10 kHz, code 0, stay
within 35.2 pF and 44.8 pF in every one of 30 fixed-seed mismatch samples
at tt, slow and fast.  Figures are from ``signoff sim signoff/llacap.toml
ceqmm --samples 30`` or the CI run named.

1. First cut (commit 3d110f9, schematic)
   28.5 pF to 203.6 pF over 90 samples, 72 outside.  mirror_in was biased
   at IB/n at code 0 and the CCII's Z mismatch reached it.

2. Code 0 passive (commit 0b94185, schematic, CI run)
   C_F = 40 pF is the whole of C_EQ at code 0 (IS is zero there).  45.45 pF
   at slow, sample 25: the bench read code 0 in small signal (AC), which
   gives 1.6 % to 2.5 % more than the row's 20 mV transient, and C_F sat
   at the top of the MIM's window.

3. The row's stimulus and C_F centred (commit 9002db8, extracted core)
   The bench drives 20 mV peak at 10 kHz as ceq does, and C_F is sized so
   that code 0 sits midway between the limits at slow and fast.  Slow:
   44.498 pF to 44.513 pF (sigma 0.0035 pF).  Fast: 35.02 pF to 35.93 pF
   (sigma 0.19 pF), sample 19 at 35.02 pF, the only one of 60 outside.
   Best figure: 35.02 pF at fast, sample 19.  It falls short because at
   fast the samples spread 50 times wider than at slow while the window
   leaves 0.7 % on either side of the MIM's corners.  The CCII holds X at
   Y at code 0 in samples 1 and 19 (operating point read at fast), so its
   follower runs on what the X source leaks at 105 C; a current there is
   copied by the Z outputs and multiplied like IB.  That current was not
   measured, and code 0 was not given a defined standing current of zero
   (for example by switching the mirror_in followers off at code 0).
   At commit 94150e8 (the PTAT unit current, which does not reach code 0):
   35.03 pF to 35.79 pF at fast (sigma 0.16 pF), samples 12 and one more
   under 35.2 pF.
