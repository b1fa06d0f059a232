CONFIG := signoff/ledrix.toml
CORNER ?= tt
PYTHON ?= python3

.PHONY: all deps cg test bench signoff plots lna-drive psrr-paths worst-seed blocks clean layout layout-png

all: test cg

deps:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

# main job: whole-circuit conversion gain at typical
cg:
	signoff sim $(CONFIG) cg --corner tt

test: deps
	$(PYTHON) -m pytest -q tests

# one bench at one corner while designing, e.g. make bench BENCH=s11 CORNER=fast_cold
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build

# design-review runs, outside CI; their figures go into the datasheet with the run named
REVIEW := benches/review.toml

# each supply path's share at 20 mismatch samples
psrr-paths:
	signoff sim $(REVIEW) psrr_paths --corner $(CORNER) --samples 20 -j 4

# p1db and vce on every seed of the psrr row, so on its worst one too
worst-seed:
	signoff sim $(CONFIG) p1db --corner tt --samples 20 -j 2
	signoff sim $(CONFIG) vce --corner fast_hot --at vdd=2.625 --samples 20 -j 8

# the lna alone at four drive levels
lna-drive:
	signoff sim $(REVIEW) lna_block --corner $(CORNER)

# block benches with ideal bench bias
blocks:
	signoff sim $(REVIEW) bias_block --corner $(CORNER)
	signoff sim $(REVIEW) lobuf_block --corner $(CORNER)
	signoff sim $(REVIEW) lna_block --corner $(CORNER)

plots:
	MPLCONFIGDIR=$$(mktemp -d) $(PYTHON) benches/plots.py

# the drawn mixer core, build/gds/ledrix_mixer_core.gds
layout:
	$(or $(PYTHON_EXE),python3) layout/ledrix_mixer_core.py

layout-png: layout
	$(or $(PYTHON_EXE),python3) benches/layout_png.py
