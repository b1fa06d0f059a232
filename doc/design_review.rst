Design review table
===================

The plan was reviewed twice before design work, by reading it against the
specification and the kit's model files. Nothing was simulated in either
review. The table keeps every case that held for the plan, what was done about
it and the bench, test or run that now covers it. Cases R1 to R11 are the
first review's, cases S1 and S2 the second's. Cases W1 to W4 and X1 came from
reading the netlists and waveforms of the first transistor cut, cases M1
to M9 from building the model, cases G1 to G4 from the review of the
gain-range plan, cases L1 to L5 from building the gain register and its
co-simulation, cases A1 to A5 from the review of the gain range as built,
cases D1 to D5 from the review of the plan for drawing the LNA, cases B1 to
B3 from the review of the gain logic, plates and coil move as built, and cases
N1 to N5 from the review of the plan for the noise at full gain, and case E1
from a review of the datasheet's operating conditions. Make targets
named here run outside CI, and their figures are recorded in the datasheet
with the run that made them.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The supply-rejection row named no corners, so its 20 mismatch samples
       ran at typical alone.
     - serious
     - The locked row lists all five corners.
     - psrr row, 20 samples at each corner (CI)
   * - R2
     - Stage 2 load ripple reaches the common-base emitters through the
       coupling capacitors, splits about evenly with the coil, and 10 %
       area mismatch makes about 5 % of it differential.
     - serious
     - Stage 2 loads are fed through an rppd and cap_cmim filter, the
       common-base devices are split into four instances a side, and each
       path is budgeted at -60 dB.
     - psrr bench (CI); ``make psrr-paths`` prints each path's share at the
       20 samples
   * - R3
     - With 10 % area sigma per instance the quad current could fall to
       0.8 mA on one side at the worst of 20 samples and clip at -18 dBm.
     - serious
     - The bleed takes half of the common-base current, and the common-base
       devices and their replica are split into four instances each.
     - psrr samples (CI); ``make worst-seed`` runs p1db and vce on all 20
       seeds of the psrr row
   * - R4
     - Noise after stage 1 could not stay within budget with stage 2 at
       12 mS behind a gain of 2.5.
     - serious
     - Gain moved into stage 1, stage 2 at about 6 mS, bleed source
       degenerated, noise budgeted device by device.
     - noise bench, whose post log prints each block's share (CI)
   * - R5
     - Shunt feedback does not reduce stage 1's base-emitter swing, so a
       tailed stage 1 compresses 0.6 to 1.1 dB at -18 dBm by itself.
     - serious
     - Stage 1 is pseudo-differential.
     - p1db bench (CI); ``make lna-drive`` runs the LNA alone at four drive
       levels
   * - R6
     - With the quad held, the if-band noise of the coils and common-base
       devices reaches the if at full weight, which a switching quad
       rejects, so the planned bench would read about 4 dB high.
     - serious
     - Each device is counted once (noise bench description in the
       datasheet). The bleed is counted with the devices ahead of the quad,
       because its current joins the signal current there and is converted
       with it.
     - noise bench (CI); tests/test_noise.py, a case with a known answer
   * - R7
     - Only the core had wire loads, so S11 at 18 GHz read about 3.5 dB too
       good.
     - serious
     - ledrix_pads loads every pin with its pad and feed wire in every
       whole-circuit bench and stays after extraction.
     - s11 bench at every corner (CI)
   * - R8
     - A fixed drop resistor moved the lo level one for one with vdd and left
       the common-base pair above 1.5 V at fast_hot.
     - minor
     - The lo level is set by a PTAT current, near 1.65 V, with 0.2 to 0.3 V
       of lo a side.
     - vce bench at 2.625 V, every corner (CI)
   * - R9
     - The kit's emitter resistance was left out of the emitter impedances,
       costing 0.5 to 0.8 dB at 18 GHz.
     - minor
     - Common-base devices total Nx 8 a side, quad devices Nx 4 each.
     - cg bench, 18 GHz flatness at every corner (CI)
   * - R10
     - No corner was both fast and cold, where fT is highest.
     - minor
     - fast_cold added to the locked corners.
     - stability and cg rows at fast_cold (CI)
   * - R11
     - The current split left out references, replicas and start-up.
     - minor
     - Bias budget 2 mA, design budget 35 mA.
     - idd bench (CI)
   * - S1
     - Supply ripple through stage 1's loads turns into common-mode current
       in an untailed stage 2 and reaches the common-base emitters at about
       -35 dB.
     - serious
     - Already handled in the first cut: stage 2 has a current source on
       each side, so its common-mode transconductance is low up to 200 MHz,
       and the stage 1 supply is filtered.
     - ``make psrr-paths``, path stage1_loads
   * - S2
     - Gain referred to the pin voltage hides the loss of an input mismatch
       of up to 4.4 dB.
     - serious
     - Fixed in the measurement: conversion gain is the differential if
       voltage over half the source's open-circuit voltage, the matched
       input level, in all three gain figures.
     - cg bench (CI); tests/test_spectrum.py
   * - W1
     - Only the pins and the core's ports carried wire loads. The LNA's
       stage 1 bases, collectors and feedback nodes, its stage 2 collectors,
       the route to the coupling capacitors and the LO buffer's outputs had
       none, though they set S11 and the gain at 18 GHz.
     - serious
     - Every RF-band node of the LNA and the LO buffer carries an estimated
       wire load at 0.1 fF per um of the route lengths in the datasheet
       floorplan, and ledrix_wires holds the routes between blocks. The
       worst S11 moved from -10.33 to -9.30 dB and the 18 GHz flatness from
       -0.21 to -0.39 dB (slow_hot, schematic).
     - s11 and cg at every corner (CI)
   * - W2
     - The worst of 20 supply-rejection samples was 42.56 dB at slow_hot,
       about 1.6 % of parts under 40 dB. The bleed gate line sat at 0.31 V
       there, where the bias cell's cascoded NMOS sink was in triode, and the
       bias cell's output currents moved with vdd by up to 10 % per volt
       near 10 MHz.
     - serious
     - The bias cell's output mirrors take their gates through a 0.3 MHz
       filter held to vdd, the bleed sink is an npn13G2 mirror that works
       down to 0.3 V, and the bleed gate capacitor is 5 pF. The worst of 20
       samples is now 49.82 dB (fast_hot), and a second draw reads more.
     - psrr row, 20 samples at each corner (CI); the second draw and
       ``make psrr-paths`` in the datasheet
   * - W3
     - The pending row lobuf_amplitude held the LO buffer to a window of 0.2
       to 0.3 V a side that the specification does not name.
     - minor
     - Conversion gain, the collector-emitter voltage and the core's
       transimpedance move by less than 0.08 dB (0.02 V) between -3 and
       +3 dBm of LO drive and across the window, and the noise estimate by
       0.12 dB. The row was dropped.
     - ``make lo-drive``
   * - X1
     - The corners of the limits file never cross slow devices with fast
       passives, a hot fast process with low supply, or MOS against
       npn13G2 of the other speed, though the bias mirrors and the bleed are
       MOS and the rest bipolar.
     - minor
     - Each block's shortest bench and the 10 GHz gain were run at six
       crossings. No block stopped working and no row was missed. The
       lowest gain, 10.23 dB, is at slow devices with bcs passives.
     - ``make crossings``
   * - M1
     - A block fit that ran through circuits/ledrix.sp would carry any slip
       of the top level into the model, so the comparison with the whole
       circuit could not see it.
     - serious
     - The model bench's block fixtures place the coupling capacitors, the
       emitter coils, the wire loads and the pads themselves, and only the
       whole-circuit transient reads the top level. Nothing is fitted to the
       whole-circuit figure.
     - model_cg row (CI); the planted fault
       tests/faults/coupling_cap_side.patch
   * - M2
     - White input noise multiplied by a sampled switching sign comes out
       white with its full variance, because every odd LO harmonic folds its
       own band into the IF. The beat record would read 0.9 dB more noise
       (a factor of pi squared over 8) than the DSB estimate, which counts
       two sidebands.
     - serious
     - The model's noise is shaped by a second-order band-pass at 10 GHz
       (Q of 1), which leaves the two sidebands at their density and puts
       the third harmonic's band 9 dB down.
     - tests/test_model.py (IF noise density against the DSB estimate)
   * - M3
     - iverilog accepted an invalid parameter value with exit code 0 and
       left the parameter at its default, so the model's gain read 0.43 dB
       high with no error.
     - serious
     - Parameters are written as plain literals, bad values are refused,
       and the compile fails on any error or warning.
       doc/failures/model_parameter_default.rst.
     - tests/test_model.py
   * - M4
     - The beat floor's guard of 1 MHz about each tone is inside the
       window's main lobe on a record shorter than 4 us.
     - minor
     - The guard is at least eight bins. doc/failures/beat_floor_guard.rst.
     - tests/test_model.py
   * - M5
     - A beat record whose noise generator is off reads a margin of
       hundreds of dB and passes.
     - serious
     - A floor more than 150 dB under the strongest tone fails the
       measurement.
     - tests/test_model_records.py
   * - M6
     - The model compresses only where the LNA drives the core's emitters.
       The core's own compression at large IF swing, and its third-order
       products, are left out. The model's P1dB reads 0.53 dB above the
       transistors' at tt, likely for that reason, and its IIP3 is that of
       the LNA into the core.
       The LNA's bias also settles slowly under heavy drive (its
       transconductance at -10 dBm rises 0.13 dB between 2 and 20 ns), and
       the drive sweep reads 5 to 6 ns.
     - minor
     - The model bench fits the core's own law, i + c3 i^3 + c5 i^5 on the
       emitter current, from a drive sweep of its core fixture (0.42 to
       5.5 mA), and the mixer applies it before the quad commutes the
       current. At tt the model's P1dB then read -11.47 dBm against the
       transistors' -11.44 dBm. Its IIP3 of -2.00 dBm still reads 0.86 dB
       above the whole circuit's -2.86 dBm (``make two-tone``, -25 dBm a
       tone), because the laws are fitted to single-tone compression alone.
       The LNA fixture with the same two tones gave -2.12 dBm where the
       LNA's fitted law gives -1.73 dBm, and the core fixture with two
       0.74 mA tones gave +4.1 dBm referred to the pins through the LNA's
       g1, where the core's fitted law gives about +10 dBm. The slow
       settling of the LNA's bias is not addressed.
     - model bench (CI), p1db row (CI), tests/test_model.py, ``make
       two-tone``
   * - M7
     - A nominal run has no mismatch, so its supply rejection reads the
       symmetric circuit and would give the model no realistic supply path.
     - minor
     - The model bench runs the psrr deck on one seeded draw of the kit's
       mismatch sections (seed 1) at each corner, and the model takes that
       rejection.
     - model bench (CI)
   * - M8
     - The model's block runs first took their bias from ideal PTAT
       sources, while the bias cell's currents also follow the rppd corner:
       131.6 uA against 119.3 uA at fast_hot and 109.2 uA against 119.3 uA
       at slow_hot (``signoff sim benches/review/review.toml bias_block``). The model
       then read 0.91 dB under the transistors at fast_hot and 0.87 dB at
       fast_cold, inside the 1 dB limit by less than a tenth of a dB
       (.ci/run on a clean clone of commit 2ae0dd9).
     - serious
     - The model bench first finds the bias cell's operating point at the
       corner, each output into its consumer's input device
       (benches/bias_loads.inc, shared with the start-up bench), and its
       block runs take those currents. The difference at fast_hot fell to
       0.16 dB (``make model CORNER=fast_hot``). The bias cell itself in
       every block transient gave the same figure but made .ci/run take
       30.2 minutes on a clean clone of commit 60def52.
     - model_cg row (CI)
   * - M9
     - The core fixture drove the quad from a sine at the LO buffer's
       typical level and amplitude. The buffer's own output has sharper
       edges, so the model read 0.54 and 0.58 dB under the transistors at
       slow_cold and slow_hot.
     - serious
     - The core fixture feeds the LO buffer itself from 0 dBm, as the
       whole circuit does. The difference at slow_cold fell to 0.03 dB.
       doc/failures/model_lo_stand_in.rst.
     - model_cg row (CI)
   * - G1
     - Cascode units steered into vdd would see vdd - vcas + Vbe, 1.54 to
       1.62 V collector-emitter at 2.625 V, and the load's falling DC current
       would lift the stage 2 base by 0.26 V.
     - serious
     - The units are steered into the other side's load, so each load keeps
       its DC current and every collector its level in every state. The
       common-mode loop then keeps its full forward gain, so stability is
       shown in states 0 and 4, differential and common mode.
     - vce_max row in states 0 and 4 (CI); lna_stability row in states 0
       and 4, both modes (CI)
   * - G2
     - NMOS feedback switches on the input side would put 25 to 72 fF on the
       input when on and lose the match in the lower states, and at
       slow_cold their overdrive would be only 0.35 to 0.5 V.
     - serious
     - The plan's PMOS switches at the stage 1 output were built first and
       missed S11 at slow_hot in states 1 to 4 (down to -5.5 dB on the LNA
       block), because 50 um of PMOS a side loads the loop whichever end it
       sits at. The feedback network is now AC-coupled at both ends and held
       at voff (0.55 V), so the switches are NMOS with their gates at the
       2.5 V bit, a fifth of the PMOS width for the same resistance, each a
       quarter of its segment and with its gate floating at RF behind its
       own 20 kohm. Their capacitance lands on the network, not on the
       input pin. Shunt peaking (0.5 nH) at the stage 1 loads and a series
       input coil (0.2 nH) take up the steering units' collectors and the
       switches.
     - s11 row in every gain state (CI); failure note
       lna_feedback_switches
   * - G3
     - The plan's gain formula left out the signal fed forward through the
       feedback resistor, so its table gave steps of 3.2 to 3.9 dB.
     - minor
     - The cross fractions come from unit areas (1 of 9, 2 of 10, 2 of 8,
       2 of 7) and the segments were set on the transistors for steps of
       about 3.4 dB at tt, so that the range stays above 12 dB at slow_hot.
     - steps bench at every corner, gain_range row (CI)
   * - G4
     - Five whole-circuit transients a corner would take CI near 33
       minutes, and a full RF record through a gain change about 100 CPU
       minutes a corner.
     - serious
     - The whole circuit runs only states 0 and 4, side by side, and the
       middle steps come from an AC run of the LNA loaded by the core. The
       cg bench's three transients now run side by side as well. The gain
       change runs 2 us with the quad held and no RF tone, outside CI.
     - gain and steps benches (CI); ``make gain-change``; CI time in the
       README
   * - W4
     - The bleed gate line sits near 0.31 V at slow_hot, and one of the
       psrr row's 20 samples takes it to 0.17 V, where the bias cell's npn
       sink saturates.
     - minor
     - The line is set by the bleed devices' own gate drive, not by the
       bias cell, so the bleed devices and their replica were moved into
       wells of their own tied to their sources, which takes the body effect
       off their thresholds. The line rose by 0.09 to 0.15 V, and the sink
       keeps at least 0.19 V above saturation (1 % below its straight-line
       characteristic) at the worst of 20 samples at every corner, with the
       noise estimate 0.03 dB lower and the bleed current within 0.2 %.
     - ``make bleed-headroom``; failure note bleed_sink_headroom; psrr row
       (CI)

   * - L1
     - d_cosim passes an unknown output of the Icarus register to ngspice
       as 0, which is full gain, so no analog bench can see a register
       that leaves reset with an unknown g or gain_error.
     - serious
     - Every flip-flop of the register is reset. The reset test in Icarus
       holds the inputs unknown or at seeded random values before and
       during reset, with the clock running, and counts every output that
       is not 0 or 1 from the release on. The co-simulated decks hold
       rst_n low from time 0.
     - logic_reset row (CI)
   * - L2
     - An invalid word (5 to 7) loaded into g would switch the front end to
       a state nobody asked for, and a decoder between the register and
       the switches could glitch through other states on a change.
     - serious
     - An invalid word keeps the state and sets gain_error until the next
       valid load. g comes straight from flip-flops.
     - logic_bench row (CI); planted fault invalid_word_to_g (CI);
       ``make gain-change`` (all four bits switch within a picosecond)
   * - L3
     - rst_n released close to a clock edge could release the register's
       flip-flops in different cycles.
     - minor
     - The release passes through a two-stage synchroniser, so it reaches
       every flip-flop on the second rising edge. Assertion stays
       asynchronous.
     - logic_bench row (reset in operation) and logic_reset row, whose
       test releases rst_n away from the clock edge (CI)
   * - L4
     - After a change to the lowest state with the RF running, the gain
       takes about 90 ns to come within 0.1 dB of its static value, then
       passes it by up to 0.11 dB and is still 0.1 dB away when the 250 ns
       record ends. The likely cause is the off level voff, which the base
       lines' kick moves and which takes 0.42 us to recover at slow_cold,
       but that was not checked by a run of its own. The bias and Vbe
       settling of the held-quad bench (35 to 50 ns) understates this.
     - minor
     - None. The error stays near a tenth of a 3 dB step, and voff settles
       inside the 1 us gap between chirps. The RF record runs 250 ns so
       that the datasheet shows most of the settling.
     - ``make gain-change-rf``; ``make gain-change``
   * - L5
     - The co-simulated register's clock-to-Q delay (190 ps), edges (25 ps)
       and drive (2.93 kohm) are the typical library's at every corner.
     - minor
     - None. The bits change between chirps and the analog blocks settle
       for hundreds of ns, so a slower logic edge at the slow corner moves
       no settling figure. The register's own timing at the slow and fast
       corners is the flow's.
     - flow_setup_slack and flow_hold_slack rows (CI)
   * - A1
     - CI took 51 to 54 minutes against its 30-minute aim, most of it in
       whole-circuit 25 ns transients at reltol 1e-4.
     - serious
     - The whole-circuit transients run at reltol 1e-3, after one
       comparison run of every such bench at every corner at both
       tolerances held every figure within its bound (gain 0.02 dB, P1dB
       0.1 dB, Vce 5 mV, supply current 0.1 %). The 18 GHz band moved by
       up to 0.09 dB, so it keeps 1e-4.
     - CI time in the README; the comparison in the datasheet (Simulation
       tolerance)
   * - A2
     - With vdd up and vdd_logic down, both pull-downs of each level shifter
       are off and its symmetric latch keeps whatever state it starts in, so
       a mismatch draw can pick either gain until the logic supply is up.
     - minor
     - Each shifter has a small skewed latch on vdd whose node rises with
       vdd and holds the output at full gain through one NMOS. An NMOS gated
       by vdd_logic flips it once the logic supply is up, and the flipped
       latch carries no current. The level_block delays moved by under
       0.4 %. On the start-up row's 1 ms ramp the old shifter came up with its
       output high (the bit set) in 3 of 20 samples at fast_hot, and the
       10 us ramp alone did not show it (doc/failures/level_powerup.rst).
     - ``make level-powerup``: 20 samples at every corner on 10 us and 1 ms
       ramps, full gain before and after the logic supply; ``make level``
   * - A3
     - The lowest gain state buys no input linearity, because a matched
       shunt-feedback stage keeps its base swing at half the source voltage
       in every state.
     - minor, no row
     - None within controlled feedback. The datasheet states it. A more
       linear first stage or an input attenuation mode is later work.
     - ``make low-gain`` (P1dB in states 0 and 4); ``make two-tone``
   * - A4
     - The noise estimate in state 4 is taken with every NMOS feedback
       switch fully on, and the tool notes warn of negative thermal noise
       from a fully-on thick switch. The switches' own noise was not checked.
     - minor
     - Checked. Each switch's noise at the IF is positive and 1.02 to 1.07
       times that of a resistor of its on-resistance at every corner. Ideal
       resistors in their place would move the state-4 estimate by at most
       0.0023 dB. No fault of the model was found for sg13_hv_nmos.
     - ``make switch-noise`` (every corner)
   * - A5
     - Thin margins: Vce on an off crossed cascode unit at slow_cold, the
       common-mode phase margin in state 4 at fast_cold, the gain range and
       the 18 GHz flatness at slow_hot.
     - minor
     - Kept in view and rechecked with the plates, leads and coils of case
       D1. The phase margin rose from 50.2 to 55.1 degrees, the range from
       12.88 to 12.94 dB and the 18 GHz flatness from -1.47 to -1.38 dB, and
       the Vce stayed at 1.424 V.
     - vce_max, lna_stability, gain_range and cg_18g_flat rows (CI)
   * - D1
     - The kit's cap_cmim has no bottom-plate capacitance, so the schematic
       left out about 14.6 fF on an RF node for each 2 pF feedback coupling
       capacitor of stage 1 and each coupling capacitor into the
       common-base emitters.
     - serious
     - The schematic carries each plate as an estimated capacitor to vss
       (Metal5 at 7.136 aF/um2 and 27.5 aF/um of edge), with the orientation
       and its reason beside it. The match and the 18 GHz gain were restored
       with the plates and the coil leads in: a coupled input coil pair
       (0.3 nH differential, 0.2 nH common mode) and 0.8 nH of peaking at the
       supply end of each load (doc/failures/lna_peaking_lead.rst,
       doc/failures/lna_input_coil_margin.rst). S11 is -12.07 dB or better
       in every state at every corner.
     - s11 row in every state (CI); S11 and steps at the five crossings
       (datasheet, Crossings)
   * - D2
     - Interleaving both sides' units across the axis runs p and n tracks
       side by side, whose coupling the differential signal sees twice.
     - serious
     - The drawing's: each side on its own half, mirrored, with a vss track
       between p and n tracks that must run together. Open until the LNA is
       drawn.
     - none yet
   * - D3
     - The coils were instances inside ledrix_lna, which a drawn block cannot
       hold.
     - serious
     - The coils sit at the top level and the LNA has a port at each coil
       terminal. The leads from the block's edge to each coil are estimated
       loads in ledrix_wires. The move alone changed no cg or s11 figure at
       tt by more than 0.0001 dB.
     - the move's equality run (datasheet, Coils at the top level); every
       whole-circuit bench
   * - D4
     - A planted netlist fault goes blind once the LNA is simulated from a
       drawing with typed-in sizes.
     - serious
     - The drawing's: its script is to take every device size from the
       block's netlist. Open until the LNA is drawn. The planted LNA fault
       was rebased onto the netlist without the coils.
     - lna_feedback_length fault (CI)
   * - D5
     - The plan said CI stays under 30 minutes while it took 51.
     - minor
     - The whole-circuit transients run at reltol 1e-3 where every figure
       held (case A1), and the README states the CI time of the last
       clean-clone run.
     - CI time in the README
   * - B1
     - A fresh 20-sample supply-rejection draw read 44.64 dB at fast_hot,
       and three times the rms ripple gain 42.4 dB, under the 46 dB design
       target though above the 40 dB row.
     - minor
     - ``make psrr-paths`` at fast_hot put the LO buffer first, not the
       stage 2 feed: the common-base pair heats with its collector-emitter
       voltage, which follows vdd through the LO level. A 30 ohm resistor
       under each emitter coil (bypassed by 10 pF) and a 20 ohm and 120 pF
       supply filter for the stage 1 loads bring three times the rms ripple
       gain of the psrr row's samples to 45.09 dB or more at every corner
       (doc/failures/psrr_self_heating.rst). The worst of 20 is 48.79 dB.
     - psrr row (CI); ``make psrr-spread`` on its records; ``make
       psrr-paths CORNER=fast_hot`` in states 0 and 4
   * - B2
     - The noise estimate read 6.91 and 7.18 dB at slow_cold and slow_hot,
       above the 7 dB that binds only at tt.
     - minor, no row
     - Design target of 6.3 dB at every corner. With stage 2 at 5.0 mS the
       estimate reads 5.12, 5.64, 6.16, 4.62 and 4.34 dB at tt, slow_cold,
       slow_hot, fast_hot and fast_cold.
     - noise bench at every corner (datasheet, Noise at full gain)
   * - B3
     - Stage 2's collector-emitter voltage fell to about 0.40 V at the peaks
       of the -18 dBm swing, and no bench printed it.
     - minor
     - The vce bench prints stage 2's smallest collector-emitter voltage in
       each gain state from 5 ns on. The stage 1 supply filter lowers stage
       2's bases by 0.12 V, so the figure rose at every corner (0.399 to
       0.523 V at slow_hot).
     - vce bench, vce_stage2_min_v (CI, printed, no row)
   * - N1
     - A stronger stage 2 breaks the rule that each quad side carries at
       least 1.5 times stage 2's peak current at -18 dBm on the worst of 20
       samples at slow_cold, because the PTAT bias leaves the quad 22 %
       less current there and the quad current is the difference of two
       currents.
     - serious
     - Stage 2 is raised by 1.4 (5.0 mS at the same 1.9 mA), and the bleed
       takes 1.5 mA, so each quad side carries 2.4 mA at tt. The emitter
       resistors of case B1 also hold the common-base current against the
       replica's and the pair's mismatch.
     - ``make quad-current`` (quad current and stage 2's peak on 20 samples
       at slow_cold, and P1dB on the same samples)
   * - N2
     - Stage 2 at a higher current on the same 300 ohm feed saturates, and
       the vce bench reported only the largest voltage.
     - serious
     - Stage 2 keeps its 1.9 mA, so its feed keeps the 0.63 V drop, the
       8 MHz corner and the injection budget. Its smallest voltage is
       printed (case B3).
     - vce bench (CI); psrr row (CI)
   * - N3
     - The quad-in-transition term was scaled with the quad's current, not
       with its transconductance squared.
     - minor
     - Measured on the noise bench: from 2.0 to 2.4 mA a side at the same LO
       the term rose 1.25 times (0.658 to 0.819 of the noise factor), less
       than the square of the current (1.43). The larger LO swing (0.56 V
       peak differential) shortens the transition and brings it to 0.693.
     - noise bench (CI); candidate runs (doc/failures/noise_operating_point.rst)
   * - N4
     - The targets for P1dB, IIP3 and the lowest state conflicted.
     - minor
     - Targets for the whole chain at tt and full gain: P1dB at least
       -16 dBm (reads -13.74 dBm), two-tone IIP3 at least -7 dBm (reads
       -3.86 dBm), and the lowest state's P1dB reported (-12.89 dBm).
     - p1db row (CI); ``make two-tone``; ``make low-gain``
   * - N5
     - The plan let every whole-circuit transient grow by 30 % with the
       extracted LNA, which would take CI past its 30-minute aim.
     - minor
     - Open until the LNA is drawn: the cost of one whole-circuit transient
       is to be measured with the extracted LNA before its layout key.
     - none yet
   * - E1
     - The datasheet named no fastest supply ramp, RF source common mode or
       supply impedance, and gave an older circuit's RF gain-change record as
       the present one's.
     - minor
     - Named in Operating conditions, Methods and Gain change.
     - datasheet
