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

## Results

Figures from `signoff run signoff/ledrix.toml`, run by .ci/run on a clean clone of commit 91f390a on 2026-12-20 (12.6 minutes on 8 cores, verdict SIGNOFF OPEN).
Every figure is from the schematic with estimated wire loads. None is extracted,
because the core is not drawn yet, and none comes from the model, which does not
exist yet. The verdict is SIGNOFF OPEN: everything that fails is on signoff/pending.

| row | limit | worst figure | where | status |
|---|---|---|---|---|
| function_tt, conversion gain at 10 GHz | at least 8 dB | 12.04 dB | tt | met, schematic |
| cg_10g, conversion gain at 10 GHz | at least 8 dB | 10.70 dB (10.70 to 13.00) | slow_hot | met on the schematic; the row names the extracted core, which is not drawn |
| cg_6g_flat, gain at 6 GHz less that at 10 GHz | -3 to 3 dB | 0.19 dB | fast_hot | met, schematic |
| cg_18g_flat, gain at 18 GHz less that at 10 GHz | -3 to 3 dB | -0.21 dB | slow_hot | met, schematic |
| p1db, input 1 dB compression at 10 GHz | at least -18 dBm | -12.20 dBm | tt | met, schematic |
| nf, DSB noise figure at 10 GHz (estimate) | at most 7 dB | 6.53 dB | tt | met, schematic |
| s11, differential, 6 to 18 GHz | at most -8 dB | -10.33 dB | slow_hot | met, schematic |
| psrr, 1 to 200 MHz, 20 samples a corner | at least 40 dB | 42.56 dB | slow_hot, sample 3 | met, schematic |
| idd, supply current | at most 50 mA | 24.70 mA | tt | met, schematic |
| vce_max, any npn13G2 at 2.625 V | at most 1.5 V | 1.396 V | slow_cold | met, schematic |
| lna_stability, phase margin | at least 45 deg | 123.0 deg | fast_cold | met, schematic |
| bias_startup, 10 us and 1 ms ramps | at most 20 us | 0 us | every corner | met, schematic |
| model_cg, model against transistors | at most 1 dB | not measured | | pending: no model yet |
| beat, model beat-tone margin | at least 10 dB | not measured | | pending: no model yet |
| iip3_stretch, model IIP3 (stretch) | at least -8 dBm | not measured | | pending: no model yet |
| nf_stretch, noise figure (stretch) | at most 5.5 dB | 6.53 dB | tt | missed, schematic, listed in signoff/pending |


## Tools

The project needs these tools on the machine, where CI finds them too:

| tool | use |
|---|---|
| `signoff` | the project's sign-off; only a last line of `SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means that everything failing is on signoff/pending |
| ngspice 45 | every bench |
| IHP SG13G2 0.3.0 under `$PDK_ROOT` | device models |
| Python 3 with the packages of requirements.txt | measurement scripts and their tests |

## Use

`make cg` runs the main job, the whole-circuit conversion-gain bench at the
typical corner. `make test` installs the Python packages and runs the
measurement scripts' tests. `make signoff` runs the whole sign-off, and
`make bench BENCH=s11 CORNER=fast_cold` runs one bench at one corner while
designing. `make psrr-paths`, `make worst-seed` and `make lna-drive` are the
design-review runs that stay outside CI. CI runs `.ci/run`.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one block a file, and the top level ledrix.sp |
| benches/ | ngspice decks, the command benches and the measurement scripts |
| signoff/ | the sign-off configuration, the locked limits copy and the pending list |
| tests/ | tests of the measurement scripts |
| doc/ | datasheet, design review table, design failure notes, plots |
