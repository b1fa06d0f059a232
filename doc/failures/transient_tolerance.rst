18 GHz gain at a looser transient tolerance
===========================================

The whole-circuit transients were moved from reltol 1e-4 to 1e-3 to bring
CI under its 30-minute aim. The comparison run of every transient bench at
every corner at both tolerances (commit 55f532d, extracted core) held every
figure at 10 GHz and 6 GHz, the lowest gain state, P1dB, Vce and the supply
current, but not the 18 GHz band.

========================================  =========  =========  =========  =========  =========
gain at 18 GHz less 10 GHz (dB)           tt         slow_cold  slow_hot   fast_hot   fast_cold
========================================  =========  =========  =========  =========  =========
reltol 1e-4, 2 ps step limit              -0.9089    -1.2969    -1.4820    -0.5835    -0.5003
reltol 1e-3, 2 ps step limit              -0.9991    -1.3779    -1.5408    -0.6634    -0.5913
========================================  =========  =========  =========  =========  =========

Cause
-----

At 1e-3 ngspice's truncation-error control takes steps near the 2 ps limit,
which is 28 steps a period at 18 GHz against 50 at 10 GHz, and the 18 GHz
tone loses 0.06 to 0.09 dB. A 1 ps limit at 1e-3 read the 18 GHz gain
within 0.007 dB at tt, fast_hot and fast_cold, but 0.023 and 0.022 dB high at
slow_cold and slow_hot, outside the 0.02 dB allowed, and it forces 25,000
steps, most of the saving gone.

Fix
---

benches/cg_run.inc sets reltol after reset for each band: 1e-3 up to
10 GHz and 1e-4 above it, with the 2 ps limit throughout. The 18 GHz run at
tt then read within 0.001 dB of the 1e-4 deck. The first clean-clone CI
with this change took 31.5 minutes (commit 5c11e54), 12 of them in the
planted faults, where the model bench reruns at every corner two corners
at a time and its core sweep (six 15 ns runs through the LO buffer, one
after another) set each corner's time. The model bench now splits its LNA
and core sweeps into runs side by side, with the same figures at tt and
fast_cold. The first CI run with the split failed at
four corners, because every run rewrote its folder's .spiceinit while
another ngspice in the same folder read it and lost the source path. Each
folder's .spiceinit is now written once, before its runs start.
