Common-base base ripple
=======================

The first mixer core fed the common-base bases straight from the replica node,
which the bias cell drives with 200 uA and which carried 1.35 pF to vss. With
every block in place the supply rejection read 36.2 dB at the worst of 20
samples at tt, against the specification's 40 dB (psrr bench). The path run
(psrr_paths) put the bias cell's share at 39.2 dB and every other path above
43 dB, with the worst ripple at 200 MHz.

Cause
-----

The bias cell's cascoded outputs move by 11 to 21 % per volt of vdd near
100 MHz through their drain capacitance. The replica node is about 720 ohm
(its 1/gm and emitter resistor), so 1.35 pF gave a pole near 160 MHz and did
little at 200 MHz. The ripple on the bases moved both common-base currents
alike, by roughly 0.6 mA per volt a side, and the pair's area mismatch made a
part of that differential at the IF.

Fix
---

The bases now sit behind a second pole: 5 pF on the replica node, then
186 ohm of rppd to the bases, which carry 10 pF to vss. The base current drops
about 2 mV across the resistor. The same run then read 44.7 dB at tt, and the
whole sign-off run reads 42.6 dB at its worst corner (slow_hot), where the
bleed path is now the largest share.
