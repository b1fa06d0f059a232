Input coil against the common-mode phase margin
===============================================

With the MIM bottom plates and the coil leads in the schematic, and the
peaking coil turned round (see lna_peaking_lead), S11 at slow_hot read
-9.08 dB in state 2 against the design target of -10 dB in every state. The
input reads capacitive there at the top of the band. A larger
series input coil cures it: 0.3 nH a side gave -11.71 dB at slow_hot and
-13.12 dB at fast_cold. The common-mode loop in state 4 at fast_cold then
kept 41.7 degrees of phase margin, under the 45 degree row, against 58.5
degrees with 0.2 nH and 47.1 degrees with 0.25 nH.

Cause
-----

In state 4 the cross steering leaves the common-mode forward gain whole
(1/0.43, 2.3 times the differential one) while the switched segments raise
the feedback, so the common-mode loop crosses near 60 GHz with the least
margin. The likely mechanism, not separated by a run of its own, is that a
larger input coil lifts the source off the bases at that frequency and takes
its damping from the loop. The differential match needs the coil and the
common-mode loop does not.

A second try degenerated the common mode alone: the input devices' emitters
joined and taken to vss through 3 ohm, with the mirror's reference returned
to the same node so that the bias stayed put. The margin rose to 63.6
degrees, but the input P1dB at tt fell from -11.52 to -12.29 dBm, because
the second-order currents of the pseudo-differential pair are common mode and
flowed in the shared resistor. One psrr mismatch sample at slow_hot also lost
its operating point. That cut was not kept.

Fix
---

The two input coils are one coupled pair (ledrix_coil_pair) with 0.3 nH to
the differential signal and 0.2 nH to the common mode, a coupling of 0.2.
Any coupling of 0.2 or more holds the margin, because the common-mode
inductance only falls as the coupling rises. The peaking coil went from 0.5
to 0.8 nH for the 18 GHz gain. On the scratch copy that settled the choice,
S11 read -12.15 dB at slow_hot and -12.07 dB at fast_cold, the margin 55.1
degrees at fast_cold and the input P1dB -11.47 dBm at tt.

The figures come from signoff sim runs of the s11, stability and p1db
benches on scratch copies of the working tree after commit da09ad8
(extracted core).
