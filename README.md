# Ledrix

Ledrix is a 6 to 18 GHz downconversion front end for one receive channel of an
FMCW imaging radar, on IHP SG13G2 at 2.5 V. It turns a 100 ohm differential RF
input into a 100 MHz differential IF. A resistive-feedback LNA drives its
output current into the emitters of a common-base npn13G2 pair (emitter
injection), which feeds a switching quad with rppd loads. An LO buffer and a
self-biased PTAT bias cell complete it. Stage 1 of the LNA carries a
controlled-feedback gain range of 0 to 12 dB in five states, selected by a
thermometer code g[3:0] on the 1.2 V logic supply through one level shifter a
bit. The gain register (logic/ledrix_gain_ctrl.sv) loads a new state at a chirp
boundary. Every analog block is a hand-written ngspice subcircuit on the kit's
devices.

```
                 peaking coils to a filtered vdd    5 nH load coils  (coils at the top level)
                           |       |              |       |
                    +------+-------+-- ledrix_lna +-------+---------+     coils, 30 ohm to vss
 rf_p/n --[ input --| stage 1: shunt-feedback   | stage 2: gm       |--Cc--+--e_p/n--+
 (pads)    coil   ]-| cascode, cross-steered    | shared tail       |                 |
           pair     | units, switched feedback  |                   |   ledrix_mixer_core
                    +-----------------------------------------------+   cb pair -> quad -> rppd loads -> if_p/n
 gain_word, gain_load --[ ledrix_gain_ctrl ]-- g[3:0] --[ ledrix_level x4: 1.2 V to 2.5 V ]--> gain bits
 lo_p/n --[ ledrix_lobuf: termination, pair, level ]---------------> quad bases
 (pads)                                                              bleed into quad emitters
          [ ledrix_bias: PTAT core, start-up, mirrors ] -----------> every block
```

| block | view in the benches |
|---|---|
| ledrix_mixer_core | drawn (layout/ledrix_mixer_core.py), extracted netlist |
| ledrix_lna, ledrix_lobuf, ledrix_bias, ledrix_level | schematic with estimated wire loads |
| ledrix_coil, ledrix_coil_pair | lumped models at the top level, outside every drawn block |
| ledrix_pads, ledrix_wires | estimated pad, route and coil-lead loads, and the bottom plates of the top level's MIM capacitors |
| ledrix_gain_ctrl | SystemVerilog, through the kit's stock OpenROAD flow (logic/flow.py); co-simulated in the gain-change review runs |

| pin | function |
|---|---|
| rf_p, rf_n | RF input, 100 ohm differential |
| lo_p, lo_n | LO input, 100 ohm differential, 0 dBm |
| if_p, if_n | IF output into the baseband input |
| g0 to g3 | gain state as a thermometer code at vdd_logic levels, 0000 full gain, 1111 lowest |
| vdd_logic | 1.2 V logic supply of the level shifters' inputs |
| vdd, vss | 2.5 V supply and ground |

## Results

Figures from .ci/run on a clean clone of commit 6f1b914 on 2026-12-22 (20 minutes, 1201 s, on 8 cores, exit 0, 343 tests): `signoff run signoff/ledrix.toml` and `signoff run signoff/ledrix_mixer_core.toml` both ended SIGNOFF PASS. Its circuits and benches are those of commit 02eff46, whose clean-clone run (1412 s) and that of bf1172b (1072 s) gave the same figures and verdicts. The commits after 6f1b914 change only documents.
The mixer core is drawn, and every whole-circuit figure simulates its extracted
netlist with the other blocks as schematics with estimated wire loads, so each
is marked extracted. The model rows come from the real-number SystemVerilog
model, fitted at each corner from block runs, and are marked model. The gain
register's rows come from its RTL in Icarus and from its routed block after
the kit's stock OpenROAD flow. Rows that name gain states hold in each of them.

| row | limit | worst figure | where | status |
|---|---|---|---|---|
| function_tt, conversion gain at 10 GHz | at least 8 dB | 15.10 dB | tt | met, extracted |
| cg_10g, conversion gain at 10 GHz | at least 8 dB | 13.53 dB (13.53 to 16.18) | slow_hot | met, extracted |
| cg_6g_flat, gain at 6 GHz less that at 10 GHz | -3 to 3 dB | 0.26 dB | slow_hot | met, extracted |
| cg_18g_flat, gain at 18 GHz less that at 10 GHz | -3 to 3 dB | -1.38 dB | slow_hot | met, extracted |
| p1db, input 1 dB compression at 10 GHz | at least -18 dBm | -13.74 dBm | tt | met, extracted |
| nf, DSB noise figure at 10 GHz (estimate) | at most 7 dB | 5.12 dB | tt | met, extracted |
| nf_stretch, noise figure (stretch) | at most 5.5 dB | 5.12 dB | tt | met, extracted |
| s11, differential, 6 to 18 GHz, every gain state | at most -8 dB | -12.04 dB | slow_hot, state 2 | met, extracted |
| psrr, 1 to 200 MHz, 20 samples a corner, states 0 and 4 | at least 40 dB | 48.79 dB | fast_hot, sample 8, state 4 | met, extracted |
| idd, supply current | at most 50 mA | 24.71 mA | tt | met, extracted |
| vce_max, any npn13G2 at 2.625 V in steady operation, states 0 and 4 | at most 1.5 V | 1.437 V | slow_cold, LO buffer pair | met, extracted |
| lna_stability, phase margin, states 0 and 4 | at least 45 deg | 55.0 deg | fast_cold, state 4, common mode | met, extracted |
| bias_startup, 10 us and 1 ms ramps | at most 20 us | 1.87 us | slow_cold | met, extracted |
| gain_range, full gain less lowest gain at 10 GHz | at least 12 dB | 12.94 dB (12.94 to 14.11) | slow_hot | met, extracted |
| gain_step_min and gain_step_max, LNA loaded by the core (own rows) | 2 to 4 dB | 3.04 to 3.64 dB | slow_hot, slow_cold | met, extracted |
| core_zt_10g, core transimpedance at 10 GHz (own row) | at least 100 ohm | 126.61 ohm | fast_cold | met, extracted |
| model_cg, model gain against the transistors' at 10 GHz | at most 1 dB | 0.15 dB (0.03 to 0.15) | slow_cold | met, model against extracted |
| beat, beat tone 5 MHz from a -25 dBm tone, 10 us record | at least 10 dB | 23.03 dB | tt | met, model |
| iip3_stretch, IIP3 at 10 and 10.01 GHz (stretch) | at least -8 dBm | -4.90 dBm | tt | met, model |
| model input P1dB at 10 GHz (datasheet figure, no row) | none | -15.59 dBm (-15.59 to -12.88) | slow_cold | model |
| logic_bench, failed checks of the gain register's testbench | 0 | 0 of 65 | once | met, RTL |
| logic_reset, outputs unknown after reset | 0 | 0 | once | met, RTL |
| flow_violations, routing and antenna | 0 | 0 | once | met, routed |
| flow_setup_slack, slow and fast corners, 5 % derate | at least 0 ns | 5.952 ns | slow | met, routed |
| flow_hold_slack, slow and fast corners, 5 % derate | at least 0 ns | 0.080 ns | fast | met, routed |

Nothing is pending, and signoff/pending is empty. Stage 2 of the LNA runs at
5.0 mS a side, the bleed at 1.5 mA, and the LO swings 0.56 V peak
differential at the quad, so the noise estimate falls from 6.32 to 5.12 dB at
tt and reads 6.16 dB or less at every corner. The stage 1 loads take their
supply through a 20 ohm and 120 pF filter, and each emitter coil returns
through 30 ohm bypassed by 10 pF, which holds the supply rejection at 45.09
dB or more at three times the rms ripple gain of the psrr row's samples
(make psrr-spread on the run above). On the worst of 20 samples at slow_cold
each quad side carries 1.60 times stage 2's peak current at -18 dBm, and
P1dB there reads -15.83 dBm (make quad-current). The two-tone IIP3 of the
transistors at tt reads -3.86 dBm, and the model's -4.90 dBm lies 1.04 dB
under it, 0.04 dB outside the 1 dB design target (datasheet, Open items). At
the lowest gain P1dB is -12.89 dBm and the noise estimate 16.1 dB at tt
(make low-gain). The gain steps are 3.04 to 3.64 dB at every corner, and
the model's gain in states 0 and 4 lies within 0.16 dB of the transistors'.
The drawn core measures 30258 um2 (signoff's area figure) with zero DRC
errors and an LVS match. The whole IP is estimated at 0.81 mm2 from its
devices (benches/area_estimate.py, an estimate, not a drawn figure), and the
gain register's 40 cells take 633 um2. The four planted faults are caught:
the layout slip by LVS, the LNA feedback slip by the s11 row (-3.91 to -2.74
dB), the top-level coupling slip by the model_cg row (7.06 to 9.33 dB) and
the gain register's invalid-word slip by the logic_bench row (16).
doc/datasheet.rst has every corner, the noise by term and the candidates
behind the operating point, the gain of every state, the model's parameters
and P1dB at every corner, the gain register and the design-review runs, each
with the run that made it.

## Tools

The project needs these tools on the machine, where CI finds them too:

| tool | use |
|---|---|
| `signoff` | the project's sign-off; only a last line of `SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means that everything failing is on signoff/pending |
| ngspice 45 | every bench |
| IHP SG13G2 0.3.0 under `$PDK_ROOT` | device models, the KLayout PCells (library SG13_dev) and the standard-cell Liberty from which the logic driver's values are taken |
| KLayout's Python module (`$PYTHON_EXE`, else python3) | drawing the core and its picture |
| Python 3 with the packages of requirements.txt | measurement scripts and their tests |
| Icarus Verilog (`iverilog -g2012`, `vvp`; .ci/run installs Debian's package, and the machine's own 13.0 comes first on PATH where it is installed) | the real-number SystemVerilog model in model/, the gain register's testbench and reset test, and d_cosim in the gain-change review runs (ngspice's ivlng) |
| the stock OpenROAD flow at `$FLOW_HOME` (platform ihp-sg13g2) with Yosys and OpenROAD | the gain register from RTL to a routed block |

## Use

`make cg` runs the main job, the whole-circuit conversion-gain bench at the
typical corner, its three transients side by side. `make layout` draws the
mixer core into build/gds/ledrix_mixer_core.gds, and every target that
simulates the whole circuit makes it first. `make test` installs the Python
packages and runs the measurement scripts' and the model's tests.
`make logic` runs the gain register's testbench around the model and its
reset test, and `make flow` takes the register through the stock flow into
build/flow and prints its violations and slack. `make signoff` runs the whole
sign-off of the front end, and
`make bench BENCH=s11 CORNER=fast_cold` runs one bench at one corner while
designing. `make model CORNER=slow_hot` runs the model bench at one corner:
the block runs, the fit, the model's records and the whole-circuit
comparison. `make model-params` runs it at tt and copies the fitted
parameters into model/ledrix_params_tt.svh for the gain-control logic's
testbench. Benches take a gain state with `--at gain_state=N` (0 full gain
to 4 lowest), e.g. `signoff sim signoff/ledrix.toml p1db --corner tt --at
gain_state=4`.

These design-review runs stay outside CI, and the datasheet records each
with the commit it ran on:

| target | run |
|---|---|
| `make gain-states` | gain at 6, 10 and 18 GHz in every gain state at tt and slow_hot |
| `make low-gain` | P1dB and the noise estimate in the lowest gain state at tt |
| `make idd-states` | supply current in every gain state at tt |
| `make gain-change` | a gain change from state 0 to 4 and back through the co-simulated gain register, quad held, at tt and slow_cold |
| `make gain-change-rf` | one 250 ns record at tt with the RF tone and LO running through a change from state 0 to 4 |
| `make level` | the level shifter alone at the two ends of the logic supply |
| `make level-powerup` | the level shifter with vdd ramped ahead of vdd_logic and the input at reset, 20 samples at every corner |
| `make switch-noise` | the LNA feedback switches' own noise in the lowest gain state against their on-resistance, every corner |
| `make bleed-headroom` | the bleed gate line and the sink's room above saturation at 20 samples a corner |
| `make quad-current` | each quad side's current against stage 2's peak signal current at -18 dBm, 20 samples at slow_cold, and P1dB on the same samples |
| `make psrr-spread RUN=DIR` | supply rejection at three times the rms ripple gain of a sign-off run's 20 psrr samples, by corner |
| `make lna-drive GAIN_STATES=0,4` | the LNA alone at seven drive levels |
| `make two-tone` | two tones at 10 and 10.01 GHz, -25 dBm each, on the whole circuit at tt, one 100 ns record |
| `make psrr-paths`, `make worst-seed`, `make crossings`, `make lo-drive`, `make cg-sweep` | supply paths in gain states 0 and 4, the worst mismatch seed, the crossings of the ranges, the LO drive and the dense gain curve |

`make plots`, `make layout-png` and `make flow-png` redraw the datasheet's pictures;
`make plots PLOTS="cg_sweep noise" RUN=DIR RUN_NAME=TEXT` draws some of them
from another run's folder. CI runs `.ci/run`, which signs off every
configuration in signoff/.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one block a file, and the top level ledrix.sp |
| layout/ | the drawing script of the mixer core |
| benches/ | the sign-off decks, the command benches and their measurement scripts |
| benches/review/ | the design-review decks outside CI (block benches, gain change, two-tone, sweeps) and their configuration |
| logic/ | the gain register, its testbench and reset test, the logic bench and the stock-flow script with its configuration |
| signoff/ | the sign-off configurations (the front end, and the drawn core of kind analog), the locked limits copy and the pending list |
| model/ | the real-number SystemVerilog model of the chain, one module a file, the model bench and its fit in Python, and the generated tt parameters of the logic's testbench |
| tests/ | tests of the measurement scripts, the model's fit and records, their cases, and the planted faults |
| doc/ | datasheet, design review table, design failure notes, plots |
