Supply rejection yield
======================

The first cut met the psrr row but with little margin. The worst of 20
mismatch samples read 42.56 dB at slow_hot and 44.33 to 44.72 dB at the other
corners, against a design target of 46 dB. The path run (psrr_paths at
slow_hot) put the bleed at 42.53 dB and the bias cell at 44.43 dB, well ahead
of every other path.

Cause
-----

Neither path was limited by its own pair mismatch. Both moved the quad current
of the two sides together, and the mismatch of the IF loads turned that common
mode into a differential IF voltage. In the worst bleed sample the two bleed
currents differed by only 9.3 uA/V, worth about 2 mV/V at the IF, while the IF
read 7.5 mV/V from 1.15 mA/V of common-mode bleed ripple a side.

The bleed devices need 1.73 V of gate drive at 2.15 mA at slow_hot, so the bleed
gate line sat at 0.31 V (0.27 V in the worst sample). The cascoded NMOS sink of
the bias cell needs about 0.45 V and was in triode. Its low output resistance
divided the replica's tie to vdd, so the gate followed vdd by only 0.78 at
1 MHz and 0.58 near 25 MHz. At the other corners the gate line sat between
0.64 and 1.04 V, and the 0.6 pF gate capacitor still let the gate fall 6 to 11 %
behind vdd above 20 MHz against the sink and the gate-drain load.

The bias cell's core current moves with vdd between 1 and 30 MHz. At slow_hot
the mirror gate line lagged vdd by 3.8 mV/V at 1 MHz and 17 mV/V near 10 MHz,
so every PMOS output moved by 2.2 %/V at 1 MHz and about 10 %/V at 8 to
16 MHz. The common-base line carried most of it into the core, because the
replica drives undegenerated common-base devices. Each microampere on the line
moves each side by about 25 uA up to 10 MHz, where the base filter begins to
act.

Fix
---

The output mirrors (xmp3 to xmp7) take their gates through 51 kohm of rppd
with 10 pF to vdd, and the output cascodes the same, a 0.3 MHz corner. The core
mirror stays on the unfiltered lines, so the loop is unchanged. The start-up
kick now pulls the filtered lines (xms3, and xms4 on the cascode gates).
With the kick on the core's gate line, the 10 pF held the core off for 9.4 us
after the 10 us ramp at slow_cold.

The bleed sink is an npn13G2 mirror, four units a side with 40 mV of emitter
degeneration, which keeps its output resistance down to 0.3 V. The output
resistor is 0.7 % shorter than the reference one, so the typical bleed stays
at 2.00 mA and the noise figure is unchanged. The bleed gate capacitor (xc_bl)
is 5 pF.

Wider bleed devices (160 um) also lifted the gate line, to 0.58 V at
slow_hot, but raised the noise figure from 6.53 to 6.78 dB and were not kept.

The psrr bench now reads, at the worst of 20 samples:

==========  =======  =========
corner      before   after
==========  =======  =========
tt          44.70    52.13
slow_cold   44.33    54.29
slow_hot    42.56    52.51
fast_hot    44.72    48.61
fast_cold   44.46    51.35
==========  =======  =========

A second draw at fast_hot (seed 11) reads 51.20 dB. The worst corner is now
fast_hot at 1 MHz, where the LO buffer path leads, because the LO common mode
and with it the quad emitters follow vdd. Note that the npn sink saturates
when the bleed gate line falls below about 0.25 V. One slow_hot sample, with
6 % more core current and 4.7 % of sink mismatch, takes the line to 0.17 V,
and its bleed path reads 53.4 dB, the worst bleed figure at that corner.

The bleed devices and their replica were later moved into wells of their own
tied to their sources, which lifts the line by 0.09 to 0.15 V
(bleed_sink_headroom.rst).
