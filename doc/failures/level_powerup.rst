Level shifter state before the logic supply
===========================================

With vdd up and vdd_logic still down, both pull-downs of ledrix_level are
off and its latch is symmetric. The review bench level_powerup holds the
input at reset, ramps vdd and then ramps vdd_logic one ramp later. Its first
version used a 10 us ramp alone, and on it the old shifter came up at full
gain in every one of 20 mismatch samples at all five corners, so the bench
could not show the fault. On a 1 ms ramp the output came up high (2.625 V)
in 3 of 20 samples at fast_hot (samples 3, 8 and 19), and in 20 of 100 there.

Cause
-----

On the slow ramp the latch is set by leakage, which is largest at fast_hot,
and the mismatch of its devices decides the state. Why every sample came up
at full gain on the 10 us ramp was not checked by a run of its own.

Fix
---

The bench runs the 10 us and 1 ms ramps of the start-up row. Each shifter
has a small skewed latch on vdd whose node d rises with vdd and holds q low
through xmn_default. xmn_flip, with its gate at vdd_logic, pulls d down once
the logic supply is up, and the flipped latch carries no current. Over 20
samples at every corner, and 100 at fast_hot and slow_cold, the output then
stayed under 4 uV from vdd up to the end of both ramps. The level_block
delays and edges moved by under 0.4 %, and logic_min is unchanged.
