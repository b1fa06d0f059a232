# Ledrix

Ledrix is a 6 to 18 GHz downconversion front end for one receive channel of an
FMCW imaging radar, on IHP SG13G2 at 2.5 V. It turns a 100 ohm differential RF
input into a 100 MHz differential IF. A resistive-feedback LNA drives its
output current into the emitters of a common-base npn13G2 pair (emitter
injection), which feeds a switching quad with rppd loads. An LO buffer and a
self-biased PTAT bias cell complete it. Every block is a hand-written ngspice
subcircuit on the kit's devices.

```
          +------------------ ledrix_lna -------------------+     coils to vss
 rf_p/n --| stage 1: shunt-feedback cascode | stage 2: gm   |--Cc--+--e_p/n--+
 (pads)   | pseudo-differential             | shared tail   |                 |
          +-------------------------------------------------+   ledrix_mixer_core
                                                                cb pair -> quad -> rppd loads -> if_p/n
 lo_p/n --[ ledrix_lobuf: termination, pair, level ]----------> quad bases
 (pads)                                                         bleed into quad emitters
          [ ledrix_bias: PTAT core, start-up, mirrors ] ------> every block
```

| block | view in the benches |
|---|---|
| ledrix_mixer_core | drawn (layout/ledrix_mixer_core.py), extracted netlist |
| ledrix_lna, ledrix_lobuf, ledrix_bias | schematic with estimated wire loads |
| ledrix_coil | lumped model, stays outside the drawn core |
| ledrix_pads, ledrix_wires | estimated pad and route loads |

## Results

Figures from .ci/run on a clean clone of commit 683f402 on 2026-12-21 (25 minutes on 8 cores, exit 0): `signoff run signoff/ledrix.toml` and `signoff run signoff/ledrix_mixer_core.toml` both ended SIGNOFF PASS. The two open items of signoff/pending are the project's own and gate nothing in signoff: a missed stretch row, and the gain range of later work, which has no row in the locked limits.
The mixer core is drawn, and every whole-circuit figure simulates its extracted
netlist with the other blocks as schematics with estimated wire loads, so each
is marked extracted. The model rows come from the real-number SystemVerilog
model, fitted at each corner from block runs, and are marked model.
Everything not met or not built is on signoff/pending.

| row | limit | worst figure | where | status |
|---|---|---|---|---|
| function_tt, conversion gain at 10 GHz | at least 8 dB | 11.97 dB | tt | met, extracted |
| cg_10g, conversion gain at 10 GHz | at least 8 dB | 10.57 dB (10.57 to 12.95) | slow_hot | met, extracted |
| cg_6g_flat, gain at 6 GHz less that at 10 GHz | -3 to 3 dB | 0.21 dB | fast_hot | met, extracted |
| cg_18g_flat, gain at 18 GHz less that at 10 GHz | -3 to 3 dB | -0.47 dB | slow_hot | met, extracted |
| p1db, input 1 dB compression at 10 GHz | at least -18 dBm | -12.33 dBm | tt | met, extracted |
| nf, DSB noise figure at 10 GHz (estimate) | at most 7 dB | 6.44 dB | tt | met, extracted |
| s11, differential, 6 to 18 GHz | at most -8 dB | -9.30 dB | slow_hot | met, extracted |
| psrr, 1 to 200 MHz, 20 samples a corner | at least 40 dB | 46.21 dB | fast_hot, sample 6 | met, extracted |
| idd, supply current | at most 50 mA | 24.69 mA | tt | met, extracted |
| vce_max, any npn13G2 at 2.625 V | at most 1.5 V | 1.397 V | slow_cold | met, extracted |
| lna_stability, phase margin | at least 45 deg | 123.0 deg | fast_cold | met, extracted |
| bias_startup, 10 us and 1 ms ramps | at most 20 us | 1.64 us | slow_cold | met, extracted |
| core_zt_10g, core transimpedance at 10 GHz (own row) | at least 100 ohm | 124.83 ohm | fast_hot | met, extracted |
| model_cg, model gain against the transistors' at 10 GHz | at most 1 dB | 0.59 dB (0.10 to 0.59) | slow_cold | met, model against extracted |
| beat, beat tone 5 MHz from a -25 dBm tone, 10 us record | at least 10 dB | 21.79 dB | tt | met, model |
| iip3_stretch, IIP3 at 10 and 10.01 GHz (stretch) | at least -8 dBm | -2.52 dBm | tt | met, model |
| model input P1dB at 10 GHz (datasheet figure, no row) | none | -13.93 dBm (-13.93 to -9.73) | slow_cold | model |
| nf_stretch, noise figure (stretch) | at most 5.5 dB | 6.44 dB | tt | missed, extracted, listed in signoff/pending |

The drawn core measures 30258 um2 (signoff's area figure) with zero DRC
errors and an LVS match. The whole IP is estimated at 0.53 mm2 from its
devices (benches/area_estimate.py, an estimate, not a drawn figure). The three
planted faults are caught: the layout slip by LVS, the LNA feedback slip by
the s11 row and the top-level coupling slip by the model_cg row.
doc/datasheet.rst has every corner, the model's parameters and P1dB at every
corner, the figures on the schematic core and the design-review runs.

## Tools

The project needs these tools on the machine, where CI finds them too:

| tool | use |
|---|---|
| `signoff` | the project's sign-off; only a last line of `SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means that everything failing is on signoff/pending |
| ngspice 45 | every bench |
| IHP SG13G2 0.3.0 under `$PDK_ROOT` | device models and the KLayout PCells (library SG13_dev) |
| KLayout's Python module (`$PYTHON_EXE`, else python3) | drawing the core and its picture |
| Python 3 with the packages of requirements.txt | measurement scripts and their tests |
| Icarus Verilog (`iverilog -g2012`, `vvp`; .ci/run installs Debian's package, and the machine's own 13.0 comes first on PATH where it is installed) | the real-number SystemVerilog model in model/ |

## Use

`make cg` runs the main job, the whole-circuit conversion-gain bench at the
typical corner. `make layout` draws the mixer core into
build/gds/ledrix_mixer_core.gds, and every target that simulates the whole
circuit makes it first. `make test` installs the Python packages and runs the
measurement scripts' and the model's tests. `make signoff` runs the whole sign-off of the
front end, and `make bench BENCH=s11 CORNER=fast_cold` runs one bench at one
corner while designing. `make model CORNER=slow_hot` runs the model bench
at one corner: the block runs, the fit, the model's records and the
whole-circuit comparison. `make psrr-paths`, `make worst-seed`, `make lna-drive`,
`make crossings`, `make lo-drive` and `make cg-sweep` are the design-review
runs that stay outside CI. `make plots` and `make layout-png` redraw the
datasheet's pictures; `make plots PLOTS="cg_sweep noise" RUN=DIR
RUN_NAME=TEXT` draws some of them from another run's folder. CI runs `.ci/run`, which signs off every configuration in signoff/.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one block a file, and the top level ledrix.sp |
| layout/ | the drawing script of the mixer core |
| benches/ | ngspice decks, the command benches and the measurement scripts |
| signoff/ | the sign-off configurations (the front end, and the drawn core of kind analog), the locked limits copy and the pending list |
| model/ | the real-number SystemVerilog model of the chain, one module a file |
| tests/ | tests of the measurement scripts, the model's fit and records, their cases, and the planted faults |
| doc/ | datasheet, design review table, design failure notes, plots |
