# docsdm: make run (the main job at typical), make test (all tests and sign-off).
# signoff is a tool that the project needs (installed on the machine); only a
# last line of SIGNOFF PASS is signed off.
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: run test pytest gains signoff pending coef plot clean

# The main job at typical: the modulator converting a -3 dBFS sine and the
# three DC inputs on transistors, then a PNG of y1, y2 and the bitstream.
run:
	$(SIGNOFF) sim signoff/docsdm.toml mod_sine --corner tt
	$(SIGNOFF) sim signoff/docsdm.toml mod_dc --corner tt
	$(MAKE) plot

plot:
	$(PYTHON) benches/plot_run.py build/signoff/docsdm.sim.mod_sine doc/mod_sine_tt.png

test: pytest gains signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

gains:
	$(PYTHON) design/gains.py
	$(PYTHON) design/gains.py --check

# Every configuration, whole; its last line is the verdict.
signoff:
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; $(SIGNOFF) run $$c; done

pending:
	@echo "== signoff/pending (open items, each with its reason)"; cat signoff/pending

# Coefficient bench (R3): a1, b1, a2, b2 from per-cycle steps, at typical.
coef:
	$(SIGNOFF) sim signoff/docsdm.toml coef --corner tt

clean:
	rm -rf build
