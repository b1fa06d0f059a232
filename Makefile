CONFIG := signoff/ledrix.toml
CORNER ?= tt
PYTHON ?= python3

.PHONY: all deps cg test bench signoff plots lna-drive psrr-paths worst-seed crossings clean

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
