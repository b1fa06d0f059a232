Beat-tone floor inside the window's main lobe
=============================================

A first test of the beat record on a 2 us record read a margin of -9.0 dB
where 15.0 dB was expected from the noise figure.

Cause
-----

The noise floor is read over 50 to 150 MHz of IF, leaving out 1 MHz on
either side of both tones. On a 2 us record a bin is 500 kHz wide, so only
two bins were left out, and the main lobe of the Blackman-Harris window is
four bins wide on each side. The skirt of the -25 dBm direct tone was read as
noise. The 10 us record of the beat row (100 kHz bins, ten bins left out) was
not affected.

Fix
---

At least eight bins on either side of each tone are left out, whatever the
record's length. tests/test_model.py runs a 2 us beat record through the
model and checks the margin against the one that its noise figure gives.
