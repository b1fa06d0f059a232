LO buffer input common mode
===========================

The input common mode (the termination centre, cm) decides how the headroom
between the output level and vss is shared by the pair and its tail. Two
versions failed before the present one.

Replica of the output drop
--------------------------

The first version set cm with an rppd from vdd and a 0.4 mA sink from the
reference, a replica of the load drop about 0.1 V below the output level. cm
then followed vdd one for one, like the level. The sink device sat with its
collector on cm and saw 1.56 V collector-emitter at typical, so it would
have broken the 1.5 V limit at 2.625 V. The pair's on device fell to 0.42 V
collector-emitter at fast_hot and 18 GHz, while its tail kept 0.9 V. At
slow_cold the tail was down to 0.37 V.

The cause is that the level moves with vdd and with the rppd corner, and the
pair's base-emitter voltage moves the other way with temperature. A cm that
copies the level hands every millivolt of the fast corners to the tail and
leaves the pair short.

Plain divider
-------------

A divider at 0.56 vdd gave both devices room at every corner, but the off
device of the pair reached 1.44 V collector-emitter at fast_cold and 6 GHz,
and 1.50 V with the reference 15 % low, because cm no longer rose with the
level at 2.625 V.

Fix
---

cm is now a divider at 0.70 vdd less the drop of a 0.2 mA sink mirrored from
ib (2.0 k over 4.8 k, with a 4.0 k rppd that keeps the sink near 0.6 V
collector-emitter). It lies between the two versions. Over the five corners
the pair keeps at least 0.52 V, the tail at least 0.38 V, and no device of
the buffer sees more than 1.35 V, 2.625 V runs included.
