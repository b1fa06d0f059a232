Bias cell supply sensitivity
============================

The first ledrix_bias used 1 um long PMOS mirrors, a 0.3 V drop across the
cascode rppd, equal core NMOS devices (xmn1, xmn2) and a bleed sink with 2 um
long main devices. At the typical corner its PMOS outputs moved by 0.22 % per
volt of vdd and the bleed sink by 0.70 % per volt. The design aims at about
0.1 % per volt, because each supply path is budgeted at -60 dB.

Cause
-----

The reference cascode (xmp2c) has its drain on the mirror gate line, which
follows vdd, while every output cascode and xmp1c has its drain held by its
load. The finite cascode gain therefore turns vdd into a mirror ratio error.
The outputs see it directly and the core sees it again through xmp1. The
output resistance was about 10 Mohm for the PMOS outputs and 2.3 Mohm for the
bleed sink at 100 uA.

The cascode above the 8x side (xmn2) also has its drain on a line that
follows vdd. Its drain-induced barrier lowering moved the collector of the 8x
units by 12.6 mV per volt, and their Early effect and self-heating turned that
into a change of the PTAT current. At slow_hot xmn2 had only 0.19 V across it
and the effect was larger.

Fix
---

The main PMOS devices are 2 um long and the cascode rppd drop is 0.4 V, so
the main devices sit well inside saturation. xmn2 is 2 um long, and xmn1 has
four times its W/L, so the collector of the 8x side sits about 0.1 V below
vb and xmn2 keeps about 0.3 V at slow_hot. The bleed sink has 4 um long main
devices with a 0.35 V rppd drop. Main devices 4 um long with only a 0.27 V
drop were worse than 2 um ones, because they sat at the edge of saturation.

The PMOS outputs now move 0.03 to 0.06 % per volt and the bleed sink 0.10 to
0.17 % per volt over the five corners (bias_block).

Note that the output cascodes are kept 1 um long. With 2 um cascodes the
typical figure was 0.02 % per volt, but their drain capacitance coupled vdd
into the outputs at 28 % per volt at 100 MHz, against about 15 % per volt now.
The consumers filter their bias lines for that band.
