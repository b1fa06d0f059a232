LNA stage 2 headroom at slow_hot
================================

Once stage 2 had a shared tail, its 2 mA per side crossed a 260 ohm emitter
resistor, stage 1 had a 37 ohm supply filter resistor, and each stage 2 load
dropped 0.84 V across 420 ohm. At slow_hot the tail device was left with
0.14 V collector-emitter, so it no longer set the stage 2 current.

Cause
-----

Every drop in that stack is a bias current times an rppd. The bench feeds
the LNA a PTAT current, 19 % above typical at 85 C, and the resistors are 10 %
high at wcs, so the whole stack grows by about 31 % at slow_hot while the
supply is at 2.375 V.

Fix
---

The stage 1 loads go to vdd directly. Supply ripple there is common mode at
the stage 2 bases, and the tail rejects it. The stage 2 load resistors are
300 ohm with 64 pF each (8 MHz corner), which keeps the ripple into the mixer
between 0.047 and 0.068 mA/V over the corners. The tail has 30 ohm of
degeneration. The tail now keeps 0.35 V at slow_hot, and the stage 2 devices
keep at least 0.54 V at every corner.
