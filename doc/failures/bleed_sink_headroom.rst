Bleed sink headroom
===================

The bleed devices (xm_bl_p, xm_bl_n) are mirrored from the diode-connected
replica xm_bl_rep, and the npn13G2 sink of the bias cell (xqs2a to xqs2d)
draws the replica's 100 uA from the same line. The collector of the sink is
therefore the bleed gate line itself. After the fix in Supply rejection yield
the line sat at 0.29 V at slow_hot, and in the worst of the 20 mismatch
samples that the psrr row also draws (sample 3) it fell to 0.21 V. That left
the sink 0.16 V of collector-emitter voltage and only 0.03 V above
saturation.

The sink counts as saturated where its output current has fallen 1 % below
the straight line through its output characteristic between 0.7 and 1.1 V of
collector-emitter voltage, so the Early slope alone never reads as
saturation. The review run bleed_headroom (make bleed-headroom) takes that
characteristic in each sample by holding the line from 1.2 V down to 0.05 V.
The sink saturates at 0.13 V at 85 C, 0.11 V at 27 C and 0.08 V at -40 C, and
it moves by less than 4 mV over the samples of a corner.

Cause
-----

The line level is not set by the bias cell. The replica is a twentieth of a
bleed device with twenty times its source resistor, so the line sits where a
bleed device needs its gate for its own current, vdd less the source drop and
the gate-source voltage. At slow_hot that is 2.37 V less 0.33 V less 1.74 V.
A different replica ratio or replica resistor moves the bleed current with
the line, and the line alone cannot move. A sink that needs less room gains
at most the 40 mV of its emitter degeneration, which would leave 0.08 V at
the worst sample and give up the matching that the degeneration buys.

The three devices shared one well at vdd. Each source sits 0.22 to 0.34 V
below vdd, so the body effect raised every threshold and with it the gate
drive that the bleed current needs.

Fix
---

Each bleed device and the replica sit in a well of their own, tied to their
source (bs_p, bs_n, bs_rep) by a tap beside the device, with 2 um between the
wells. The bias cell is unchanged. The thresholds lose the body effect, and
the line rises by 0.09 to 0.15 V over the corners (0.15 V at slow_hot). The
replica moves with the bleed devices, so the bleed current stays within
0.2 % at every corner (2.000 mA at tt). The drawn core passes DRC and LVS
with the same area.

The review run reads, for the lowest line and the least room of 20 samples
on the extracted core (sample 3 is the worst after the fix at every corner),
together with the psrr row at the worst of its 20 samples:

==========  =============  =============  =============  =============  ==============  ==============
corner      line before V  line after V   room before V  room after V   psrr before dB  psrr after dB
==========  =============  =============  =============  =============  ==============  ==============
tt          0.576          0.711          0.428          0.562          49.82           50.38
slow_cold   0.611          0.717          0.495          0.601          50.45           50.76
slow_hot    0.210          0.372          0.032          0.193          50.50           50.86
fast_hot    0.552          0.711          0.375          0.533          46.21           46.90
fast_cold   0.975          1.076          0.859          0.960          48.31           48.84
==========  =============  =============  =============  =============  ==============  ==============

The noise estimate at tt falls from 6.44 to 6.41 dB, because the bleed
devices and the core's resistors together give 0.33 of the noise factor in
place of 0.36. The conversion gain at 10 GHz rises by 0.03 dB at tt and
0.05 dB at slow_hot, the supply current stays at 24.69 mA, and the start-up
bench, which holds the bias cell alone, reads 0.40 us at tt and 1.64 us at
slow_cold as before.

Note that the extraction gives no well-to-substrate capacitance, and each
bleed well now carries it on its source node. The nwell-to-substrate junction
of the kit's isolation-box diode puts it near 20 fF for a bleed well and 7 fF
for the replica's at their reverse bias. With 30 and 12 fF added to the
schematic core the noise estimate rose by 0.02 dB and the psrr row at
fast_hot did not move.

On the schematic core at slow_hot the lowest line of the 20 samples moves from
0.216 to 0.375 V and the least room from 0.038 to 0.196 V.
