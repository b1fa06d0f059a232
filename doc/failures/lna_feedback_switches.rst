LNA feedback switches and steering units
========================================

The first gain-range cut followed the plan: cascode units cross-steered into
the other side's load, and PMOS switches at the stage 1 output end of each
feedback segment, their gates at 0 V through the bit inverters. On the LNA
block loaded by the core, S11 at slow_hot read -8.2 dB in full gain and -6.6,
-5.5, -5.4 and -5.5 dB in states 1 to 4, and the input resistance at 10 GHz
rose to 67 to 73 ohm a side (PMOS switches at 95 % of each segment, tuned for
3.25 dB steps at tt).

Cause
-----

Two loads on the loop, each worse at slow_hot, where the loop gain is
lowest.

- The split cascode puts ten units of collector on each load node against
  four before (straight units and the other side's crossed units). About
  16 fF more on n1p alone took the old LNA's S11 at slow_hot from -14.4 to
  -11.2 dB.
- The PMOS switches need about 8.4 kohm um at tt, so the four segments
  needed about 50 um a side. Their junction and overlap capacitance (0.3 to
  0.44 fF/um) loads the loop at either end of a segment. A series resistor
  between switch and input does not hide it, because the resistor is far
  smaller than the capacitance's reactance. Lowering the switch's share of the
  segment to 50 % made it worse (S11 -5.6 dB in state 3). With ideal
  switches the same segments gave -14.9 dB at slow_hot in every state.

Fix
---

- The feedback network is AC-coupled at both ends (2 pF to n1p, 2 pF to the
  base) and held at voff (0.55 V at tt) through 20 kohm. The switches are
  sg13_hv NMOS with their gates at the 2.5 V bit, about 2.4 kohm um, so a
  fifth of the PMOS width for the same resistance. Each is a quarter of its
  segment, so its spread over corners moves the segment by a quarter as
  much.
- Each switch gate has its own 20 kohm. With one resistor for the p and n
  switches of a bit, the shared gate is a virtual ground for the differential
  signal and the gate capacitance loads the loop.
- 0.5 nH of shunt peaking in series with each stage 1 load and a 0.2 nH
  series coil at each input take up the steering collectors and the input
  capacitance at 18 GHz.

The whole circuit now reads -10.9 dB worst at slow_hot (state 2) and -15.6 dB
at fast_cold (``signoff sim signoff/ledrix.toml s11 --corner
slow_hot,fast_cold`` on the circuits of commit 0b282d2, extracted core).
With 1 nH of peaking the common-mode loop in state 4 kept only 46.5 degrees
at fast_cold (61 GHz crossing, peak loop gain 2.3), because cross steering
leaves its forward gain whole while the segments raise its feedback. With
0.5 nH it keeps 50.5 degrees.
