LO buffer with the bias cell's current
======================================

The LO buffer meets its amplitude window (0.2 to 0.3 V per side) at every
corner when ib is a fixed 100 uA, which is how lobuf_block feeds it. Fed
instead with the current that ledrix_bias delivers on ib_lo (bias_block prints
71 uA at slow_cold, 109 uA at slow_hot, 132 uA at fast_hot and 85 uA at
fast_cold), the buffer leaves the window:

========== ========= ================= ============
corner     ib (uA)   amplitude (V)     level (V)
========== ========= ================= ============
tt         100       0.234 to 0.263    1.67
slow_cold  71        0.198 to 0.219    1.73
slow_hot   109       0.247 to 0.262    1.48
fast_hot   132       0.269 to 0.304    1.61
fast_cold  85        0.202 to 0.241    1.95
========== ========= ================= ============

The amplitude range covers 6, 10 and 18 GHz. The collector-emitter limit
still holds (1.35 V at most).

Cause
-----

The amplitude and the level drop are both the tail current times an rppd.
The bias cell's current goes as absolute temperature over its own rppd, so
that product goes as absolute temperature alone and spans 0.76 to 1.21 of
typical over the corners, a ratio of 1.6. The window allows 1.5 before any
spread with LO frequency, so no choice of load resistor fits it.

Fix
---

None yet. The buffer needs a tail current that is flat with temperature (for
example ib_lo made from the PTAT current plus a base-emitter voltage over an
rppd), or the amplitude window must widen. The fast_cold level of 1.95 V
should also be checked against the mixer's headroom.
