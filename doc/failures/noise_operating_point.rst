Noise operating point
=====================

The DSB noise estimate read 6.32 dB at tt (noise bench, commit b7f3a99),
against the specification's 5.5 dB stretch row. Of the noise factor of 4.29,
1.99 came from the mixer core (quad in transition 1.27, IF loads 0.28, bleed
0.23, core resistors, emitter coils and common-base pair 0.20). Each of these
is a noise current at the core, which reaches the input divided by the square
of stage 2's transconductance. Four candidates failed on the way to the
operating point. Every figure below is from scratch runs of the named benches
at tt on copies of the circuits, extracted core unless noted.

Stage 2 alone
-------------

Stage 2's degeneration went from 260 to 180 ohm a side at the same 1.9 mA
(5.0 mS against 3.6 mS a side). The estimate fell to 5.09 dB, P1dB to
-13.84 dBm, and the supply current stayed at 24.73 mA.

Cause. Stage 2's peak signal current at -18 dBm rose with its transconductance,
to 1.00 mA at slow_cold, while the quad carried 1.49 mA there (a scratch
transient on the nominal draw). That is a ratio of 1.50 before mismatch. The
quad current is the common-base current less the bleed, so every error in the
common-base current reaches the quad twice over. Its worst of 20 samples at
slow_cold read 1.24 mA (operating point, schematic core), a ratio near 1.25.

Fix. The bleed takes 1.5 mA of each side's 4 mA instead of 2 mA, so each quad
side carries 2.4 mA at tt. The quad-in-transition term grows with the square
of the quad's current, so this gives back part of the noise.

Bleed at 1.6 mA
---------------

With the bleed at 1.6 mA the estimate read 5.29 dB, over the design target of
5.2 dB, with the quad in transition at 0.82 of the noise factor.

Fix. The LO buffer's loads went from 72 to 94 ohm, with the level-setting drop
from 125 to 114 ohm, so the LO level stays 0.85 V below vdd and its amplitude
at the quad bases rises from 0.46 to 0.56 V peak differential. The quad spends
0.118 of each period in transition instead of 0.144. With the bleed at 1.5 mA
the estimate reads 5.13 dB and P1dB -13.49 dBm.

Stage 2 doubled
---------------

Stage 2 doubled (3.8 mA a side, 126 ohm), the quad at 3.5 mA (common-base
reference 250 uA, bleed unchanged) and 444 ohm IF load segments to keep the IF
level read 4.80 dB and -11.36 dBm on the schematic core, at 31.79 mA.

Cause. The 222 ohm IF loads take the core's own row, the conversion
transimpedance at 10 GHz, to 92.9 ohm at tt and 94.9 ohm at slow_hot against
its limit of 100 ohm (core bench, schematic core). The core would also have to
be redrawn. This candidate was not taken.

Supply rejection
----------------

The 1.5 mA candidate missed the supply-rejection design target. Its cause and
fix are in doc/failures/psrr_self_heating.rst.
