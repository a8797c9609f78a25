.. ---------------------------------------------------------------------------
.. ka_low.rst -- recorded attempts at k_a over the codes
.. ---------------------------------------------------------------------------

==================================
ka_low, ka_high: recorded attempts
==================================

The rows ask that k_a at codes 1 to 6, against code 7 scaled by code/7,
stay within -0.3 % and +0.8 % (design review R1 and R5).  Figures are from
``signoff sim signoff/llacap.toml codes``, no mismatch.

1. First cut (commit 3d110f9, schematic)
   -2.8 % to +4.3 % at tt, -11.4 % to +25.4 % at fast.  The first
   mirror_in ran at three times IB/n and the squarer's input node moved
   0.6 V over the corners.

2. Second cut (commit 0b94185, schematic)
   -3.7 % to -1.6 % at tt, down to -8.0 % at slow.  mirror_in (ratio 15.03
   at code 1, 15.05 at code 7) and the bias legs (0.01 %) hold their
   ratios; the squarer bench gives its own code linearity within -0.8 % to
   +1.1 % at tt and -2.4 % at slow for code 1.  The rest of the loss is at
   the low codes, where the CCII's output device carries 33 nA.

3. Squarer law and tilt (commit 9002db8, extracted core)
   The squarer's reference devices R1 and R2 moved into moderate
   inversion (3 units of 2/3 um with a 0.6/3 um diode, and 4/3 um with
   0.42/3 um): the gain's drift with temperature stayed (+7.9 %, -11.2 %)
   and code 1's gain moved by up to 55 %; given up.  The tilt of attempt
   S4 moves every code alike and leaves these rows: -4.6 % to -0.5 % at
   tt, -8.9 % to -0.3 % at slow, -4.9 % to -2.0 % at fast.  ka_high is
   met (its highest figure is -0.31 %, at slow); ka_low's worst is -8.9 %
   at slow.  It falls short because k_a falls at code 1 by 4 % to 9 %,
   where the CCII's output device at 33 nA and the squarer's law at
   IB = 2 uA both lose gain; neither was reworked.
