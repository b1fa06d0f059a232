Ledrix downconversion front end
===============================

Ledrix is the receive front end of one channel of a 6 to 18 GHz FMCW imaging
radar on IHP SG13G2. It takes a 100 ohm differential RF input and an LO
100 MHz below it, and delivers a 100 MHz differential IF into the baseband
input (1 kohm differential in parallel with 0.5 pF). It runs from one supply of
2.375 to 2.625 V from -40 to 85 C.

The mixer uses emitter injection. A resistive-feedback LNA drives its output
current through coupling capacitors into the emitters of a common-base
npn13G2 pair, whose low input impedance takes the current over the whole band.
Shunt coils from the emitters to vss carry the pair's bias. The pair feeds a
switching quad with rppd loads and cap_cmim shunt capacitors to vdd, and a
bleed current source supplies half of the pair's current into the quad's
emitters. An LO buffer drives the quad, and a self-biased PTAT cell feeds every
block.

::

                +------------------ ledrix_lna -------------------+     coils to vss
    rf_p/n -----| stage 1: shunt-feedback cascode | stage 2: gm   |--Cc--+--e_p/n--+
    (pads)      | pseudo-differential, x8.4       | shared tail   |                 |
                +-------------------------------------------------+   ledrix_mixer_core
                                                                      cb pair -> quad -> loads -> if_p/n
    lo_p/n -----[ ledrix_lobuf: 100 ohm termination, pair, level ]--> quad bases
    (pads)                                                            bleed into quad emitters
                [ ledrix_bias: PTAT core, start-up, cascoded mirrors ] --> every block

Every figure in this datasheet comes from simulation of the schematic with
the estimated core wire loads of ledrix_wires and the pad loads of ledrix_pads.
No layout has been drawn, so no figure is extracted, and the SystemVerilog model
does not exist yet, so no figure comes from a model.

Pins
----

=========  ========================================================================
pin        function
=========  ========================================================================
rf_p rf_n  RF input, 100 ohm differential, biased internally (AC-couple the source)
lo_p lo_n  LO input, 100 ohm differential, 0 dBm, DC-coupled to an internal
           termination at about 1.5 V (AC-couple the source)
if_p if_n  IF output, about 1.7 V DC, into the baseband input
vdd        2.5 V supply
vss        ground
=========  ========================================================================

Blocks
------

=================  ===========================================================================
block              contents
=================  ===========================================================================
ledrix_lna         Stage 1: pseudo-differential common-emitter npn13G2 (Nx 10 a side) with
                   cascode, 142 ohm load and 480 ohm AC-coupled shunt feedback, 3.1 mA a side,
                   about x8.4 from the pin. Stage 2: degenerated pair (260 ohm a side) on a
                   shared tail, 1.9 mA a side, loaded by 5 nH coils from an RC-filtered node.
ledrix_mixer_core  Common-base pair (four Nx 2 instances a side, 4 mA a side) with its
                   replica and a two-pole base filter, quad (two Nx 2 instances a device),
                   PMOS bleed with rppd source degeneration and replica (2 mA a side),
                   400 ohm rppd IF loads and 0.5 pF shunt capacitors to vdd.
ledrix_lobuf       50 ohm plus 50 ohm termination to an internal common-mode node, one pair
                   (Nx 3 each) on a 5.9 mA tail mirrored from the PTAT current, 72 ohm loads
                   with 100 pH peaking coils under a 125 ohm level-setting drop.
ledrix_bias        PTAT core (2 against 16 npn13G2 units), cascoded sg13_hv PMOS mirrors,
                   start-up, outputs of 100 uA (LNA stages, LO buffer), 200 uA (common-base
                   replica) and a 100 uA sink (bleed replica).
ledrix_coil        Lumped coil, L in series with R = 2 pi (10 GHz) L / 10.
ledrix_pads        40 fF of pad and feed wire on every RF, LO and IF pin, kept after extraction.
ledrix_wires       Estimated wire loads on the core's ports, to be dropped once the core is
                   drawn. The quad's common-emitter nodes are inside the core and carry none.
=================  ===========================================================================

Results
-------

The figures below come from ``signoff run signoff/ledrix.toml``, run by .ci/run on a clean clone of commit 91f390a on 2026-12-20.
Every figure is from the schematic. The conversion gain row cg_10g names the
extracted core, which is not drawn yet, so it is met on the schematic only.

=====================================  ==========  =========  =========  =========  =========  =========
figure                                 limit       tt         slow_cold  slow_hot   fast_hot   fast_cold
=====================================  ==========  =========  =========  =========  =========  =========
conversion gain at 10 GHz (dB)         >= 8        12.04      11.64      10.70      12.54      13.00
gain at 6 GHz less 10 GHz (dB)         -3 to 3     0.11       0.02       0.03       0.19       0.19
gain at 18 GHz less 10 GHz (dB)        -3 to 3     -0.04      -0.10      -0.21      -0.03      -0.00
worst S11, 6 to 18 GHz (dB)            <= -8       -14.79     -12.20     -10.33     -16.47     -15.76
supply rejection, worst sample (dB)    >= 40       44.70      44.33      42.56      44.72      44.46
largest Vce at 2.625 V (V)             <= 1.5      1.274      1.396      1.283      1.134      1.357
LNA phase margin (deg)                 >= 45       125.7      124.3      130.1      126.4      123.0
bias start-up (us)                     <= 20       0          0          0          0          0
input P1dB at 10 GHz (dBm)             >= -18      -12.20
DSB noise figure estimate (dB)         <= 7        6.53
supply current (mA)                    <= 50       24.70
=====================================  ==========  =========  =========  =========  =========  =========

The noise estimate of 6.53 dB also misses the specification's 5.5 dB stretch
row. Its largest shares of the noise factor (4.50 in all, 1.0 of it the
source) are the quad in transition (1.26) and the LNA (1.25), then the bleed
(0.45) and the IF loads (0.29). The LO at the quad bases measures 0.48 V peak
differential at tt, so the quad spends 0.137 of each period in transition.
The start-up figure is 0 because every bias current is within 2 % of its
final value before the supply reaches 95 %.

Methods
-------

Conversion gain is the differential IF voltage at the baseband load divided
by half the RF source's open-circuit voltage, which is the pin voltage of a
matched input. A mismatched input therefore reads lower gain, and the loss is
not hidden. Each of the three transients (6, 10 and 18 GHz at -30 dBm, LO at
0 dBm 100 MHz below) runs 25 ns, and both the IF tone and the source tone are
read by one DFT bin after resampling the window from 5 to 25 ns, which holds
two IF periods. Every mixing product lies on the 50 MHz grid of that window.

The input 1 dB compression point comes from four such transients at 10 GHz
(-30, -20, -16 and -12 dBm) run side by side. The gain at the weakest drive is
the reference, and the point is interpolated linearly in dB between the two
drives that bracket a 1 dB drop.

S11 is the differential input impedance at the pins in each steered state,
reduced against 100 ohm with scikit-rf, and the worse state is taken. The
supply rejection is the differential IF voltage per volt on the supply source
from 1 to 200 MHz in each steered state. The quad is held by a DC LO of the
0 dBm peak level around the buffer's own input common mode.

The noise figure is a DSB estimate from .noise, because ngspice has no periodic
noise analysis. Each device is counted once. Devices ahead of the quad (LNA,
coils, common-base pair, bleed and bias) are taken from the held-quad run at
10 GHz, where their RF-band noise meets the same conversion as the source's.
The bleed's current joins the signal current ahead of the quad, so it is
counted there. The IF loads are taken from the held run at 100 MHz. The quad
and the LO buffer are taken from a run with both quad bases at the same level,
weighted by the share of the LO period in which the differential LO lies
within four thermal voltages. That share follows from the LO amplitude that a
short transient measures at the quad bases. The source's noise at the IF is
its 10 GHz share carried through the quad-current transimpedance at both
frequencies, for two sidebands each converted by 2/pi. The baseband load and
the supply's series resistance are noiseless.

The supply current is the mean over two IF periods of a transient with the LO
running. The collector-emitter figure is the largest over every npn13G2 of the
whole circuit, at -18 dBm RF with the LO running and vdd at 2.625 V. The LNA's
loop is probed by double injection at the node between each feedback resistor
and its coupling capacitor, in a copy of the netlist, with the whole front end
as its load. Start-up ramps the bias cell's supply over 10 us and over 1 ms
with each output loaded by a replica of its consumer's input device.

Design-review runs
------------------

These runs cover findings of the design review (doc/design_review.rst) and
stay outside CI. They were run on the circuits of commit 4e37e7a.

``make psrr-paths CORNER=slow_hot`` moves the vdd connections of one path at a
time onto a supply node of its own and prints each path's rejection over the
20 samples. Their total equals the psrr bench's figure in every sample, and
the remainder (every vdd connection in no listed path) stays above 96 dB.

=====================================================  ===========================
path                                                   rejection, 20 samples (dB)
=====================================================  ===========================
all paths together                                     42.56 to 58.89
bleed (source resistors, devices, replica)             42.53 to 59.39
bias cell                                              44.43 to 63.51
LO buffer                                              53.61 to 74.89
stage 1 loads                                          57.19 to 85.60
IF loads and shunt capacitors                          61.19 to 93.85
stage 2 loads                                          64.69 to 78.10
stage 1 cascode bias divider                           99.12 to 132.25
=====================================================  ===========================

``make worst-seed`` runs the p1db bench at tt and the vce bench at fast_hot and
2.625 V on all 20 mismatch seeds that the psrr row uses, so on its worst seed
too. The input P1dB lies between -12.98 and -12.00 dBm, and the largest
collector-emitter voltage between 1.115 and 1.176 V.

``make lna-drive`` runs the LNA alone (lna_block at tt), loaded by the
common-base input with bench bias. Stage 1 compresses 0, 0.05, 0.24 and
0.49 dB at -30, -24, -18 and -15 dBm, and the LNA's transconductance into the
emitters compresses 0.26 dB at -18 dBm. The same run gives 30.0 mS at 10 GHz,
-14.8 dB of S11 and a 3.52 dB noise figure for the LNA alone.

Curves
------

The plots are generated by ``make plots`` (benches/plots.py) from the records
of a signoff run in build/signoff/ledrix, here the run named under Results
(the same figures were read from the clean clone and from the work tree). They
show schematic figures.

.. image:: plots/cg.png
.. image:: plots/s11.png
.. image:: plots/psrr.png
.. image:: plots/p1db.png

Open items
----------

Everything that is not met or not built is listed, with its reason, in
signoff/pending, which CI prints.
