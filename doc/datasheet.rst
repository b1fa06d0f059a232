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
bleed current source supplies 1.5 mA of the pair's 4 mA a side into the quad's
emitters. An LO buffer drives the quad, and a self-biased PTAT cell feeds every
block. Stage 1 of the LNA carries a controlled-feedback gain range of 0 to
12 dB in five 3 dB states (see Gain control), set by a thermometer code on
four pins at the 1.2 V logic level, each through a level shifter.

::

                +---------------------- ledrix_lna ----------------------+     coils to vss
    rf_p/n -----| stage 1: shunt-feedback cascode,  | stage 2: gm        |--Cc--+--e_p/n--+
    (pads)      | x8.2, cross-steered units and     | shared tail        |                 |
                | switched feedback segments        |                    |   ledrix_mixer_core (drawn)
                +--------------------------------------------------------+   cb pair -> quad -> loads -> if_p/n
    g0..g3 -----[ ledrix_level x4: 1.2 V to 2.5 V ]--> gain bits of stage 1
    lo_p/n -----[ ledrix_lobuf: 100 ohm termination, pair, level ]----------> quad bases
    (pads)                                                                    bleed into quad emitters
                [ ledrix_bias: PTAT core, start-up, cascoded mirrors ] -------> every block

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
if_p if_n  IF output, about 1.55 V DC, into the baseband input
g0 to g3   gain state as a thermometer code at vdd_logic levels (0000 full gain,
           0001, 0011, 0111, 1111 each 3 dB lower), static inputs
vdd_logic  1.2 V supply of the level shifters' input side, shared with the logic
vdd        2.5 V supply
vss        ground
=========  ========================================================================

Operating conditions
--------------------

=====================================  =============================================
condition                              range
=====================================  =============================================
supply vdd                             2.375 to 2.625 V, 2.5 V typical
logic supply vdd_logic                 1.08 to 1.32 V, 1.2 V typical
temperature                            -40 to 85 C
RF input                               6 to 18 GHz, 100 ohm differential source,
                                       each side returned to ground through 50 ohm
                                       (grounded centre tap). With the centre tap
                                       floating or grounded through a coil, the
                                       LNA's common-mode phase margin in state 4
                                       falls under 45 degrees.
LO input                               0 dBm from 100 ohm differential, 100 MHz
                                       below the RF (-3 to +3 dBm in the LO drive
                                       run)
IF load                                1 kohm differential in parallel with 0.5 pF
supply ramp, 0 V to full vdd, also     10 us or longer
after a dip
=====================================  =============================================

vdd and vss must be held at low impedance at the IP's pins by decoupling on
the die. Every bench drives vdd from an ideal source through no inductance
and at most 1 ohm (0.2 ohm in the whole-circuit benches), and ties vss to
ideal ground. With 1 nH of bond wire in each and only the IP's own
decoupling, the LNA's common-mode phase margin in state 4 falls under 45
degrees at fast_cold. The limits on the supply ramp, the centre tap and the
bond wire come from whole-circuit runs outside the project's benches; no
bench here repeats them.

The figures are simulated at the five corners below. process sets the MOS
corner, and res, cap and hbt the kit's rppd, cap_cmim and npn13G2 corners.
vdd_logic is 1.2 V at tt, 1.08 V at the slow corners and 1.32 V at the fast
ones.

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
ledrix_lna         schematic   Stage 1: pseudo-differential common-emitter npn13G2 (Nx 10 a side) behind
                               a coupled series input coil pair, a cascode split into five units a side
                               for cross steering, 142 ohm loads with 0.8 nH shunt peaking at their
                               supply end, and 480 ohm shunt feedback AC-coupled at both ends with four
                               NMOS-switched segments in parallel, 3.1 mA a side, about x8.2 from the pin
                               in full gain. Stage 2: degenerated pair (180 ohm a side, 5.0 mS) on a
                               shared tail, 1.9 mA a side, loaded by 5 nH coils from an RC-filtered
                               node. Every coil sits at the top level, with a port of the LNA at each
                               terminal. The stage 1 loads take their supply through a 20 ohm and
                               120 pF filter at the top level.
ledrix_mixer_core  drawn       Common-base pair (four Nx 2 instances a side, 4 mA a side) with its
                               replica and a two-pole base filter, quad (two Nx 2 instances a device),
                               PMOS bleed with rppd source degeneration, replica and a 5 pF gate
                               capacitor to vdd (1.5 mA a side, so the quad carries 2.4 mA a side),
                               each bleed device and the replica in a well tied to its source, 400 ohm
                               rppd IF loads and 0.5 pF shunt capacitors to vdd. The emitter coils at
                               the top level return to vss through 30 ohm each, bypassed by 10 pF.
ledrix_level       schematic   1.2 V to 2.5 V level shifter of one gain bit: input inverter on vdd_logic,
                               cross-coupled sg13_hv PMOS latch set by NMOS pull-downs, output inverter
                               on vdd, and a skewed latch on vdd that holds full gain while vdd_logic is
                               absent. No DC current once settled.
ledrix_lobuf       schematic   50 ohm plus 50 ohm termination to an internal common-mode node, one pair
                               (Nx 3 each) on a 5.9 mA tail mirrored from the PTAT current, 94 ohm loads
                               with 100 pH peaking coils under a 114 ohm level-setting drop.
ledrix_bias        schematic   PTAT core (2 against 16 npn13G2 units), cascoded sg13_hv PMOS mirrors whose
                               output gates are filtered to vdd at 0.3 MHz, start-up, outputs of 100 uA
                               (LNA stages, LO buffer) and 350 uA (common-base replica), and a 75 uA
                               npn13G2 mirror sink for the bleed replica.
ledrix_coil        model       Lumped coil, L in series with R = 2 pi (10 GHz) L / 10.
ledrix_coil_pair   model       Coupled pair of lumped coils for a differential path, set by its
                               differential and common-mode inductance (each winding (l_dm + l_cm) / 2,
                               coupling -(l_dm - l_cm) / (l_dm + l_cm)), each winding with the loss of
                               ledrix_coil. The input coils are one pair.
ledrix_pads        estimate    40 fF of pad and feed wire on every RF, LO and IF pin, in every bench.
ledrix_wires       estimate    Routes between blocks and the LNA's coil leads, from the floorplan below,
                               and the bottom plates of the coupling capacitors into the common-base
                               emitters.
ledrix_gain_ctrl   routed      Gain register in SystemVerilog on the kit's standard cells through the stock
                               OpenROAD flow, 40 cells (see Gain register). The whole-circuit benches hold
                               its outputs, and the gain-change review runs co-simulate it.
=================  ==========  ===========================================================================

Results
-------

The figures below come from .ci/run on a clean clone of commit 6f1b914 on
2026-12-22 (20 minutes, 1201 s, on 8 cores, exit 0, 343 tests). Both
configurations ended SIGNOFF PASS. Its circuits and benches are those of
commit 02eff46, whose clean-clone run (1412 s) gave the same figures and
verdicts, as did that of commit bf1172b (1072 s), from which the curves were
drawn. The commits after 6f1b914 change only documents.
The view column says where each figure comes from: extracted means the whole
circuit with the core's extracted netlist and the other blocks as schematics
with estimated wire loads, and model means the SystemVerilog model fitted at
that corner. signoff prints every whole-circuit row as schematic, because it
names the view by the blocks that stay schematic. Every row is judged in full
gain (state 0), and the rows that name gain states in each of them.

======================================  ==========  =========  =========  =========  =========  =========  =========
figure                                  limit       view       tt         slow_cold  slow_hot   fast_hot   fast_cold
======================================  ==========  =========  =========  =========  =========  =========  =========
conversion gain at 10 GHz (dB)          >= 8        extracted  15.10      14.43      13.53      15.80      16.18
gain at 6 GHz less 10 GHz (dB)          -3 to 3     extracted  0.12       0.19       0.26       0.11       0.10
gain at 18 GHz less 10 GHz (dB)         -3 to 3     extracted  -0.70      -1.19      -1.38      -0.35      -0.34
worst S11, 6 to 18 GHz, any state (dB)  <= -8       extracted  -17.39     -14.05     -12.04     -14.00     -12.12
supply rejection, worst sample (dB)     >= 40       extracted  50.70      52.66      51.27      48.79      51.10
largest Vce at 2.625 V (V)              <= 1.5      extracted  1.315      1.437      1.272      1.189      1.409
LNA phase margin (deg)                  >= 45       extracted  88.8       104.6      122.3      67.3       55.0
bias start-up (us)                      <= 20       extracted  0.66       1.87       1.79       0.00       0.00
gain range, state 0 less state 4 (dB)   >= 12       extracted  13.68      14.11      12.94      13.30      13.96
smallest and largest step (dB)          2 to 4      extracted  3.35/3.50  3.40/3.64  3.04/3.25  3.29/3.39  3.40/3.57
input P1dB at 10 GHz (dBm)              >= -18      extracted  -13.74
DSB noise figure estimate (dB)          <= 7        extracted  5.12
DSB noise figure estimate (dB)          <= 5.5 (s)  extracted  5.12
supply current (mA)                     <= 50       extracted  24.71
core transimpedance, 10 GHz (ohm)       >= 100      extracted  132.22     135.77     134.62     127.00     126.61
model gain error, magnitude (dB)        <= 1        model      0.09       0.15       0.03       0.15       0.14
beat-tone margin (dB)                   >= 10       model      23.03
IIP3, 10 and 10.01 GHz (dBm)            >= -8 (s)   model      -4.90
input P1dB at 10 GHz (dBm)              none        model      -14.21     -15.59     -12.88     -12.99     -15.58
failed checks of the gain register      0           RTL        0
unknown outputs after reset             0           RTL        0
routing and antenna violations          0           routed     0
setup slack, slow / fast (ns)           >= 0        routed     5.95/6.51
hold slack, slow / fast (ns)            >= 0        routed     0.33/0.08
======================================  ==========  =========  =========  =========  =========  =========  =========

Limits marked (s) are stretch rows, which gate nothing. The step limits are
the project's own rows for the design target of 3 dB steps within 1 dB. The
DSB noise estimate of 5.12 dB meets the specification's 5.5 dB stretch row
(see Noise at full gain for its terms). The LO at the quad bases measures
0.56 V peak differential at tt, so the quad spends 0.118 of each period in
transition. A start-up figure of 0 means that every bias current is within
2 % of its final value before the supply reaches 95 %. The core's
transimpedance is the row of signoff/ledrix_mixer_core.toml (see Drawn
core).

The worst S11 is in state 2 at slow_hot, the supply rejection's in state 4
at fast_hot (49.77 dB in state 0 there), the Vce's on the LO buffer's pair
(xqn) at slow_cold, read in steady operation at -18 dBm with the LO running
(for start-up see Methods), and the phase margin's in the common mode of
state 4 at fast_cold. In state 4 the differential loop gain stays under 1 at every
corner (its peak 0.61 to 1.00), so its margin reads 180 degrees. The p1db bench reached 1 dB of compression between
-12 and -8 dBm (1.42 dB at -12 dBm).

Against the circuits of commit b7f3a99 (.ci/run on a clean clone of commit
836511a, the record before this design), the 10 GHz gain rose by 2.82 to
2.95 dB, the noise estimate fell from 6.32 to 5.12 dB, P1dB fell from -11.47
to -13.74 dBm, the worst supply-rejection sample moved from 49.21 to
48.79 dB on a new draw of the samples, and the largest Vce rose from 1.424 V
on a crossed cascode unit to 1.437 V on the LO buffer's pair. S11, the
flatness, the phase margin, the range and the steps moved by 0.15 dB, 0.03
dB, 0.2 degrees, 0.02 dB and 0.01 dB or less.

The model's P1dB at tt is -14.21 dBm against the transistors' -13.74 dBm,
and its IIP3 is -4.90 dBm against -3.86 dBm from a two-tone transient of the
whole circuit at -25 dBm a tone and -3.94 dBm at -30 dBm a tone (see Noise
at full gain and Open items).
The gain register's rows come from its RTL in Icarus (logic bench) and from
the routed block of the stock flow at its own slow and fast corners (flow
bench), and no corner of the front end bears on them.

The figures on the schematic core were last taken before the gain range
(``signoff sim signoff/ledrix.toml cg p1db noise s11 psrr idd vce stability
startup --schematic`` at commit 32bf130), where every gain, S11 and noise
figure lay within 0.15 dB of the extracted core. They were not repeated on
this design.

Noise at full gain
------------------

Every noise source of the mixer core is a noise current at the core's
emitters, so it reaches the input divided by the square of the LNA's output
transconductance. Stage 2 sets that transconductance, and its degeneration is
180 ohm a side at 1.9 mA, which gives 5.0 mS a side against 3.6 mS with the
260 ohm of commit b7f3a99. The mixer's share of the noise factor falls by
1.9, and stage 2's own emitter resistors count for less. Three changes
outside the LNA go with it.

- The bleed takes 1.5 mA of each side's 4 mA (a 75 uA replica), so each quad
  side carries 2.4 mA at tt and stays above 1.5 times stage 2's larger peak
  current on the worst sample at slow_cold (see Quad current).
- The LO buffer's loads are 94 ohm under a 114 ohm drop, which keeps the LO
  level 0.85 V below vdd and raises the LO at the quad bases from 0.46 to
  0.56 V peak differential at tt. The quad spends 0.118 of each period in
  transition instead of 0.144.
- The stage 1 loads take their supply through 20 ohm and 120 pF, and each
  emitter coil returns to vss through 30 ohm bypassed by 10 pF. Both hold the
  supply rejection with the larger gain (see Supply rejection).

The noise factor at tt, full gain, by term (noise bench, extracted core; the
circuits of commit b7f3a99 from a run of the bench on them, the design from
the run named under Results):

=================================================  ===========  ===========
term                                               b7f3a99      this design
=================================================  ===========  ===========
source                                             1.00         1.00
LNA (ledrix_lna)                                   1.24         1.15
of which stage 2's emitter resistors               0.27         0.19
of which stage 2's devices                         0.06         0.06
input coil pair and load coils                     0.06         0.05
quad in transition                                 1.27         0.69
IF loads                                           0.28         0.14
bleed                                              0.23         0.11
core resistors                                     0.08         0.04
emitter coils with their resistors                 0.07         0.04
common-base pair                                   0.06         0.03
total                                              4.29         3.25
DSB estimate (dB)                                  6.32         5.12
=================================================  ===========  ===========

The input devices (0.62) and the feedback resistors (0.18) make most of the
rest of the LNA's share, and stage 2 does not change them. At the other
corners the estimate reads 5.64, 6.16, 4.62 and 4.34 dB at slow_cold,
slow_hot, fast_hot and fast_cold, against 6.91, 7.18, 5.76 and 5.54 dB
before (``signoff sim signoff/ledrix.toml noise`` at every corner on the
circuits of commit ba990bc and of commit b7f3a99).

Operating point
~~~~~~~~~~~~~~~

The operating point was chosen from the noise, p1db and idd benches at tt on
copies of the circuits, each step with its failure in
doc/failures/noise_operating_point.rst. The gain is the p1db bench's at
-30 dBm. Every candidate runs on the extracted core except the last, whose
core would have to be redrawn.

=========================================================  =====  ======  =====  =====
candidate                                                  noise  P1dB    idd    gain
                                                           (dB)   (dBm)   (mA)   (dB)
=========================================================  =====  ======  =====  =====
commit b7f3a99                                             6.32   -11.47  24.71  12.24
stage 2 at 180 ohm                                         5.09   -13.84  24.73  15.09
and the bleed at 1.6 mA                                    5.29   -13.46  24.69  15.12
and 94 ohm LO buffer loads                                 5.09   -13.54  24.70  15.11
and the bleed at 1.5 mA                                    5.13   -13.49  24.69  15.11
and the supply filter and emitter resistors (the design)   5.12   -13.74  24.71  15.10
stage 2 doubled, quad at 3.5 mA, 222 ohm IF loads          4.80   -11.36  31.79  15.15
(schematic core)
=========================================================  =====  ======  =====  =====

Stage 2 at 180 ohm alone breaks the quad-current rule at slow_cold, and the
bleed at 1.6 mA misses the 5.2 dB design target. Stage 2 doubled is quieter
and compresses later, but its 222 ohm IF loads take the core's own row to
92.9 ohm (core bench on the schematic core at tt, against 100 ohm), and it
costs 7.1 mA and a redrawn core.

Full and lowest gain
~~~~~~~~~~~~~~~~~~~~

At tt (extracted core):

===========================================  ===========  ===========
figure                                       state 0      state 4
===========================================  ===========  ===========
conversion gain at 10 GHz (dB)               15.10        1.41
DSB noise figure estimate (dB)               5.12         16.10
input P1dB at 10 GHz (dBm)                   -13.74       -12.89
two-tone IIP3, -25 dBm a tone (dBm)          -3.86        -3.90
===========================================  ===========  ===========

State 0 is the run named under Results. The state 4 noise and P1dB come
from ``make low-gain`` and both IIP3 figures from ``signoff sim
benches/review/review.toml two_tone --corner tt --at gain_state=0,4``, all on
the circuits of commit ba990bc. P1dB in full gain falls from -11.47 to
-13.74 dBm as the gain rises by 2.86 dB, and state 4's falls from -12.11
to -12.89 dBm.

Quad current
~~~~~~~~~~~~

Each quad side must carry at least 1.5 times stage 2's peak signal current
at -18 dBm on the worst of 20 mismatch samples at slow_cold. ``make
quad-current`` runs one whole-circuit transient a sample (benches/review/
quad_current.py) and prints each side's mean current over two IF periods,
stage 2's peak signal current and their ratio, then the p1db bench on the
same 20 samples. On the circuits of commit ba990bc (extracted core):

===========================  ==============  ========================
figure at slow_cold          sample 20       20 samples
===========================  ==============  ========================
quad ratio (rule 1.5)        1.60            1.60 to 1.99
smaller quad side (mA)       1.61            1.60 to 2.03
stage 2 peak (mA)            1.00            0.91 to 1.13
input P1dB (dBm)             -15.83          -15.98 (sample 9) to -15.42
===========================  ==============  ========================

Sample 20 has the smallest ratio, and its P1dB meets the design target of
-17.5 dBm at slow_cold on the worst sample. The nominal run reads
-15.68 dBm.

The quad sides' means lie between 1.60 and 2.03 mA (sigma 0.11 mA), against
1.26 to 1.92 mA (sigma about 0.16 mA) on the circuits of commit b7f3a99,
whose worst ratio was 1.71 with stage 2 at 0.74 mA. The emitter resistors
hold the common-base current against the replica's and the pair's mismatch.
In every sample each side's instantaneous current dips to 0.06 to 0.07 mA
(quad_min_inst_ma). A nominal run of the bench at slow_cold on the circuits
of commit b7f3a99 found a 0.44 mA part of each side's current at twice the LO
frequency besides the 10 GHz signal. The rule counts the mean.

Stage 2 headroom
~~~~~~~~~~~~~~~~

The vce bench prints stage 2's smallest collector-emitter voltage with the
-18 dBm swing, read from 5 ns on in gain states 0 and 4 at 2.625 V. The
stage 1 supply filter lowers stage 2's bases by 0.12 V and its collectors
keep their feed, so the figure rose at every corner (vce bench of the run
named under Results; the circuits of commit b7f3a99 from the same bench at
every corner).

==========  ===========  ===========
corner      b7f3a99 (V)  design (V)
==========  ===========  ===========
tt          0.487        0.617
slow_cold   0.595        0.696
slow_hot    0.399        0.523
fast_hot    0.413        0.578
fast_cold   0.610        0.734
==========  ===========  ===========

Stage 2's feed is unchanged at 1.9 mA a side, so it keeps its 0.63 V drop
with the load coil, its 8 MHz corner and its injection budget, and the IP
area adds only the new capacitors (see Area).

Supply rejection
~~~~~~~~~~~~~~~~

The design target is 45 dB at three times the rms ripple gain of the psrr
row's 20 samples at every corner. The design's columns are ``make
psrr-spread`` on the records of the run named under Results. The row itself
stays at 40 dB on the worst sample.

==========  ===========  ===========  ===========  ===========
corner      b7f3a99      b7f3a99      design       design
            3 x rms      worst        3 x rms      worst
            (dB)         (dB)         (dB)         (dB)
==========  ===========  ===========  ===========  ===========
tt          46.20        52.39        46.60        50.70
slow_cold   46.61        52.61        47.71        52.66
slow_hot    47.03        53.26        47.19        51.27
fast_hot    44.36        49.21        45.09        48.79
fast_cold   45.27        50.97        46.46        51.10
==========  ===========  ===========  ===========  ===========

The b7f3a99 columns come from the psrr bench on those circuits with the
psrr row's samples, whose worst values equal the project's record. fast_hot
keeps the least margin, 0.09 dB. ``make psrr-paths CORNER=fast_hot`` on the
circuits of commit ba990bc (schematic core) prints each path's rejection
over 20 samples in gain states 0 and 4:

=============================================  =================  =================  =================
path (schematic, fast_hot, worst of 20)        b7f3a99, state 0   state 0            state 4
=============================================  =================  =================  =================
all paths together                             50.01              51.99              51.28
LO buffer                                      51.45              51.31              51.31
stage 1 loads and their filter                 57.71              58.80              56.32
IF loads and shunt capacitors                  61.66              58.91              58.91
bias cell                                      57.84              63.43              63.44
bleed                                          60.80              63.07              63.07
stage 2 loads                                  66.48              64.91              64.91
stage 1 cascode bias divider                   84.82              79.09              61.23
=============================================  =================  =================  =================

The LO buffer leads, not the stage 2 feed. Its ripple moves the LO level and
with it the common-base collectors, and the common-base devices' own heating
turns that into current from 1 to 10 MHz (doc/failures/psrr_self_heating.rst).

Gain control
------------

Stage 1 of the LNA carries a controlled-feedback gain range of five states
in 3 dB steps, selected by the thermometer code g[3:0]. State 0 (g = 0000) is
full gain, the state in which every other row is judged. Each bit does two
things at once. It moves cascode units of stage 1 so that their collectors
join the other side's load, which leaves a fraction k of the differential
signal current on the loads while each load keeps its 3.1 mA and every
collector its DC level. It also connects one feedback segment in parallel
with the 480 ohm resistor, which holds the input match as the loop gain falls
with k. The input devices keep their bias in every state.

=====  =======  ====================  =====  ================================
state  g[3:0]   crossed cascode area  k      feedback in parallel (tt)
=====  =======  ====================  =====  ================================
0      0000     0 of 8 units          1.00   480 ohm
1      0001     1 of 9                0.78   480 ohm and 1160 ohm
2      0011     2 of 10               0.60   and 1030 ohm
3      0111     2 of 8                0.50   and 570 ohm
4      1111     2 of 7                0.43   and 440 ohm
=====  =======  ====================  =====  ================================

Each cascode side holds one always-straight unit of Nx 5, two straight units
(Nx 2 and Nx 1) that g2 and g3 turn off, and two crossed units (Nx 1 each)
that g0 and g1 turn on. A unit is off when its base sits at voff (0.55 V at
tt), 0.45 V below its emitter. The base lines are selected at DC by small
sg13_hv inverters between vcas and voff and decoupled to vss.

The feedback network is AC-coupled at both ends (2 pF to the stage 1 output,
2 pF to the base) and held at voff through 20 kohm, so each segment's switch
is an sg13_hv NMOS whose gate is the 2.5 V bit itself. Each switch is a
quarter of its segment, and each gate floats at RF behind its own 20 kohm.
Shunt peaking of 0.8 nH at the supply end of each 142 ohm load and a coupled
series input coil pair (0.3 nH to the differential signal, 0.2 nH to the
common mode) carry the match and the 18 GHz gain against the added
collectors, switches and MIM plates (doc/failures/lna_feedback_switches.rst,
doc/failures/lna_peaking_lead.rst and doc/failures/lna_input_coil_margin.rst).

The bits come from the gain register (see Gain register) on vdd_logic
through one level shifter each (ledrix_level), a static latch of sg13_hv MOS
with no DC current once settled. Where the register does not act during a
run, every whole-circuit bench holds each g pin at 0 or vdd_logic through
2.93 kohm (benches/gain_drive.inc with benches/logic_drive.inc). That is the
output resistance of sg13g2_buf_1 in the kit's typical 1.2 V library, the
slope of its cell_rise table over the two smallest loads ((115.3 - 49.7) ps
over (23.4 - 1) fF). cell_fall gives 2.46 kohm. The edge of 25 ps is that
library's rise_transition of 14.8 ps at 1 fF, taken 20 to 80 %, over the
full ramp.

Gain in every state
~~~~~~~~~~~~~~~~~~~

The LNA's gain in each state, loaded by the core as in operation, and the
whole circuit's conversion gain in states 0 and 4 come from the steps and gain
benches of the run named under Results (extracted). The range row reads the
whole circuit. The LNA's range lies within 0.21 dB of the whole circuit's
(0.07 to 0.21 dB smaller at tt and the slow corners, 0.08 and 0.10 dB larger
at fast_hot and fast_cold), because the whole circuit's input match also
moves with the state.

=================================  =========  =========  =========  =========  =========
LNA gain from full, 10 GHz (dB)    tt         slow_cold  slow_hot   fast_hot   fast_cold
=================================  =========  =========  =========  =========  =========
state 1 (0001)                     -3.40      -3.43      -3.20      -3.37      -3.55
state 2 (0011)                     -6.74      -6.84      -6.44      -6.66      -6.95
state 3 (0111)                     -10.11     -10.28     -9.48      -9.99      -10.49
state 4 (1111)                     -13.61     -13.92     -12.73     -13.38     -14.06
smallest step                      3.35       3.40       3.04       3.29       3.40
largest step                       3.50       3.64       3.25       3.39       3.57
=================================  =========  =========  =========  =========  =========

=================================  =========  =========  =========  =========  =========
conversion gain, 10 GHz (dB)       tt         slow_cold  slow_hot   fast_hot   fast_cold
=================================  =========  =========  =========  =========  =========
state 0                            15.10      14.43      13.53      15.80      16.18
state 4                            1.41       0.32       0.58       2.50       2.22
range                              13.68      14.11      12.94      13.30      13.96
=================================  =========  =========  =========  =========  =========

The range is smallest at slow_hot, where the loop gain is lowest and the
switches' resistance highest, and it stays 0.94 dB above the 12 dB limit.
At the five crossings of benches/review/review.toml the LNA's steps lie
between 3.04 and 3.56 dB and its range between 12.66 dB (slow devices with
bcs passives, hot, 2.375 V) and 13.91 dB (see Crossings).

``make gain-states`` gives the gain at 6, 10 and 18 GHz in every state at tt
and slow_hot. It ran on the circuits of commit ba990bc (extracted core), and
its state 0 and state 4 figures equal the run named under Results. The
flatness improves as the gain falls, because the heavier feedback of the
lower states widens stage 1's bandwidth.

=====  =======================  =======================
state  tt: 6 / 10 / 18 GHz      slow_hot: 6 / 10 / 18
       (dB)                     GHz (dB)
=====  =======================  =======================
0      15.22 / 15.10 / 14.40    13.79 / 13.53 / 12.14
1      11.98 / 11.91 / 11.51    10.70 / 10.52 / 9.46
2      8.80 / 8.73 / 8.44       7.57 / 7.41 / 6.50
3      5.26 / 5.14 / 4.98       4.24 / 4.11 / 3.54
4      1.66 / 1.41 / 1.26       0.76 / 0.58 / 0.21
=====  =======================  =======================

.. image:: plots/gain_states.png

Match, supply current and linearity in each state
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

S11 is held in every state at every corner (s11 bench of the run named under
Results, worst of the two steered states, extracted, with the MIM bottom
plates and coil leads in):

=====  =========  =========  =========  =========  =========
state  tt         slow_cold  slow_hot   fast_hot   fast_cold
=====  =========  =========  =========  =========  =========
0      -22.57     -18.18     -14.98     -14.71     -12.39
1      -18.65     -15.43     -13.18     -14.78     -12.25
2      -17.39     -14.05     -12.04     -15.60     -13.00
3      -17.59     -15.64     -13.64     -14.47     -12.30
4      -18.23     -18.15     -16.08     -14.00     -12.12
=====  =========  =========  =========  =========  =========

Before the plates, with the coils inside the LNA (.ci/run on a clean clone of
commit 2e723d9):

=====  =========  =========  =========  =========  =========
state  tt         slow_cold  slow_hot   fast_hot   fast_cold
=====  =========  =========  =========  =========  =========
0      -26.45     -16.48     -13.33     -21.51     -17.40
1      -21.90     -14.77     -11.99     -21.95     -17.56
2      -18.36     -13.25     -10.92     -24.56     -18.82
3      -20.54     -14.87     -12.36     -20.44     -16.73
4      -23.70     -17.12     -14.36     -18.27     -15.58
=====  =========  =========  =========  =========  =========

With the plates and leads in and the coils unchanged, S11 at slow_hot read
-9.96, -9.29, -8.76, -10.12 and -12.00 dB in states 0 to 4 (scratch s11
run, see MIM bottom plates). The coupled input coil pair and the 0.8 nH of
peaking at the supply end brought every state at every corner under the
design target of -10 dB. The worst moved from slow_hot, where the input
reads 96 - 50j ohm differential at 18 GHz in state 2, to fast_cold, where it
reads 105 + 53j ohm in state 4 (commit 1293ada). With stage 2 at 5.0 mS and
the stage 1 supply filter the worst is again in state 2 at slow_hot, and no
figure moved by more than 0.27 dB.

The same run gives the supply rejection at the worst of 20 samples in states
0 and 4 (52.58 and 50.70 dB at tt, 49.77 and 48.79 dB at fast_hot), the
largest Vce at 2.625 V in states 0 and 4 (1.437 and 1.437 V at slow_cold,
both on the LO buffer's pair) and the phase margin in both (see Results).

The supply current at tt was 24.711, 24.712, 24.715, 24.709 and 24.706 mA
in states 0 to 4 (``make idd-states`` at commit e1b767a, before this
design), a spread of 0.04 %, because every load keeps its DC current and the
switches and level shifters carry none. It was not rerun on this design,
whose state 0 reads 24.71 mA.

Before this design, stage 1 set the 1 dB point in full gain and in the
lowest gain. The LNA alone, loaded by the common-base input (``make
lna-drive GAIN_STATES=0,4`` at commit 4aa771c, tt), compresses 0.73 dB at -12 dBm in stage 1 and 0.84 dB in
all in full gain, and 1.17 and 1.18 dB in state 4. The 1 dB point therefore
does not rise at the lowest gain. Stage 1 compresses a little more there,
because its gain from the pin, (k gm RF - 1) RL / (RF + RL), is then a smaller
difference of the compressing term k gm RF and the linear feed-through, so a
loss of gm costs about 1.25 times as much of it as in full gain.

===========================================  ===============  ===============
figure at tt (extracted)                     state 0          state 4
===========================================  ===============  ===============
input P1dB at 10 GHz (dBm)                   -13.74           -12.89
DSB noise figure estimate (dB)               5.12             16.10
===========================================  ===============  ===============

State 0 is the run named under Results. The state 4 figures come from
``make low-gain`` (the p1db and noise benches at tt in state 4) on the
circuits of commit ba990bc. On the circuits of commit 836511a they read
-12.11 dBm and 18.11 dB, and the state 0 P1dB -11.47 dBm. With stage 2 at
5.0 mS the full-gain P1dB falls by 2.27 dB as the gain rises by 2.86 dB, so
the lowest state now compresses later than full gain. make lna-drive was not
rerun. In state 4 the LNA gives 13.6 dB less gain, so the mixer's noise
dominates the estimate, and the feedback switches are on. The noise row holds
at full gain only.

In state 4 every feedback switch is on, with its gate 1.85 to 2.05 V above
its source and no DC current, so it should make the thermal noise of its
on-resistance. ``make switch-noise`` runs the noise bench's deck in state 4
at every corner. It reads each switch's channel conductance at the operating
point and the transfer from a current probe across its drain and source to
the IF port at 10 GHz, and compares the switch's own output noise with
sqrt(4kT/Ron) times that transfer. Every switch makes positive noise, 1.02 to
1.07 times the resistor's in density. The channel alone gives 1.004 to 1.007
times, and the rest is the device's substrate network and gate resistance.
With ideal resistors in their place the estimate would move by at most
0.0023 dB, so the kit's MOS model gives these switches no false noise. The
figures are from the circuits of commit 1293ada (extracted core).

==========  ===========================  ======================  ===============  ==============
corner      Ron, xsw0 to xsw3 (ohm)      own noise / resistor    switches' share  estimate (dB)
==========  ===========================  ======================  ===============  ==============
tt          276, 247, 137, 105           1.034 to 1.047          0.31             18.11
slow_cold   239, 215, 121, 93            1.054 to 1.073          0.31             19.28
slow_hot    398, 356, 198, 152           1.042 to 1.056          0.40             18.53
fast_hot    299, 267, 148, 114           1.022 to 1.030          0.29             16.99
fast_cold   182, 163, 91, 70             1.027 to 1.040          0.22             17.28
==========  ===========================  ======================  ===============  ==============

The share is the eight switches' part of the noise factor in the worse held
state, and the estimate is the whole DSB estimate in state 4.

Gain register
~~~~~~~~~~~~~

The gain register (logic/ledrix_gain_ctrl.sv) holds the gain state and
applies a new one only at a chirp boundary. It runs on vdd_logic from the
radar's 100 MHz control clock and drives g0 to g3 straight from flip-flops,
so no decoder glitch reaches the switches.

==============  =========  ==================================================================
port            direction  function
==============  =========  ==================================================================
clk             in         control clock, 100 MHz, rising edge
rst_n           in         reset, low active, asserted at once and released on the second
                           rising clock edge after it rises
gain_word[2:0]  in         gain state 0 (full gain) to 4 (lowest); 5 to 7 are invalid
gain_load       in         loads gain_word on the rising edge on which it is high
g[3:0]          out        thermometer code of the state (0000, 0001, 0011, 0111, 1111)
gain_error      out        high from a load of an invalid word until the next valid load
==============  =========  ==================================================================

A valid word reaches g on the edge that loads it, one edge of latency. An
invalid word keeps the state and sets gain_error, which the next valid load
clears. Reset selects full gain (g = 0000) with gain_error low. Its release
passes through a two-stage synchroniser, so rst_n may rise at any time.

The logic bench (logic/logic_bench.py, ``make logic``, the bench named logic
in signoff/ledrix.toml) runs two testbenches in Icarus. The first drives the
SystemVerilog model from the register's g at -30 dBm and 10 GHz, with the
model's typical parameters from model/ledrix_params_tt.svh, and checks full
gain after reset, every valid word (g, and the IF amplitude within 0.5 dB of
that state's fitted gain), no change without gain_load, invalid words, reset
in operation and loads on consecutive edges, 65 checks in all. The second
holds the inputs unknown or at seeded random values before and during reset,
with the clock running, and counts any output that is not 0 or 1 from the
release on. tests/faults/invalid_word_to_g.patch, which lets an invalid word
reach g as full gain, makes the first print 16 failures.

``make flow`` (logic/flow.py) takes the register through the kit's stock
OpenROAD flow (platform ihp-sg13g2) at a 100 MHz clock with 0.1 ns of clock
uncertainty and a 5 % derate, with the slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) libraries loaded in every timing step. Inputs arrive 3 ns
after the clock edge at most and 0.5 ns at least, outputs are captured 3 ns
before the next edge, and each g bit drives 50 fF. The flow builds its
results under build/flow, and the GDS is never committed. The figures come
from the flow's own reports: violations from the detailed router, slack at
each corner from a report of the final session, and the worst of both from
its final metrics.

The figures below come from the run named under Results.

==================================================  ===================================
figure                                              value
==================================================  ===================================
failed checks of the testbench                      0 of 65
outputs unknown after reset                         0
latency from gain_load to g                         1 clock edge
routing (DRC) and antenna violations                0
setup slack, slow / fast corner (ns)                5.952 / 6.507
hold slack, slow / fast corner (ns)                 0.333 / 0.080
standard cells, fillers not counted                 40 (7 flip-flops, 18 gates and
                                                    inverters, 4 clock-tree cells,
                                                    11 repair buffers)
cell area (um2)                                     633.2
die, set for the platform's power straps (um)       160 by 160
==================================================  ===================================

.. image:: plots/ledrix_gain_ctrl_routing.png

Gain change
~~~~~~~~~~~

``make gain-change`` runs the review bench gain_change (2 us, quad held by a
DC LO, RF pins terminated with no tone) at tt and slow_cold with the gain
register itself in the circuit. The RTL is co-simulated in ngspice through
d_cosim in Icarus (benches/gain_register.inc). Its inputs come from sources
at vdd_logic with 25 ps edges through bridges at half of vdd_logic, its
outputs leave 190 ps after the clock edge (the clock-to-Q delay of
sg13g2_dfrbp_1 in the typical library) through bridges with 25 ps edges at
vdd_logic, and each drives its level shifter through 2.93 kohm. Word 4 is
loaded at 0.5 us and word 0 at 1.25 us. The settling time is the last time
after the loading edge that a node lies outside its band about its value at
the end of the window: 1 mV for the IF and the bias lines, 2.9 mV (1 dB of
gm) for the input devices' Vbe. The run is on the circuits of commit
2509744, schematic LNA with the extracted core.

===============================================  ==================  ==================
node, settling from 0 to 4 / from 4 to 0 (ns)    tt                  slow_cold
===============================================  ==================  ==================
IF, each side and differential (1 mV)            0 / 0               0 / 0
LNA stage 1 bias line ib_lna1 (1 mV)             44.0 / 10.2         50.3 / 9.6
other bias-cell outputs (1 mV)                   0 / 0               0 / 0
input devices' Vbe, b1p and b1n (2.9 mV)         35.2 / 6.6          38.0 / 6.4
cascode base line vcas (1 mV)                    333.0 / 155.5       367.0 / 144.0
off level voff (1 mV)                            367.0 / 235.2       418.0 / 197.0
===============================================  ==================  ==================

The bits cross half of vdd_logic at the level shifters' inputs 0.26 ns
(rising) and 0.35 ns (falling) after the clock edge, all four within a
picosecond of each other, and gain_error stays low. The IF moves by at most
0.22 mV a side and 0.0002 mV differentially, because the LNA reaches the
core through coupling capacitors. The slowest node is the off level voff,
which the base lines' charge moves by 0.18 V and the cascode divider
restores, 0.42 us at slow_cold, inside the 1 us gap between chirps. vcas
moves by 0.17 V, which shifts no bias current, because the cascode emitters
follow it. The same bench with the earlier pulse source in place of the
register read the same settling times within 1 ns at tt.

``make gain-change-rf`` runs one 250 ns record at tt with a -30 dBm tone at
10 GHz and the LO at 0 dBm running, and the register loading word 4 on the
edge at 30 ns (the bits switch at 30.26 ns). The gain is read over two IF
periods before the change and over each whole IF period after it. The run is
at reltol 1e-3 (see Simulation tolerance). The record ran on the circuits of
commit 67d3b5c, before the present stage 2 and bleed, and was not repeated on
this design: its gains are that circuit's (11.93 dB before the change,
-1.66 dB in state 4).

==========================================  ===============
window (ns from the start of the record)    gain (dB)
==========================================  ===============
5 to 25, before the change                  11.93
40 to 50                                    0.70
60 to 70                                    -0.80
90 to 100                                   -1.38
120 to 130                                  -1.60
150 to 160                                  -1.71
200 to 210                                  -1.77
230 to 250                                  -1.77
==========================================  ===============

After the change the gain comes within 0.1 dB of that circuit's static
state 4 figure about 90 ns after the change, passes it by up to 0.11 dB from
190 ns into the record on, and is rising again at the end of the record. The slow
tail is likely the off level voff, which sets the feedback switches' source
level and takes about 0.4 us to return after the base lines' kick. That
cause was not checked by a run of its own.

Level shifter
~~~~~~~~~~~~~

``make level`` runs the review bench level_block, one level shifter driven
through 2.93 kohm with 25 ps edges into 12 um of sg13_hv gate, at slow_cold
(vdd_logic 1.08 V) and fast_cold (1.32 V). The figures are schematic. The
slow_cold and fast_cold columns come from the run at commit c929ec5, with
the logic-supply detector in place, and the 2.625 V column from the run at
commit 2240a8c, before it. logic_min is the lowest vdd_logic at which the
output still follows both edges within 40 ns.

==============================================  ===============  ================  ===============
figure                                          slow_cold        slow_cold, vdd    fast_cold
                                                                 2.625 V
==============================================  ===============  ================  ===============
output high / low (V)                           2.375 / 0.000    2.625 / 0.000     2.625 / 0.000
delay, rise / fall (ps)                         489 / 2226       502 / 2059        237 / 1183
static current, worst supply (nA)               0.0006           0.00001           0.0005
logic_min (V)                                   0.855            0.855             0.72
==============================================  ===============  ================  ===============

The fall is slow because the latch's PMOS is weak, so that the pull-downs
win at 1.08 V. The bits change at DC between chirps. Before the detector the
delays were 489 / 2218 ps at slow_cold and 237 / 1180 ps at fast_cold
(commit 2240a8c), so the detector slowed the fall by 0.4 % and left the
edges within 0.1 %. The static currents are below ngspice's resolution of
about 1 pA.

With vdd up and vdd_logic absent, both pull-downs are off. A small skewed
latch on vdd in each shifter then holds the output at full gain: its node d
rises with vdd and pulls q low through xmn_default. Once vdd_logic is up,
xmn_flip pulls d low, and the flipped latch carries no current. ``make
level-powerup`` runs the review bench level_powerup with the input held at
reset through 2.93 kohm from the logic supply, vdd ramped over 10 us and
then over 1 ms, and vdd_logic ramped one ramp after vdd is up, at 20
mismatch samples at every corner (commit c929ec5). The output read full
gain before and after the logic supply came up in every sample.

==========  ==============================  ==============================
corner      worst output, 10 us ramp,       worst output, 1 ms ramp,
            before / after vdd_logic        before / after vdd_logic
==========  ==============================  ==============================
tt          0.26 / 0.27 nV                  0.28 / 0.29 nV
slow_cold   0.005 / 0.11 nV                 0.002 / 0.04 nV
slow_hot    8.7 / 6.4 nV                    6.4 / 6.4 nV
fast_hot    58 / 58 nV                      58 / 58 nV
fast_cold   4.9 / 0.45 nV                   0.40 / 0.45 nV
==========  ==============================  ==============================

The highest output from vdd up to the end of any run was 3.3 uV. The
shifter without the detector read full gain in every sample on the 10 us
ramp, but came up high (2.625 V) in 3 of 20 samples at fast_hot on the 1 ms
ramp, where the latch is set by leakage (doc/failures/level_powerup.rst).
If vdd_logic falls while vdd stays up, the detector does not re-arm, and the
output keeps the state of the main latch.

Model
-----

model/ holds a real-number SystemVerilog model of the chain, one module a
file, which runs in Icarus Verilog (``iverilog -g2012``, then ``vvp``). It
runs in discrete time at 20 samples a period of the LO (198 GS/s for a
9.9 GHz LO), and its input is the pin voltage v of a matched 100 ohm input,
half the source's open-circuit voltage, as for the transistors' gain.

==================  ==================================================================
module              equation
==================  ==================================================================
ledrix_noise        n: white Gaussian samples (``$dist_normal``, seeded) through a
                    second-order band-pass of unit gain at 10 GHz and a Q of 1,
                    sized so that its one-sided density at 10 GHz is F k T0 R
                    (R = 100 ohm, T0 = 290 K): the source and the front end
                    together, referred to the pins
ledrix_lna          i = s_k (g1 u + g3 u^3 + g5 u^5) with u = v + n, the LNA's current
                    into the core's emitter pins, held at its peak beyond the law's
                    turning point, where s_k is gain state k's gain against full
                    gain (s_0 = 1), selected by the thermometer code g[3:0]
ledrix_mixer        i_if = alpha (i + c3 i^3 + c5 i^5) sgn(LO), the core's current
                    transfer and its own compression, with i held at the law's
                    turning point and the LO as a switching sign
ledrix_if_load      v_if = R0 / (1 + j f / f_p) i_if + v_dd 10^(-PSRR/20), the loads
                    and the baseband input as one pole, and supply ripple at the
                    corner's rejection
ledrix_model        the chain, ledrix_model_tb the sources and the record, which holds
                    the IF averaged over each LO period (9.9 GS/s)
==================  ==================================================================

With compression and noise off, the model's conversion gain is
g1 alpha c R0 / sqrt(1 + (f_IF / f_p)^2), where c is the fundamental of the
sampled switching sign, 0.6392 at 20 samples a period (2/pi = 0.6366 in the
limit). tests/test_model.py checks the model against that equation, a cubic
law's compression against its own equation, the supply path against its
rejection, and the IF noise density against the DSB estimate.

The model bench (``model/model.py``, the bench named model in
signoff/ledrix.toml) fits the parameters at each corner from simulations of
the blocks through the corner's models and netlists, with the extracted core.
None of them reads circuits/ledrix.sp, so the comparison with the whole
circuit tests how the blocks compose. The block runs take their bias
currents from an operating point of the bias cell at the same corner, because
those follow the rppd corner as well as temperature (design review case M8).

- g1, g3, g5: the LNA with the pads, its coupling capacitors, the emitter
  coils and the wire loads, driving the core's emitters with the quad held,
  at -30, -20, -16, -13, -10, -7 and -4 dBm of 10 GHz (6 ns transients, the
  tone read from 5 to 6 ns). The current into the core's emitter pins is
  fitted by least squares on the relative error of each drive, through the
  law's describing function g1 A + 3/4 g3 A^3 + 5/8 g5 A^5.
- R0 and f_p: the core with the quad held, fed a small current at its
  emitters, IF voltage over emitter-pin current from 1 MHz to 500 MHz,
  fitted as one pole.
- s_1 to s_4: the same LNA fixture with the gain bits at 2.5 V, one 6 ns
  transient a state at -30 dBm, the emitter-pin current over full gain's
  at the same drive.
- alpha, c3 and c5: the core fed by a Norton source with the LNA's output
  impedance (as in the core bench) at 0.42, 1.5, 2.5, 3.5, 4.5 and 5.5 mA
  peak differential, 15 ns transients read over one IF period from 5 ns.
  The 100 MHz IF against the 10 GHz emitter-pin current is fitted as the
  LNA's law is, which gives the small-signal transimpedance z1 and the
  law's c3 and c5, and alpha is z1 divided by c R0 / sqrt(1 + (f_IF / f_p)^2).
  The LNA reaches about 3.6 mA at -4 dBm at slow_cold, so the sweep covers
  the model's drives.
- The core fixture's LO comes from the LO buffer itself, fed 0 dBm from
  100 ohm through DC blocks and the LO pads with the bias cell's LO current,
  as in the whole circuit. A sine source at the buffer's typical level and
  amplitude left out the buffer's sharp edges and read the gain 0.5 dB low
  at the slow corners (doc/failures/model_lo_stand_in.rst). For the IF
  response a DC current through the buffer's termination holds its pair
  fully steered. The LNA fixture holds the quad from an ideal level behind
  the buffer's load network, because the held buffer there lost its
  operating point at fast_cold.
- F: the noise deck's DSB estimate (the noise bench's method), run at the
  corner on the whole circuit.
- PSRR: the psrr deck on one seeded draw of the kit's mismatch sections
  (seed 1), the worse steered state from 1 to 200 MHz. A nominal run has no
  mismatch and would read the symmetric circuit. The draw is the psrr row's
  sample 1, whose figure it equals at every corner.

Benches share no results, so the model bench also runs the whole circuit's
10 GHz transient at -30 dBm (the cg bench's method) for the comparison, and
the figure cg_error_db is the magnitude of the model's gain less that one.
The model's gain comes from a 100 ns record at -30 dBm with noise off, and
its input P1dB from records at 17 drives from -30 to -4 dBm, interpolated as
the p1db bench does. The same -30 dBm record in each gain state gives the
figures model_cg_state0_db to model_cg_state4_db. The model bench also
writes its parameters and those five gains (GAIN_DB_0 to GAIN_DB_4) into
its run folder as SystemVerilog localparams, and ``make model-params``
copies the typical corner's into model/ledrix_params_tt.svh for the
gain-control logic's testbench.

At tt two more records run. The beat record is 10 us long, with the
direct-path tone at -25 dBm and 10 GHz and the beat tone at -90 dBm and
10.005 GHz, noise on (seed 1). Its IF (100 and 105 MHz) is windowed by a
four-term Blackman-Harris window, which gives 100 kHz bins and a noise
bandwidth of 2.0 bins. The margin is the beat tone's bin over the mean bin
of the noise floor, which is read from 50 to 150 MHz leaving out 1 MHz on
either side of both tones. The two-tone record puts equal tones at 10 and
10.01 GHz, at -40 and then -30 dBm each, with noise off, and reads the
tones (100 and 110 MHz) and the third-order products (90 and 120 MHz) on
the 10 MHz grid of a 100 ns record. The fundamental's and the product's
lines are fitted through both drives with their measured slopes, and the
lower of the two products' intercepts is taken.

The fitted parameters and the comparison come from the model bench of the
run named under Results:

=====================================  =========  =========  =========  =========  =========
parameter or figure                    tt         slow_cold  slow_hot   fast_hot   fast_cold
=====================================  =========  =========  =========  =========  =========
LNA g1 into the core (mS)              42.83      37.00      34.22      48.87      49.45
LNA states 1 to 4 against state 0      0.692      0.687      0.707      0.697      0.680
                                       0.480      0.471      0.494      0.489      0.471
                                       0.318      0.308      0.338      0.326      0.308
                                       0.207      0.197      0.225      0.216      0.200
core current transfer alpha            0.981      0.981      0.975      0.984      0.985
core law c3 (1/A^2)                    -238       -2206      -987       -200       678
core law c5 (1/A^4)                    -6.94e7    -1.20e8    -9.90e7    -4.91e7    -1.39e8
IF transimpedance R0 (ohm)             219.9      230.4      230.2      208.8      208.4
IF pole f_p (MHz)                      448        414        410        489        492
noise figure F, DSB estimate (dB)      5.12       5.64       6.16       4.62       4.34
supply rejection, seed 1 (dB)          62.55      62.58      62.49      62.60      62.62
model gain at 10 GHz (dB)              15.19      14.28      13.55      15.95      16.04
transistors' gain at 10 GHz (dB)       15.10      14.43      13.53      15.80      16.18
difference, magnitude (dB)             0.09       0.15       0.03       0.15       0.14
model input P1dB (dBm)                 -14.21     -15.59     -12.88     -12.99     -15.58
=====================================  =========  =========  =========  =========  =========

Before the LO buffer drove the core fixture, the difference read 0.24,
0.54, 0.58, 0.16 and 0.02 dB (the run of commit 07d22fc), because a sine at
the buffer's typical level left out the buffer's sharp edges
(doc/failures/model_lo_stand_in.rst, case M9).

The model's gain states against the whole circuit, both from the same run
(the model bench's states and the gain bench's two transients):

=====================================  =========  =========  =========  =========  =========
gain at 10 GHz (dB)                    tt         slow_cold  slow_hot   fast_hot   fast_cold
=====================================  =========  =========  =========  =========  =========
model, state 1                         12.00      11.03      10.55      12.82      12.69
model, state 2                         8.82       7.75       7.43       9.74       9.50
model, state 3                         5.23       4.06       4.13       6.23       5.80
model, state 4                         1.50       0.17       0.60       2.65       2.07
transistors, state 4 (gain bench)      1.41       0.32       0.58       2.50       2.22
model less transistors, state 0        0.09       -0.15      0.03       0.15       -0.14
model less transistors, state 4        0.09       -0.16      0.02       0.14       -0.15
=====================================  =========  =========  =========  =========  =========

Area
----

The drawn mixer core measures 30258 um2 (signoff's area figure from
``signoff run signoff/ledrix_mixer_core.toml``). The other blocks are not
drawn, so the whole IP's area is an estimate: ``python3
benches/area_estimate.py`` sums the devices of every netlist at their
footprints (MIM and rppd at w times l, npn13G2 and MOS at the bounding boxes
of the kit's PCells), doubles the sum for spacing, taps and wiring, and adds
the coils (40 um of diameter a nH, at least 50 um, with 20 um of keep-out)
and one pad a port at 100 um pitch. The same rule gives 31029 um2 for the
drawn core, 1.03 times its true area. The factor of 2 was chosen with the
core's device area known, so that agreement is not an independent check.

===========================================  ==============
block                                        estimate (um2)
===========================================  ==============
ledrix_lna                                   201808
ledrix_bias                                  41721
ledrix_lobuf                                 23702
ledrix_mixer_core (drawn: 30258)             31029
ledrix_level, four                           1196
top level (capacitors and every coil)        380497
pads, 13                                     130000
total, an estimate                           809954
===========================================  ==============

Every coil is counted in the top level's row. The LNA's two 64 pF stage 2
filter capacitors and the two 5 nH load coils take about 35 % of the total
(286000 um2). The stage 1 loads' 120 pF supply filter and the emitter
resistors' two 10 pF bypass capacitors added about 187000 um2 to the top
level, and the resized reference mirrors 1258 um2 to the bias cell. The input coils are one coupled pair with one footprint in
place of two, and the level shifters' power-up latches added 452 um2 in all.
The gain range added about
50000 um2 to the LNA (the series input and shunt peaking coils, the feedback
network's coupling capacitors and the decoupled base lines) and five pads.
A MIM array packs more densely than the factor of 2 allows, so the estimate
is likely high there. The gain register's 40 standard cells take 633 um2
(flow bench). It sits in the radar's logic on vdd_logic and is not in the
estimate.

Curves
------

``make plots`` (benches/plots.py) draws these from the records of the run named
under Results (``make plots RUN=... RUN_NAME=...`` on that clone's build
folder). Each
picture's note names its run. They show extracted figures, and the
compression curve also the model at every corner.

Conversion gain from 6 to 18 GHz in 1 GHz steps at tt and slow_hot in full
gain, from ``make cg-sweep`` (``signoff sim benches/review/review.toml
cg_sweep --corner tt,slow_hot``, the cg bench's method) on the circuits of
commit ba990bc (extracted core). Its 10 GHz points equal the cg row's figures
of the run named under Results (15.10 and 13.53 dB), and the gain falls
monotonically from 6 to 18 GHz at both corners. The picture after it shows
the run named under Results.

.. image:: plots/cg_sweep.png

Gain at 6, 10 and 18 GHz at every corner:

.. image:: plots/cg.png

Compression at 10 GHz, the model at each corner and the transistors' five
drives at tt:

.. image:: plots/p1db.png

.. image:: plots/s11.png

.. image:: plots/psrr.png

The noise factor at tt by device group, in the worse held state:

.. image:: plots/noise.png

``make layout-png`` draws the core's picture from its GDS (see Drawn core).

Floorplan and wire loads
------------------------

The blocks are placed along the signal path. The route lengths of this
floorplan set the wire loads of the blocks that stay schematic.

::

             +---------------------------------------------------------------------------------------+
             | decoupling, 4 x 3.75 pF                       stage 2 filter, 2 x 64 pF                |
             |                    0.8 nH peaking coils to vdd                                         |
    rf_p/n --| input coil pair | stage 1 | stage 2 | 5 nH load coils | Cc | 2 nH emitter coils | core |-- if_p/n
             |                                                                  ^                     |
             | bias cell                          LO buffer, 100 pH coils ------+                     |
             +------------------------------------ lo_p/n ---------------------------------------------+

Every estimate is 0.1 fF per um of route, a conservative figure for a narrow
Metal1 to Metal3 line over substrate with its fringe, and is a cap_cmim to
vss. The estimates inside the LNA and the LO buffer are dropped when those
blocks are drawn. The routes between blocks stay in ledrix_wires.

====================================================  ==========  =========
node                                                  route (um)  load (fF)
====================================================  ==========  =========
LNA stage 1 bases, pad feed to both input halves      40          6
LNA stage 1 collectors along the five cascode units   25          4
LNA stage 1 outputs (load, units, feedback, stage 2)  90          9
LNA feedback network, coupling capacitor to switches  40          4
LNA feedback network, five paths to its capacitor     50          5
LNA each feedback switch to its segment resistor      10          2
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
input coil pair, inner terminals to the pad feeds     25          2.5
input coil pair, outer terminals to the LNA bases     20          2
peaking coils, outer terminals to the stage 1 loads   20          2
load coils, outer terminals to the LNA outputs        20          2
load coils, inner terminals to the filter nodes       120         12
====================================================  ==========  =========

Each coil sits with its 20 um keep-out against the LNA's edge. The lead to a
coil's outer terminal crosses the keep-out, and the lead to its inner
terminal also runs the coil's radius under it (25 um for the input pair,
100 um for a 5 nH coil). The peaking coils' inner terminals sit on vdd, which
needs no estimate.

The coils sit at the top level (circuits/ledrix.sp), and the LNA has a port
at each coil terminal, so that the drawn LNA can pass LVS and its
extraction keeps the coils in every bench.

=========================  ==========================================================
LNA port                   connects to
=========================  ==========================================================
b1p, b1n                   stage 1 bases, from the input coil pair
pkp, pkn                   supply end of each stage 1 load, to its peaking coil and vdd
midp, midn                 stage 2 filter node, to the 5 nH load coil
out_p, out_n               stage 2 collectors, from the load coil, to the coupling capacitor
vdd, vss, ib1, ib2         supply, ground and the two bias currents, as before
g0 to g3                   gain bits at 2.5 V levels, as before
=========================  ==========================================================

Before the move the LNA's ports were in_p, in_n, out_p and out_n with the
coils inside. The move alone, with the leads left out, changed no figure at
tt by more than 0.0001 dB (``signoff sim signoff/ledrix.toml cg s11 steps
noise --corner tt`` at commit a12ba13 and on the moved circuits of commit
da09ad8, extracted core): conversion gain 11.931 dB and 6 GHz flatness
0.2711 dB in both, 18 GHz flatness -0.9076 and -0.9075 dB, S11 -26.445,
-21.901, -18.355, -20.543 and -23.70 dB in states 0 to 4 in both, the steps
and the noise estimate (6.5198 dB) equal.

MIM bottom plates
~~~~~~~~~~~~~~~~~

The kit's cap_cmim has no bottom-plate capacitance, and extraction will add
it. Until the LNA and the top level are drawn, every MIM capacitor with RF
on both plates carries an estimated capacitor from its bottom plate's node
to vss: Metal5 over substrate at 7.136 aF/um2 of area and 27.5 aF/um of
edge, over a plate 0.6 um larger than the MIM on each side. Each estimate is
a small cap_cmim sized to that value, marked to be dropped once its block is
drawn. No shield is drawn under a plate.

======================================  =============  ==============  ========  ========
capacitor                               MIM            bottom plate    estimate  plate on
======================================  =============  ==============  ========  ========
xcnp, xcnn, stage 1 output to feedback  2 pF, 37 um    38.2 um square  14.6 fF   fo (1)
xcfp, xcfn, feedback to stage 1 base    2 pF, 37 um    38.2 um square  14.6 fF   b1 (2)
xcc_p, xcc_n, LNA to the cb emitters    2 pF, 36.5 um  37.7 um square  14.3 fF   e (3)
======================================  =============  ==============  ========  ========

(1) On fo, so that n1 reaches the MIM's top plate on TopMetal1. On n1 it
gave the same S11 within 0.01 dB. (2) On b1, 0.08 dB better S11 at slow_hot
than on fb. (3) On the emitter side, where 14 fF is 620 ohm at 18 GHz against
the emitters' 11 ohm.

The orientation comparisons are scratch s11 runs at slow_hot with the plates
and leads in and the coils as before (copies of the circuits after commit
da09ad8): -8.760 dB with the plates on fo and b1, -8.759 dB on n1 and b1,
-8.681 dB on fo and fb, -8.679 dB on n1 and fb.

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
LNA alone at tt), and the LO comes through the buffer's 94 ohm load and
100 pH coil at its level and amplitude (0.28 V a side). The emitter coils
return to vss through their 30 ohm resistors and 10 pF bypass, and the
common-base and bleed references are the bias cell's 350 and 75 uA, PTAT.
The IF drives the baseband input and the IF pads. The figure is the differential IF amplitude over the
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

Methods
-------

Conversion gain is the differential IF voltage at the baseband load divided
by half the RF source's open-circuit voltage, which is the pin voltage of a
matched input. A mismatched input therefore reads lower gain, and the loss is
not hidden. The three transients (6, 10 and 18 GHz at -30 dBm, LO at 0 dBm
100 MHz below) run 25 ns each, side by side, and both the IF tone and the
source tone are read by one DFT bin after resampling the window from 5 to
25 ns, which holds two IF periods. Every mixing product lies on the 50 MHz grid of that window.

The input 1 dB compression point comes from five such transients at 10 GHz
(-30, -20, -16, -12 and -8 dBm) run side by side. The gain at the weakest drive is
the reference, and the point is interpolated linearly in dB between the two
drives that bracket a 1 dB drop.

S11 is the differential input impedance at the pins in each steered state and
each of the five gain states, reduced against 100 ohm with scikit-rf, and the
worst is taken. The supply rejection is the differential IF voltage per volt
on the supply source from 1 to 200 MHz in each steered state, in gain states
0 and 4. The quad is held by a DC LO of the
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
whole circuit in steady operation (vdd held from the start of the
transient), at -18 dBm RF with the LO running and vdd at 2.625 V, in gain
states 0 and 4 run side by side. The LNA's loop is probed by double injection
at the node between the feedback network and its coupling capacitor to the
base, in a copy of the netlist, with the whole front end as its load, in gain
states 0 and 4. A loop whose gain never reaches 1 cannot oscillate, and its
margin is printed as 180 degrees; one whose gain stays below 0.1 fails,
because the probes are then not in the loop.

The gain range is the conversion gain at 10 GHz in state 0 less that in
state 4, from two transients of the cg bench's method run side by side
(benches/gain.py). The steps come from one .ac point at 10 GHz in each state
of the whole circuit with the quad held, as the differential voltage at the
common-base emitters over the differential pin voltage, so the LNA is loaded
by the core exactly as in operation. Start-up ramps the bias cell's supply over 10 us and over 1 ms
with each output loaded by a replica of its consumer's input device, and
reads no collector-emitter voltage. A supply ramp faster than 10 us can break
the 1.5 V collector-emitter limit during start-up: the start-up kick leaves
the bias outputs high for about a microsecond after vdd is up.

Simulation tolerance
~~~~~~~~~~~~~~~~~~~~

The whole-circuit transients of the cg, gain, p1db, idd, vce and model
benches run at reltol 1e-3, except the cg bench's 18 GHz band, which keeps
1e-4. At 1e-4 ngspice's truncation-error control took about 35,000
timepoints for a 25 ns run, about 2.8 times the work at 1e-3. One comparison
ran each of those benches at every corner of its rows at both tolerances on
the same circuits (``signoff sim signoff/ledrix.toml cg gain``, ``vce --at
vdd=2.625`` and ``p1db idd`` at commit 55f532d, extracted core, the decks'
reltol edited in two scratch copies). The largest differences:

================================================  ================  ==========  ==============
figure                                            largest change    where       allowed
================================================  ================  ==========  ==============
gain at 10 GHz, state 0 (dB)                      0.007             slow_hot    0.02
gain at 6 GHz less 10 GHz (dB)                    0.004             slow_hot    0.02
gain at 10 GHz, state 4, and the range (dB)       0.006             slow_hot    0.02
input P1dB at tt (dBm)                            0.001             tt          0.1
largest Vce at 2.625 V, states 0 and 4 (mV)       3.1               slow_cold   5
supply current at tt (%)                          0.02              tt          0.1
gain at 18 GHz less 10 GHz (dB)                   0.091             fast_cold   0.02
================================================  ================  ==========  ==============

Every figure held except the 18 GHz band, which read 0.06 to 0.09 dB low at
1e-3 at every corner. A 1 ps step limit at 1e-3 brought tt within 0.005 dB
but left slow_cold and slow_hot 0.023 and 0.022 dB high, so that band keeps
1e-4 and its 2 ps limit, set after reset in benches/cg_run.inc. A rerun of
the 18 GHz band that way at tt read within 0.001 dB of the 1e-4 deck. The
model bench's block runs, the core bench and the start-up bench keep 1e-4.

Planted faults
--------------

Each planted fault is a patch under tests/faults/ that signoff applies to a
copy of the project. The fault check passes only when the named item fails
in the copy. The two circuit patches were rebased onto the LNA without its
coils and the top level with them (commit 1293ada).

.. list-table::
   :header-rows: 1
   :widths: 25 50 25

   * - Patch
     - Slip
     - Caught by
   * - quad_collector_track.patch
     - The drawing script picks each quad collector's IF track from its base
       net, so one switching pair is wired with its LO phase inverted.
     - LVS of the drawn core (signoff/ledrix_mixer_core.toml)
   * - lna_feedback_length.patch
     - The LNA's stage 1 feedback rppd is 34.2 um long, not 3.42 um, so about
       4.5 kohm against 480 ohm.
     - s11 row, at every corner (-3.91 to -2.75 dB in the run named under
       Results)
   * - coupling_cap_side.patch
     - The top level's coupling capacitors are 3.65 um a side, not 36.5 um,
       about 20 fF. The block fits couple through 2 pF themselves and do not
       see it, while the LNA's load coil now peaks unloaded in the whole
       circuit.
     - model_cg row, at every corner (7.40 to 9.99 dB in the run named
       under Results)
   * - invalid_word_to_g.patch
     - The gain register loads the decoded word into g whether or not it is
       valid, so an invalid word (5 to 7) switches the front end to full
       gain instead of keeping the state.
     - logic_bench row (16 failed checks on a copy with the patch applied,
       ``python3 logic/logic_bench.py`` at commit 3a6a56c)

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
with two corrections. The extracted run under Results reads 49.81 dB at its
worst corner (fast_hot, state 4), against 46.21 dB before the gain range and
the bleed wells. A second draw there before both, ``signoff sim
signoff/ledrix.toml psrr --corner fast_hot --samples 20 --seed 11`` at
commit 7f842f0 (extracted), read 47.30 to 60.55 dB.

The path run below is from before the gain range. Its run on the present
circuits, in gain states 0 and 4, is under Noise at full gain (Supply
rejection). ``make psrr-paths CORNER=fast_hot`` on the circuits of commit 7f842f0 moves the vdd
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

Bleed sink headroom
~~~~~~~~~~~~~~~~~~~

The bleed gate line is the collector of the bias cell's npn13G2 sink, and
its level is set by the bleed devices' own gate drive. ``make bleed-headroom``
runs the review bench bleed_headroom at 20 samples at every corner (the psrr
row's seeds) and prints each sample's line level and the sink's room above
saturation, which it takes from the sink's own output characteristic in the
same sample (saturated where the current falls 1 % below the straight line
through 0.7 to 1.1 V). doc/failures/bleed_sink_headroom.rst gives the cause
and the fix, wells tied to the sources of the bleed devices and their
replica. The figures are extracted, from the run at commit ec2bfe4, whose LNA
is the one before the gain range. The line involves no LNA device. The run
was not repeated with the 1.5 mA bleed. Less current needs less gate drive,
which should raise the line, but no run checked it.

==========  =================  =================
corner      lowest line (V)    least room (V)
==========  =================  =================
tt          0.711              0.562
slow_cold   0.717              0.601
slow_hot    0.372              0.193
fast_hot    0.711              0.533
fast_cold   1.076              0.960
==========  =================  =================

Crossings
~~~~~~~~~

``make crossings`` runs each block's shortest bench, the whole-circuit gain at
10 GHz alone, S11 and the collector-emitter bench (at 2.625 V) at six corners
of benches/review/review.toml that cross the specification's ranges. "process" sets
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

The table above ran before the gain range. With the MIM plates, the coil
leads and the coils at the top level, S11 in every state and the LNA's steps
ran again at the five crossings (``signoff sim benches/review/review.toml
s11 steps`` on the circuits of commit 1293ada, extracted core):

==========================  ==================  =============  ===========
crossing                    worst S11 (dB)      steps (dB)     LNA range
                                                               (dB)
==========================  ==================  =============  ===========
fast_hot_low                -14.29 (state 4)    3.25 to 3.33   13.18
slow_devices_fast_passives  -19.19 (state 2)    3.04 to 3.22   12.66
fast_devices_slow_passives  -15.37 (state 3)    3.38 to 3.56   13.91
slow_mos_fast_hbt           -15.52 (state 3)    3.34 to 3.49   13.70
fast_mos_slow_hbt           -19.29 (state 2)    3.30 to 3.48   13.49
==========================  ==================  =============  ===========

Before the plates (commit cd14d28) the worst S11 at the crossings was
-16.53 dB, the steps lay between 2.94 and 3.54 dB and the LNA's range between
12.40 and 13.81 dB.

No block stopped working and no row was missed. The lowest gain, 10.23 dB,
is at slow devices with bcs passives, 0.35 dB under slow_hot, and the core's
transimpedance there (113.8 ohm) stays above its own row.

With stage 2 at 5.0 mS, the 1.5 mA bleed, the larger LO swing, the stage 1
supply filter and the emitter resistors, ``make crossings`` ran again on the
circuits of commit ba990bc (extracted core). Every block, the gain, S11 in
every state and the 2.625 V collector-emitter bench ran at the six corners.

==========================  ========  ======  =======  ==========  =======  =====  ======  =======  =======
corner                      start-up  LNA gm  LNA S11  LO a side   core zt  gain   S11     Vce max  stage 2
                            (us)      (mS)    (dB)     10 GHz (V)  (ohm)    (dB)   (dB)    (V)      Vce (V)
==========================  ========  ======  =======  ==========  =======  =====  ======  =======  =======
slow_cold                   1.87      37.2    -20.4    0.324       135.8    14.43  -14.05  1.437    0.696
fast_hot_low                0.18      44.9    -17.7    0.280       126.9    15.75  -14.37  1.189    0.578
slow_devices_fast_passives  0.69      32.8    -20.4    0.253       122.2    13.63  -18.95  1.279    0.546
fast_devices_slow_passives  1.45      50.3    -15.5    0.339       140.0    16.20  -15.35  1.406    0.706
slow_mos_fast_hbt           1.77      50.2    -15.9    0.339       139.9    16.22  -15.49  1.406    0.707
fast_mos_slow_hbt           0         33.0    -20.7    0.251       122.6    13.66  -19.09  1.278    0.546
==========================  ========  ======  =======  ==========  =======  =====  ======  =======  =======

S11 is the worst of the five gain states, and the LO amplitude a side is the
LO buffer's alone at 10 GHz (lobuf_block). No block stopped working and no row was
missed. The lowest gain, 13.63 dB, and the lowest transimpedance, 122.2 ohm,
are again at slow devices with bcs passives. The largest collector-emitter
voltage is now on the LO buffer's pair (1.437 V at slow_cold), whose swing
grew with its 94 ohm loads.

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

Open items
----------

signoff/pending lists what is not met or not built, with its reason, and CI
prints it. At this revision it is empty. Every row of the specification, the
gain register's and the 5.5 dB noise stretch row included, is built and met.

One design target of the noise plan is missed by a small amount. The model's
IIP3 (-4.90 dBm at tt) lies 1.04 dB under the transistors' two-tone figure at
-25 dBm a tone (-3.86 dBm), against a target of 1 dB, and 0.96 dB under their
figure at -30 dBm a tone (-3.94 dBm). The model takes its intercept from its
own records at -40 and -30 dBm a tone. Its laws are fitted to single-tone
compression, and they now give more third-order product than the LNA and the
core make. The model was not refitted for this. Both two-tone runs are
``signoff sim benches/review/review.toml two_tone --corner tt`` on the
circuits of commit ba990bc (the second with ``--at tone_dbm=-30``), and the
model's figure is the model bench's at tt.

These margins are thin and kept in view: the supply rejection at three times
the rms ripple gain at fast_hot (0.09 dB over 45 dB), the largest
collector-emitter voltage on the LO buffer's pair at slow_cold (1.437 V
against the 1.45 V design target), and the common-base pair's 0.50 V of
collector-emitter voltage at slow_hot with the emitter resistors' 0.12 V
(0.66 V before). Each change of the netlist redraws the mismatch samples,
because the order of the devices sets each one's draw, so the psrr row's
samples and their three-rms figure move with every change of the circuits.

The input coil pair's coupling is an estimate. The match needs 0.3 nH to the
differential signal, and the common-mode phase margin needs 0.2 nH or less
to the common mode, so the pair must be drawn with a coupling of 0.2 or more
(an interleaved pair of windings gives more). The project's coils are lumped
models, and no coil is drawn or extracted.

The MIM bottom plates, the coil leads and the LNA's wire loads are
estimates until the LNA and the top level are drawn. The drawing's own cases
from the design review (p and n tracks kept apart, sizes taken from the
netlist, the cost of the extracted LNA) are open until then. The new
top-level nets (the stage 1 loads' filtered supply and the emitter coils'
lower ends) are held at RF ground by 120 pF and 10 pF, so they carry no wire
estimate.

The core bench (benches/core.sp, the row of the drawn core) still drives the
quad from a sine at the LO buffer's typical level and amplitude. In the
model's core fixture that stand-in read the conversion 0.5 dB low at the
slow corners (case M9), so the row's figures at slow_cold and slow_hot are
likely low by about as much. The row is met with 25 ohm or more to spare,
and the bench was not changed here. It also leaves out the emitter-side
plates of the coupling capacitors (14.3 fF a side against the emitters'
11 ohm).
