Supply rejection with the stronger stage 2
==========================================

The design target for the supply rejection is 45 dB at three times the rms
ripple gain of the psrr row's 20 samples, at every corner (make psrr-spread on
the psrr bench's records). With stage 2 at 5.0 mS, the bleed at 1.5 mA and the
larger LO swing, the psrr bench (scratch run, extracted core, the row's 20
samples) read 44.90, 45.32, 45.95, 43.36 and 43.87 dB at tt, slow_cold,
slow_hot, fast_hot and fast_cold. The circuits of commit b7f3a99 read 44.36 dB
at fast_hot. The worst sample, 48.92 dB, still met the 40 dB row.

Cause
-----

``make psrr-paths`` at fast_hot (schematic core, full gain) put the LO buffer
first at 47.00 dB, then the IF loads (50.22 dB) and the stage 1 loads
(50.95 dB). The stage 2 loads read 62.25 dB, so the stage 2 feed is not the
leading path. Taking each path's part in phase with the total at each
sample's worst frequency, the LO buffer carries 0.47 of the rms ripple and
the stage 1 loads 0.34. The two leading mechanisms are these.

- From 1 to 10 MHz, the LO level follows vdd, and with it the quad emitters
  and the common-base collectors (1.0 V/V). The common-base devices' power
  follows their collector-emitter voltage, and their temperature moves by
  7.7 K/V at fast_hot. Each side's current follows its devices' temperature,
  and the area mismatch makes the two sides differ. With self-heating turned
  off in the eight common-base devices (selft=0, a scratch run), the LO path
  alone at 1 MHz read 66 to 96 dB over the 20 samples instead of 48 to 57 dB.
  The IF loads path opposes the LO path above about 10 MHz, so the LO level
  must keep following vdd there.
- Near 200 MHz, ripple on the stage 1 collectors reaches stage 2's bases in
  common mode, and stage 2's common-mode current reaches the common-base
  emitters past the tail's capacitance. The lower degeneration of stage 2
  raised this path by about 3 dB. In gain state 4 it leads together with the
  LO buffer.

Attempts
--------

Each attempt was judged by the psrr bench at the psrr row's 20 samples
(extracted core, scratch runs). The draw moves with every change of the
netlist, and 20 samples put about 1 dB of spread on a three-rms figure, so
the path runs on the schematic core were read alongside.

1. A 15 ohm and 80 pF filter (133 MHz) for the stage 1 loads' supply: fast_hot
   read 44.83 dB.
2. Added to it, a 40 ohm resistor under each emitter coil, bypassed by 10 pF,
   with the common-base reference raised to 405 uA to keep 4 mA a side:
   fast_hot read 44.66 dB, fast_cold 45.33 dB and tt 46.00 dB, while the path
   run's total rose from 45.44 to 47.59 dB. The 0.16 V drop left the
   common-base pair 0.45 V of collector-emitter voltage at slow_hot, against
   0.66 V before.
3. A 20 ohm and 120 pF filter (66 MHz) and 30 ohm under each coil (reference
   350 uA): 46.60, 47.71, 47.19, 45.09 and 46.46 dB at tt, slow_cold,
   slow_hot, fast_hot and fast_cold, with 0.50 V left on the common-base pair
   at slow_hot.

Fix
---

Attempt 3 is the design. The emitter resistor holds each side's current
against its devices' temperature (the common-base pair's common-mode current
fell from 0.26 to 0.15 mA/V with 20 ohm at fast_hot, in one mismatch sample). Its 10 pF bypass keeps
its noise out of the band (1.6 ohm at 10 GHz). The stage 1 filter drops
0.12 V, which lowers the stage 1 collectors and the cascode's and stage 2's
levels with them, so stage 2 gains collector-emitter voltage. fast_hot keeps
the least margin (0.09 dB), so a new draw or a change of the netlist can move
it under 45 dB. A larger cut needs an LO level that does not follow vdd below
10 MHz while following it above, which was not tried.
