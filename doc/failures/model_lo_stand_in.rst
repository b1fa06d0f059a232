Model gain low at the slow corners
==================================

The model read 0.54 dB under the transistors' conversion gain at slow_cold
and 0.58 dB at slow_hot, against 0.02 to 0.24 dB at the other corners
(.ci/run on a clean clone of commit 07d22fc). The limit is 1 dB, and the
design target 0.5 dB.

Cause
-----

The core fixture drove the quad from a sine source behind the LO buffer's
load network (72 ohm and 100 pH a side), at the buffer's typical level of
vdd - 0.85 V and 0.25 V a side. The buffer's pair switches hard, so its own
output carries a third harmonic of 13 to 15 % of the fundamental and
crosses zero 1.4 to 1.7 times faster. The quad then spends less of each
period in transition and converts more.

The split was found by hand-run decks on the model bench's slow_cold
header and netlist. The whole circuit's 10 GHz transient at -30 dBm was
rerun with the core's emitters and the quad's bases saved, and the core
fixture was run once as it stood and once with the LO buffer itself in place
of the sine source, fed 0 dBm from 100 ohm through the LO pads. The LNA's
side agreed within 0.03 dB, and the difference lay in the core:

====================================  ===============  ==================  =============
at the quad bases, slow_cold          whole circuit    fixture, sine       fixture, buffer
====================================  ===============  ==================  =============
level (V)                             1.736            1.529               1.738
fundamental, peak differential (V)    0.378            0.478               0.378
third harmonic over fundamental       0.153            0.010               0.153
steepest slope (V/ns)                 41.4             29.2                41.4
IF over emitter voltage (V/V)         10.722           10.121              10.715
====================================  ===============  ==================  =============

At slow_hot the sine's level (1.528 V) and fundamental (0.477 V) were close
to the buffer's (1.480 V and 0.491 V), and the buffer still gave 0.49 dB
more transimpedance (137.6 against 130.0 ohm), so the waveform and not the
level is what the sine source missed. The bias cell gives 71 uA instead of
100 uA at slow_cold, so the buffer's level sits 0.21 V above the typical
formula there, but that alone does not explain slow_hot.

Fix
---

The model's core fixture feeds the LO buffer itself, with the bias cell's
LO current at the corner, from 0 dBm and 100 ohm through the bench's DC
blocks and the LO pads, as the whole circuit does. For the IF response,
where the quad is held, a DC current through the buffer's termination
steers its pair fully. The same held buffer in the LNA fixture lost its
operating point at fast_cold, so the LNA fixture keeps an ideal held level,
which gave the same LNA current at slow_cold (26.30 mS at -30 dBm either
way). The model bench at slow_cold then read 11.31 dB against the
transistors' 11.34 dB, a difference of 0.03 dB (``signoff sim
signoff/ledrix.toml model --corner slow_cold``). The core bench that sets
the core_zt_10g row still uses the sine source.
