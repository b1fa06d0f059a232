Peaking coil lead at the collector swing
========================================

Once the coils moved to the top level, each lead between the LNA's edge and a
coil got an estimated load in ledrix_wires. The first cut kept the peaking
coil where it was inside the block, between the stage 1 load resistor and
the collectors (vdd, 142 ohm, pk, 0.5 nH, n1). Its leads then put 2 fF on n1
and 4.5 fF on pk, the coil's inner terminal. With the leads in and no MIM
plates, the LNA's gain into the common-base emitters at slow_hot fell by
0.21 dB at 10 GHz and by 0.39 dB at 18 GHz, and S11 moved from -10.92 to
-10.20 dB (state 2).

Cause
-----

The coil's reactance (31 ohm at 10 GHz) is small against the 142 ohm load,
so pk carries almost the whole collector swing (0.98 of n1 at 6 GHz). A lead
on pk loads the loop as much as one on n1. Without the pk lead alone the gain
came back by 0.16 dB at 10 GHz.

Fix
---

The peaking branch is turned round: load resistor from n1 to pk inside the
LNA, coil from pk to vdd at the top level. The branch's impedance is the
same, but pk now carries the coil's share of the swing (with the final 0.8 nH a
third at 10 GHz and about half at 18 GHz),
the coil's inner terminal sits on vdd, and n1 no longer leaves the block.

These figures come from scratch AC runs on copies of the working tree after
commit da09ad8 (s11 bench and a transfer deck on the same fixture, slow_hot,
extracted core).
