CONFIG := signoff/ledrix.toml
CORNER ?= tt
PYTHON ?= python3

.PHONY: all deps cg test bench model signoff plots lna-drive psrr-paths worst-seed blocks level level-powerup crossings lo-drive cg-sweep bleed-headroom clean layout layout-png gain-states low-gain idd-states gain-change logic flow flow-png gain-change-rf two-tone model-params switch-noise quad-current psrr-spread

all: test cg

deps:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

# main job: whole-circuit conversion gain at typical
cg: layout
	signoff sim $(CONFIG) cg --corner tt

test: deps
	$(PYTHON) -m pytest -q tests

# one bench at one corner while designing, e.g. make bench BENCH=s11 CORNER=fast_cold
bench: layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# block runs, the fit, the model's records and the whole-circuit comparison at one corner
model: layout
	signoff sim $(CONFIG) model --corner $(CORNER)

# the model's tt parameters for the gain-control logic's testbench
model-params: layout
	mkdir -p build
	$(call logged,model_params,$(CONFIG) model --corner tt)
	cp build/model_params/spec/model/tt/ledrix_params.svh model/ledrix_params_tt.svh

signoff: layout
	signoff run $(CONFIG)

# the gain register's testbench around the model and its reset test,
# e.g. make logic PARAMS=tests/cases/ledrix_params_case.svh
PARAMS ?= model/ledrix_params_tt.svh

logic:
	$(PYTHON) logic/logic_bench.py --params $(PARAMS)

# the gain register through the kit's stock OpenROAD flow into build/flow
flow:
	$(PYTHON) logic/flow.py

# the routed gain register, doc/plots/ledrix_gain_ctrl_routing.png from the flow's own picture
flow-png: flow
	$(PYTHON) logic/flow.py picture

clean:
	rm -rf build

# design-review runs, outside CI; their figures go into the datasheet with the run named
REVIEW := benches/review/review.toml

# each supply path's share at 20 mismatch samples in the psrr row's gain states; the paths are found
# by device name, so on the schematic core
psrr-paths:
	signoff sim $(REVIEW) psrr_paths --corner $(CORNER) --samples 20 -j 4 --schematic --at gain_state=0,4

# supply rejection at three times the rms ripple gain of the psrr row's samples, by corner, from a
# sign-off run's folder, e.g. make psrr-spread RUN=/path/to/clone/build/signoff/ledrix
RUN ?= build/signoff/ledrix

psrr-spread:
	$(PYTHON) benches/review/psrr_spread.py $(RUN)/spec/values.csv

# p1db and vce on every seed of the psrr row, so on its worst one too
worst-seed: layout
	signoff sim $(CONFIG) p1db --corner tt --samples 20 -j 2
	signoff sim $(CONFIG) vce --corner fast_hot --at vdd=2.625 --samples 20 -j 8

# the lna alone at seven drive levels, e.g. make lna-drive GAIN_STATES=0,4
GAIN_STATES ?= 0

lna-drive:
	signoff sim $(REVIEW) lna_block --corner $(CORNER) --at gain_state=$(GAIN_STATES) -j 2

# block benches with ideal bench bias
blocks:
	signoff sim $(REVIEW) bias_block --corner $(CORNER)
	signoff sim $(REVIEW) lobuf_block --corner $(CORNER)
	signoff sim $(REVIEW) lna_block --corner $(CORNER)

# the gain-bit level shifter alone, at the two corners of the logic supply
level:
	signoff sim $(REVIEW) level_block --corner slow_cold,fast_cold -j 2

# the level shifter's output before and after vdd_logic comes up, 20 mismatch samples at every corner
level-powerup:
	signoff sim $(REVIEW) level_powerup --corner tt,slow_cold,slow_hot,fast_hot,fast_cold --samples 20 -j 2

comma := ,

# one signoff sim run into build/NAME, its log shown only on failure: $(call logged,NAME,ARGUMENTS)
logged = signoff sim $(2) --out build/$(1) > build/$(1).log 2>&1 || (cat build/$(1).log; exit 1)

# each block's shortest bench, the 10 GHz gain and the vce row's 2.625 V run at the crossings
CROSSINGS := slow_cold,fast_hot_low,slow_devices_fast_passives,fast_devices_slow_passives,slow_mos_fast_hbt,fast_mos_slow_hbt

crossings: layout
	mkdir -p build
	$(call logged,crossings,$(REVIEW) startup lna_block lobuf_block core cg_10g s11 --corner $(CROSSINGS) -j 2)
	$(call logged,crossings_vce,$(REVIEW) vce --corner $(CROSSINGS) --at vdd=2.625 -j 2)
	cat build/crossings.log build/crossings_vce.log

# gain, collector-emitter voltage and noise at the lo drive's ends and at 0 dBm, and the core
# at the ends of the lo buffer's amplitude window
LO_DBM := -3,0,3

lo-drive: layout
	mkdir -p build
	$(call logged,lo_drive_cg,$(CONFIG) cg --corner slow_cold$(comma)fast_hot --at lo_dbm=$(LO_DBM) -j 2)
	$(call logged,lo_drive_vce,$(CONFIG) vce --corner fast_hot$(comma)slow_cold --at vdd=2.625 --at lo_dbm=$(LO_DBM) -j 2)
	$(call logged,lo_drive_noise,$(CONFIG) noise --corner tt --at lo_dbm=$(LO_DBM) -j 2)
	$(call logged,lo_drive_core,$(REVIEW) core --corner slow_cold$(comma)fast_hot --at lo_side=0.2$(comma)0.25$(comma)0.3 -j 2)
	cat build/lo_drive_cg.log build/lo_drive_vce.log build/lo_drive_noise.log build/lo_drive_core.log

# conversion gain from 6 to 18 GHz in 1 GHz steps, the datasheet's gain curve
SWEEP_CORNERS := tt,slow_hot

cg-sweep: layout
	mkdir -p build
	$(call logged,cg_sweep,$(REVIEW) cg_sweep --corner $(SWEEP_CORNERS) -j 2)
	cat build/cg_sweep.log

# the bleed line and the sink's room above saturation, every sample of the psrr row's draw
HEADROOM_CORNERS := tt,slow_cold,slow_hot,fast_hot,fast_cold

bleed-headroom: layout
	mkdir -p build
	$(call logged,bleed_headroom,$(REVIEW) bleed_headroom --corner $(HEADROOM_CORNERS) --samples 20 -j 2)
	cat build/bleed_headroom.log

# every datasheet curve, or some of them, e.g. make plots PLOTS="cg_sweep noise"
plots:
	MPLCONFIGDIR=$$(mktemp -d) $(PYTHON) benches/plots.py $(PLOTS)

# the drawn mixer core, build/gds/ledrix_mixer_core.gds
layout:
	$(or $(PYTHON_EXE),python3) layout/ledrix_mixer_core.py

layout-png: layout
	$(or $(PYTHON_EXE),python3) benches/layout_png.py

# gain at 6, 10 and 18 GHz in every gain state at tt and slow_hot
gain-states: layout
	mkdir -p build
	$(call logged,gain_states,$(CONFIG) cg --corner tt$(comma)slow_hot --at gain_state=0$(comma)1$(comma)2$(comma)3$(comma)4 -j 2)
	cat build/gain_states.log

# p1db and the noise estimate in the lowest gain state at tt
low-gain: layout
	mkdir -p build
	$(call logged,low_gain,$(CONFIG) p1db noise --corner tt --at gain_state=4 -j 2)
	cat build/low_gain.log

# supply current in every gain state at tt
idd-states: layout
	mkdir -p build
	$(call logged,idd_states,$(CONFIG) idd --corner tt --at gain_state=0$(comma)1$(comma)2$(comma)3$(comma)4 -j 5)
	cat build/idd_states.log

# a gain change from state 0 to 4 and back through the gain register with the quad held, at tt and slow_cold
gain-change: layout
	mkdir -p build
	$(call logged,gain_change,$(REVIEW) gain_change --corner tt$(comma)slow_cold -j 2)
	cat build/gain_change.log

# the gain before and after a change from state 0 to 4 with the rf tone and lo running, at tt
gain-change-rf: layout
	mkdir -p build
	$(call logged,gain_change_rf,$(REVIEW) gain_change_rf --corner tt)
	cat build/gain_change_rf.log

# two tones at 10 and 10.01 GHz, -25 dBm each, on the whole circuit at tt, one 100 ns record
two-tone: layout
	mkdir -p build
	$(call logged,two_tone,$(REVIEW) two_tone --corner tt)
	cat build/two_tone.log

# the lna feedback switches' own noise in gain state 4 against their on-resistance, at every corner
SWITCH_CORNERS := tt,slow_cold,slow_hot,fast_hot,fast_cold

switch-noise: layout
	mkdir -p build
	$(call logged,switch_noise,$(REVIEW) switch_noise --corner $(SWITCH_CORNERS) --at gain_state=4 -j 2)
	cat build/switch_noise.log

# the quad's current a side against stage 2's peak signal current at -18 dBm, 20 samples at slow_cold,
# then the sign-off p1db on the same samples, so the worst sample's compression can be read
quad-current: layout
	mkdir -p build
	$(call logged,quad_current,$(REVIEW) quad_current --corner slow_cold --samples 20 -j 2)
	$(call logged,quad_current_p1db,$(CONFIG) p1db --corner slow_cold --samples 20 -j 2)
	cat build/quad_current.log build/quad_current_p1db.log
