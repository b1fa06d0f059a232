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
                +-------------------------------------------------+   ledrix_mixer_core (drawn)
                                                                      cb pair -> quad -> loads -> if_p/n
    lo_p/n -----[ ledrix_lobuf: 100 ohm termination, pair, level ]--> quad bases
    (pads)                                                            bleed into quad emitters
                [ ledrix_bias: PTAT core, start-up, cascoded mirrors ] --> every block

The mixer core is drawn. Every whole-circuit figure in this datasheet comes
from simulation of its extracted netlist (capacitance only) together with the
other blocks as schematics with estimated wire loads, and is marked
extracted. Figures of the schematic core are marked schematic. Figures of the
real-number SystemVerilog model (model/) are marked model. The model is
fitted at each corner from simulations of the blocks, and the records that
are too long for the transistors (the beat tone, the two-tone intercept and
the compression sweep) run on it.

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

Operating conditions
--------------------

=====================================  =============================================
condition                              range
=====================================  =============================================
supply vdd                             2.375 to 2.625 V, 2.5 V typical
temperature                            -40 to 85 C
RF input                               6 to 18 GHz, 100 ohm differential source
LO input                               0 dBm from 100 ohm differential, 100 MHz
                                       below the RF (-3 to +3 dBm in the LO drive
                                       run)
IF load                                1 kohm differential in parallel with 0.5 pF
=====================================  =============================================

The figures are simulated at the five corners below. process sets the MOS
corner, and res, cap and hbt the kit's rppd, cap_cmim and npn13G2 corners.

===========  =======  =====  =====  ===  ===  ===  =========================================
corner       process  vdd    temp   res  cap  hbt  purpose
===========  =======  =====  =====  ===  ===  ===  =========================================
tt           tt       2.5    27     typ  typ  typ  typical
slow_cold    ss       2.375  -40    wcs  wcs  wcs  headroom (highest Vbe)
slow_hot     ss       2.375  85     wcs  wcs  wcs  gain and bandwidth
fast_hot     ff       2.625  85     bcs  bcs  bcs  collector-emitter stress
fast_cold    ff       2.625  -40    bcs  bcs  bcs  loop speed and peaking
===========  =======  =====  =====  ===  ===  ===  =========================================

Blocks
------

=================  ==========  ===========================================================================
block              view        contents
=================  ==========  ===========================================================================
ledrix_lna         schematic   Stage 1: pseudo-differential common-emitter npn13G2 (Nx 10 a side) with
                               cascode, 142 ohm load and 480 ohm AC-coupled shunt feedback, 3.1 mA a side,
                               about x8.4 from the pin. Stage 2: degenerated pair (260 ohm a side) on a
                               shared tail, 1.9 mA a side, loaded by 5 nH coils from an RC-filtered node.
ledrix_mixer_core  drawn       Common-base pair (four Nx 2 instances a side, 4 mA a side) with its
                               replica and a two-pole base filter, quad (two Nx 2 instances a device),
                               PMOS bleed with rppd source degeneration, replica and a 5 pF gate
                               capacitor to vdd (2 mA a side), 400 ohm rppd IF loads and 0.5 pF shunt
                               capacitors to vdd.
ledrix_lobuf       schematic   50 ohm plus 50 ohm termination to an internal common-mode node, one pair
                               (Nx 3 each) on a 5.9 mA tail mirrored from the PTAT current, 72 ohm loads
                               with 100 pH peaking coils under a 125 ohm level-setting drop.
ledrix_bias        schematic   PTAT core (2 against 16 npn13G2 units), cascoded sg13_hv PMOS mirrors whose
                               output gates are filtered to vdd at 0.3 MHz, start-up, outputs of 100 uA
                               (LNA stages, LO buffer) and 200 uA (common-base replica), and a 100 uA
                               npn13G2 mirror sink for the bleed replica.
ledrix_coil        model       Lumped coil, L in series with R = 2 pi (10 GHz) L / 10.
ledrix_pads        estimate    40 fF of pad and feed wire on every RF, LO and IF pin, in every bench.
ledrix_wires       estimate    Routes between blocks, from the floorplan below.
=================  ==========  ===========================================================================

Floorplan and wire loads
------------------------

The blocks are placed along the signal path. The route lengths of this
floorplan set the wire loads of the blocks that stay schematic.

::

             +-----------------------------------------------------------------------+
             | decoupling, 4 x 3.75 pF             stage 2 filter, 2 x 64 pF          |
             |                                                                       |
    rf_p/n --| stage 1 | stage 2 | 5 nH load coils | Cc | 2 nH emitter coils | core  |-- if_p/n
             |                                                        ^              |
             | bias cell                     LO buffer, 100 pH coils --+              |
             +------------------------------- lo_p/n -------------------------------+

Every estimate is 0.1 fF per um of route, a conservative figure for a narrow
Metal1 to Metal3 line over substrate with its fringe, and is a cap_cmim to
vss. The estimates inside the LNA and the LO buffer are dropped when those
blocks are drawn. The routes between blocks stay in ledrix_wires.

====================================================  ==========  =========
node                                                  route (um)  load (fF)
====================================================  ==========  =========
LNA stage 1 bases, pad feed to both input halves      40          6
LNA stage 1 collectors to the cascodes                15          2
LNA stage 1 outputs (load, feedback, stage 2 base)    60          6
LNA feedback resistor to its capacitor                40          4
LNA stage 2 emitters                                  15          2
LNA stage 2 collectors to the 5 nH coil tap           80          8
LO buffer inputs to termination and bases             40          4
LO buffer tail                                        20          2
LO buffer collectors to the peaking coils             40          4
LO buffer coil to load                                20          2
LNA outputs to the coupling capacitors                60          6
coupling capacitors and coils to the core             80          8
LO buffer to the core                                 80          8
core to the IF pad feeds                              50          5
====================================================  ==========  =========

Drawn core
----------

layout/ledrix_mixer_core.py places the kit's PCells and draws the wires, and
``make layout`` writes build/gds/ledrix_mixer_core.gds from it. The core
measures 30258 um2 (signoff's area figure), and extraction adds 366 fF of
wiring capacitance.

.. image:: plots/ledrix_mixer_core.png

The three large capacitors at the bottom are the replica's 5 pF and the two
5 pF halves of the common-base base filter, because one MIM may not exceed
5625 um2. Above them lie the vss rail, the emitter and base tracks and the
common-base row, eight instances in the order p n n p n p p n with the four
replica instances on their left. The quad row above (Q1 Q2 Q3 Q4 Q4 Q3 Q2 Q1)
puts every device about one centre. The IF loads lie above the quad as dummy,
p, n, n, p, dummy, with their shunt capacitors on either side. The bleed
devices and their replica share one NWell to the right of the array, in the
same orientation, each below its source resistor, with the 5 pF gate
capacitor above. Horizontal tracks run on Metal3, collector and base stubs on
Metal2 and emitter stubs on Metal4. A vss track on Metal3 separates the LO
tracks from the quad emitter tracks.

signoff/ledrix_mixer_core.toml holds the drawn core to zero DRC errors, an
LVS match and one row of its own, the conversion transimpedance at 10 GHz
(benches/core.sp). The core is fed at its emitters through the coupling
capacitors and coils by a Norton source with the LNA's output impedance
(its 5 nH load coil, and 8.7 kohm with 16 fF a side, from an .ac run of the
LNA alone at tt), and the LO comes through the buffer's 72 ohm load and
100 pH coil at its level and amplitude. The IF drives the baseband input and
the IF pads. The figure is the differential IF amplitude over the
differential source current.

The row's limit follows from the conversion-gain budget. At each corner the
whole-circuit gain G and the core's transimpedance Z give the LNA's share
G / Z, and that share is lowest at slow_hot (25.8 mS, against 30.5 mS at tt).
A core that keeps 8 dB there needs Z of at least 10^(8/20) / 25.8 mS =
97.3 ohm, rounded up to 100 ohm.

========================================  =========  =========  =========  =========  =========
figure (extracted)                        tt         slow_cold  slow_hot   fast_hot   fast_cold
========================================  =========  =========  =========  =========  =========
core transimpedance, 10 GHz (ohm)         130.23     134.34     130.87     124.83     124.89
whole-circuit gain, 10 GHz (dB)           11.97      11.56      10.57      12.48      12.95
LNA share, gain over transimpedance (mS)  30.48      28.17      25.81      33.72      35.57
========================================  =========  =========  =========  =========  =========

The transimpedance comes from ``signoff run signoff/ledrix_mixer_core.toml``
in the work tree at commit 32bf130, and the gain from the run named under
Results. The bias cell, the only block changed between the two commits, is
not in the core bench.

Results
-------

The figures below come from ``signoff run signoff/ledrix.toml`` in the work
tree at commit 7f842f0 on 2026-12-20, verdict SIGNOFF OPEN. .ci/run on a
clean clone of commit f337563 gave every figure equal, and the core's own row
equal to the figures given above. Every figure is
extracted: the core is its extracted netlist and the other blocks are
schematics with estimated wire loads. signoff prints them as schematic,
because it names the view by the blocks that stay schematic.

=====================================  ==========  =========  =========  =========  =========  =========
figure (extracted)                     limit       tt         slow_cold  slow_hot   fast_hot   fast_cold
=====================================  ==========  =========  =========  =========  =========  =========
conversion gain at 10 GHz (dB)         >= 8        11.97      11.56      10.57      12.48      12.95
gain at 6 GHz less 10 GHz (dB)         -3 to 3     0.13       0.07       0.11       0.21       0.19
gain at 18 GHz less 10 GHz (dB)        -3 to 3     -0.23      -0.36      -0.47      -0.14      -0.09
worst S11, 6 to 18 GHz (dB)            <= -8       -14.05     -11.15     -9.30      -16.70     -16.42
supply rejection, worst sample (dB)    >= 40       49.82      50.45      50.50      46.21      48.31
largest Vce at 2.625 V (V)             <= 1.5      1.274      1.397      1.283      1.134      1.363
LNA phase margin (deg)                 >= 45       125.7      124.3      130.1      126.4      123.0
bias start-up (us)                     <= 20       0.40       1.64       1.49       0          0
input P1dB at 10 GHz (dBm)             >= -18      -12.33
DSB noise figure estimate (dB)         <= 7        6.44
supply current (mA)                    <= 50       24.69
=====================================  ==========  =========  =========  =========  =========  =========

The noise estimate of 6.44 dB also misses the specification's 5.5 dB stretch
row. Its largest shares of the noise factor (4.41 in all, 1.0 of it the
source) are the quad in transition (1.34) and the LNA (1.26), then the IF
loads (0.29), the bleed devices (0.23) and the core's resistors (0.14). The LO
at the quad bases measures 0.46 V peak differential at tt, so the quad spends
0.144 of each period in transition. A start-up figure of 0 means that every
bias current is within 2 % of its final value before the supply reaches 95 %.

The same benches run with the schematic core (``signoff sim
signoff/ledrix.toml cg p1db noise s11 psrr idd vce stability startup
--schematic`` at commit 32bf130) read within 0.15 dB of the extracted core
in every gain, S11 and noise figure. Extraction costs 0.03 dB of gain at
slow_hot and 0.08 to 0.15 dB of flatness at 18 GHz, and lowers the noise
estimate from 6.54 to 6.44 dB. The supply rejection reads 49.82 to 54.34 dB
on the schematic core. Its worst samples differ by 2.6 to 3.9 dB because
extraction renumbers the core's devices, which draws every mismatch sample
afresh: a schematic draw after the bias cell's capacitors were tiled reads
46.68 dB at fast_hot (``make psrr-paths CORNER=fast_hot`` below).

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
the supply's series resistance are noiseless. The core's devices are sorted
into quad, IF loads, common-base pair, replica, bleed and resistors by the
nets that ngspice's expanded listing gives them, because the extracted core
numbers its devices afresh.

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
stay outside CI.

Supply rejection yield
~~~~~~~~~~~~~~~~~~~~~~

The psrr row's limit is 40 dB, and the design target is 46 dB at the worst of
20 samples at every corner, about 40 dB at three sigma. The first cut read
42.56 dB at slow_hot. doc/failures/psrr_yield.rst gives the cause and the fix
(filtered output gate lines in the bias cell, an npn13G2 sink for the bleed
replica and a 5 pF bleed gate capacitor), reached in one recorded attempt
with two corrections. The extracted run under Results reads 46.21 dB at its
worst corner (fast_hot). A second draw there, ``signoff sim
signoff/ledrix.toml psrr --corner fast_hot --samples 20 --seed 11`` at
commit 7f842f0 (extracted), reads 47.30 to 60.55 dB.

``make psrr-paths CORNER=fast_hot`` on the circuits of commit 7f842f0 moves the vdd
connections of one path at a time onto a supply node of its own and prints
each path's rejection over 20 samples. It finds the paths by device name, so
it runs on the schematic core. At fast_hot the LO buffer now leads, because
the LO common mode and with it the quad emitters follow vdd.

=====================================================  ===========================
path (schematic, fast_hot)                             rejection, 20 samples (dB)
=====================================================  ===========================
all paths together                                     46.68 to 61.94
LO buffer                                              47.61 to 64.21
bias cell                                              55.01 to 70.04
bleed (source resistors, devices, replica)             57.48 to 81.18
stage 1 loads                                          57.96 to 92.67
IF loads and shunt capacitors                          59.63 to 85.81
stage 2 loads                                          60.29 to 77.28
stage 1 cascode bias divider                           99.58 to 119.55
remainder                                              103.72 to 119.79
=====================================================  ===========================

Crossings
~~~~~~~~~

``make crossings`` runs each block's shortest bench, the whole-circuit gain at
10 GHz alone, S11 and the collector-emitter bench (at 2.625 V) at six corners
of benches/review.toml that cross the specification's ranges. "process" sets
the MOS corner and "hbt" the npn13G2 corner. The block benches feed the LNA
and the LO buffer from bench bias, so their MOS crossings read as the passive
crossings with the same npn13G2, passives, supply and temperature. The run
below is on the circuits of commit 7f842f0 with the extracted core.

==============================  =======  =====  ====  ====  =====  ====
corner                          process  hbt    res   cap   vdd    temp
==============================  =======  =====  ====  ====  =====  ====
slow_cold (a locked corner)     ss       wcs    wcs   wcs   2.375  -40
fast_hot_low                    ff       bcs    bcs   bcs   2.375  85
slow_devices_fast_passives      ss       wcs    bcs   bcs   2.375  85
fast_devices_slow_passives      ff       bcs    wcs   wcs   2.375  -40
slow_mos_fast_hbt               ss       bcs    wcs   wcs   2.375  -40
fast_mos_slow_hbt               ff       wcs    bcs   bcs   2.625  85
==============================  =======  =====  ====  ====  =====  ====

==========================  ========  ======  =======  ==========  =======  =====  ======  =======
corner                      start-up  LNA gm  LNA S11  LO a side   core zt  gain   S11     Vce max
                            (us)      (mS)    (dB)     10 GHz (V)  (ohm)    (dB)   (dB)    (V)
==========================  ========  ======  =======  ==========  =======  =====  ======  =======
slow_cold                   1.64      28.1    -12.7    0.265       134.3    11.56  -11.15  1.397
fast_hot_low                0         31.2    -15.1    0.231       124.5    12.43  -16.59  1.134
slow_devices_fast_passives  0.46      22.1    -10.5    0.209       113.8    10.23  -11.87  1.286
fast_devices_slow_passives  1.16      39.9    -17.8    0.275       140.2    13.27  -16.28  1.359
slow_mos_fast_hbt           1.52      39.9    -17.8    0.275       140.2    13.27  -16.28  1.359
fast_mos_slow_hbt           0         22.2    -10.6    0.207       114.2    10.27  -12.01  1.286
==========================  ========  ======  =======  ==========  =======  =====  ======  =======

No block stopped working and no row was missed. The lowest gain, 10.23 dB,
is at slow devices with bcs passives, 0.35 dB under slow_hot, and the core's
transimpedance there (113.8 ohm) stays above its own row.

LO drive
~~~~~~~~

The LO buffer's amplitude follows the PTAT tail current and spans 0.198 V
(slow_cold, 6 GHz) to 0.304 V (fast_hot, 18 GHz) a side. ``make lo-drive``
runs the gain, collector-emitter and noise benches at -3, 0 and +3 dBm of LO
drive, and the core bench with 0.2, 0.25 and 0.3 V a side at the quad. These
figures are schematic, from the run at commit 29e90fe, before the supply
rejection changes and the wire loads.

=================================================  ==============  ==============  ==============
figure (schematic)                                 -3 dBm          0 dBm           +3 dBm
=================================================  ==============  ==============  ==============
gain at 10 GHz, slow_cold / fast_hot (dB)          11.61 / 12.54   11.64 / 12.54   11.64 / 12.56
gain at 6 and 18 GHz, slow_cold (dB)               11.65 / 11.51   11.66 / 11.54   11.67 / 11.53
gain at 6 and 18 GHz, fast_hot (dB)                12.73 / 12.46   12.74 / 12.51   12.74 / 12.54
largest Vce in the core at 2.625 V, fast_hot (V)   0.986           0.996           1.003
largest Vce in the core at 2.625 V, slow_cold (V)  1.201           1.202           1.204
noise estimate, tt (dB)                            6.65            6.53            6.41
=================================================  ==============  ==============  ==============

The core's transimpedance moves by at most 0.05 dB between 0.2 and 0.3 V a
side at slow_cold and fast_hot. Gain and collector-emitter voltage do not
depend on the LO amplitude across the window, and the noise estimate moves
by 0.12 dB for 3 dB of drive. The window is therefore not a design limit.

Earlier runs
~~~~~~~~~~~~

These ran on the circuits of commit 4e37e7a, before the wire loads, the
supply rejection changes and the drawn core, and were not repeated.
``make worst-seed`` ran the p1db bench at tt and the vce bench at fast_hot and
2.625 V on all 20 mismatch seeds of the psrr row. The input P1dB lay between
-12.98 and -12.00 dBm, and the largest collector-emitter voltage between
1.115 and 1.176 V. ``make lna-drive`` runs the LNA alone (lna_block at tt),
loaded by the common-base input with bench bias. Stage 1 compressed 0, 0.05,
0.24 and 0.49 dB at -30, -24, -18 and -15 dBm, and the LNA's transconductance
into the emitters 0.26 dB at -18 dBm. The same run gave 30.0 mS at 10 GHz,
-14.8 dB of S11 and a 3.52 dB noise figure for the LNA alone.

Curves
------

The plots are generated by ``make plots`` (benches/plots.py) from the records
of the signoff run named under Results, in build/signoff/ledrix. They show
extracted figures. ``make layout-png`` draws the core's picture from its GDS.

.. image:: plots/cg.png
.. image:: plots/s11.png
.. image:: plots/psrr.png
.. image:: plots/p1db.png

Open items
----------

Everything that is not met or not built is listed, with its reason, in
signoff/pending, which CI prints.
