LNA noise with a low first-stage gain
=====================================

The first ledrix_lna had a stage 1 gain near 4 from the pin, with 300 ohm of
feedback, a 90 ohm load and Nx 8 input devices per side. Stage 2 had a
per-side current source with 150 ohm of degeneration, a 300 ohm resistor
between the emitters, and resistor loads of 350 and 150 ohm with a filter
capacitor between them. At tt the LNA alone read 6.6 dB noise figure at
10 GHz and 23 mS instead of 30 mS (lna_block).

Cause
-----

Stage 2's noise reaches the input divided by the square of stage 1's gain,
and the 150 ohm load resistor puts its noise current straight into the
output. The noise factor of 4.5 broke down as follows.

=========================================  ============
contribution                               noise factor
=========================================  ============
source                                     1.00
input devices                              0.88
stage 2 load resistors                     0.79
stage 2 emitter resistor                   0.59
current-source degeneration                0.40
current sources and stage 2 devices        0.44
feedback resistors                         0.32
stage 1 loads                              0.09
=========================================  ============

The two current sources are independent, so their noise is differential.

Fix
---

Gain moved further into stage 1: 480 ohm of feedback, a 142 ohm load and Nx 10
per side give a gain near 8.4 from the pin while the input stays matched.
Every stage 2 term is divided by that gain squared. Stage 2 has a shared tail,
so its current-source noise is common mode and cancels. Each load is a 5 nH
coil fed from an rppd and cap_cmim filter node, whose noise current at 10 GHz
is small. With the same drop, 150 plus 150 ohm resistor loads read 4.5 dB
against 3.5 dB with the coils. The LNA now reads 3.5 dB at tt (lna_block).
