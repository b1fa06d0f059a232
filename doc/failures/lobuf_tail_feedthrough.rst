LO buffer tail current at twice the LO
======================================

The first ledrix_lobuf had no capacitor on its ib node and none on the
common node of its loads. At typical, with a 6 GHz LO, each output swung
0.45 V per side (half its peak-to-peak) instead of about 0.25 V, and the
common mode of the outputs carried a 0.4 V peak-to-peak ripple at twice the
LO. With the load capacitor alone in place, the load current of both sides
together still went from 3.6 mA at each crossing to 6.8 mA at each peak,
while the mirror was set for 5.2 mA.

Cause
-----

The pair's common emitter node follows the higher of the two bases, so it
moves about 0.16 V peak-to-peak at twice the LO. The eight tail devices have
about 55 fF of base-collector capacitance in all, from that node to the
mirror line. The mirror line is the reference diode (about 750 ohm with its
degeneration) and nothing else, so the ripple reached the tail bases almost
undivided and the tail current followed it. The load common node has only the
drop resistor, so the ripple current went straight into the output common
mode.

Fix
---

The ib node has a 2 pF cap_cmim to vss, which holds the mirror line at twice
the LO, and the load common node has a 1 pF cap_cmim to vdd, which shunts the
remaining common-mode current while the level still follows vdd. The
collector current now peaks near 6.2 mA at 6 GHz, from the charge of the
emitter node alone, and the output common-mode ripple is about 0.1 V
peak-to-peak.
