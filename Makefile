# docsdm: make run (the main job at typical), make test (all tests and sign-off)
PYTHON ?= python3
PYTHON_EXE ?= python3
SIGNOFF ?= signoff
MAGIC ?= magic
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CELLS_DRAWN := ota1 int1_sc bias clkgen wake dac ota2 int2_sc cmp
GDS := $(CELLS_DRAWN:%=build/gds/%.gds)
OWN := $(CELLS_DRAWN:%=build/own/%.spice) build/own/dsm_core.spice
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: run test pytest gains layout own abstract gates signoff pending coef plot plots model-plots sinc3 flow flow-png crossed start-state cmp-offset dec-supply datasheet-plots clean

# main job at typical: the modulator converting a -3 dBFS sine and three DC inputs
run: layout own gates
	$(SIGNOFF) sim signoff/docsdm.toml mod_sine --corner tt
	$(SIGNOFF) sim signoff/docsdm.toml mod_dc --corner tt
	$(MAKE) plot

plot:
	$(PYTHON) benches/plot_run.py build/signoff/docsdm.sim.mod_sine doc/mod_sine_tt.png

# pytest beside the sign-off rather than before it (CI time)
test: gains
	$(MAKE) -j2 pytest signoff
	$(MAKE) pending

# the datasheet's pin table is checked against the LEF, so build it first
pytest: abstract
	$(PYTHON) -m pytest -q tests

gains:
	$(PYTHON) design/gains.py
	$(PYTHON) design/gains.py --check

# drawn cells: one Magic script each; magic exits 0 on a script error, so the
# GDS is removed first and must exist afterwards
layout: $(GDS) build/gds/dsm_core.gds

build/gds/%.gds: layout/%.tcl
	@mkdir -p build/gds
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null
	test -s $@

$(GDS) $(OWN): layout/draw.tcl
build/gds/ota1.gds build/gds/ota2.gds: layout/ota.tcl
build/gds/int1_sc.gds build/gds/int2_sc.gds: layout/sc.tcl
build/gds/clkgen.gds build/gds/wake.gds build/gds/cmp.gds: layout/logic.tcl

# the assembly: the leaves' GDS, and RUN's drivers from its schematic
build/gds/dsm_core.gds: $(GDS) cells/dsm_core.spice layout/logic.tcl layout/draw.tcl

# own extraction of the drawn cells, parallel devices merged
own: $(OWN)

build/own/%.spice: build/gds/%.gds layout/extract.tcl
	@mkdir -p build/own
	rm -f $@
	CELL=$* $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl < /dev/null
	test -s $@

# abstract of the assembly: size, pins and obstructions (not committed)
abstract: build/lef/dsm_core.lef

build/lef/dsm_core.lef: build/gds/dsm_core.gds layout/abstract.tcl
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/abstract.tcl < /dev/null
	test -s $@

# every configuration, whole and side by side (each writes only its own
# build/signoff/NAME); each log's last line is its verdict
signoff: layout own gates abstract
	@mkdir -p build
	@for c in $(CONFIGS); do n=$$(basename $$c .toml); echo "== signoff run $$c"; \
	  ( $(SIGNOFF) run $$c > build/signoff-$$n.log 2>&1; echo $$? > build/signoff-$$n.rc ) & done; wait
	@status=0; for c in $(CONFIGS); do n=$$(basename $$c .toml); echo "== signoff run $$c"; \
	  cat build/signoff-$$n.log; test "$$(cat build/signoff-$$n.rc)" = 0 || status=1; done; exit $$status

# the decimator's gate netlist with the kit's cell SPICE, for the pd bench (R12)
KIT_SC_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
gates: build/gates/sinc3.spice

build/gates/sinc3.spice: rtl/sinc3.sv flow/gates.tcl flow/gates_spice.py
	rm -f build/gates/sinc3.json $@
	yosys -q -c flow/gates.tcl
	$(PYTHON) flow/gates_spice.py build/gates/sinc3.json --kit $(KIT_SC_SPICE) --out $@

# the decimator's benches and flow, outside signoff
sinc3:
	tclsh tb/run.tcl sinc3_tb --out build/tb/sinc3_tb
	tclsh tb/run.tcl sinc3_reset --out build/tb/sinc3_reset
	tclsh tb/run.tcl sinc3_start --out build/tb/sinc3_start

flow:
	tclsh flow/run.tcl --out build/flow

build/flow/results/sky130hd/sinc3/base/6_final.gds: rtl/sinc3.sv flow/config.mk flow/constraint.sdc flow/corners.tcl
	tclsh flow/run.tcl --out build/flow

flow-png: build/flow/results/sky130hd/sinc3/base/6_final.gds
	$(PYTHON_EXE) flow/png.py $< doc/sinc3_routed.png

pending:
	@echo "== signoff/pending (open items, each with its reason)"; cat signoff/pending

# coefficient bench (R3) at typical
coef:
	$(SIGNOFF) sim signoff/docsdm.toml coef --corner tt

# pictures of the drawn cells and of int1's settling
plots: layout
	$(PYTHON_EXE) layout/png.py build/gds/ota1.gds ota1 doc/ota1_layout.png
	$(PYTHON_EXE) layout/png.py build/gds/int1_sc.gds int1_sc doc/int1_sc_layout.png
	$(PYTHON_EXE) layout/png.py build/gds/bias.gds bias doc/bias_layout.png
	$(PYTHON_EXE) layout/png.py build/gds/clkgen.gds clkgen doc/clkgen_layout.png
	$(PYTHON_EXE) layout/png.py build/gds/wake.gds wake doc/wake_layout.png
	$(PYTHON_EXE) layout/png.py build/gds/dac.gds dac doc/dac_layout.png
	$(PYTHON_EXE) layout/png.py build/gds/ota2.gds ota2 doc/ota2_layout.png
	$(PYTHON_EXE) layout/png.py build/gds/int2_sc.gds int2_sc doc/int2_sc_layout.png
	$(PYTHON_EXE) layout/png.py build/gds/cmp.gds cmp doc/cmp_layout.png
	$(PYTHON_EXE) layout/png.py build/gds/dsm_core.gds dsm_core doc/dsm_core_layout.png --size 1600
	$(SIGNOFF) sim signoff/int1.toml int1_step --corner tt --out build/signoff/int1.sim.int1_step
	$(PYTHON) benches/plot_settle.py build/signoff/int1.sim.int1_step doc/int1_settle.png

# the model's datasheet curves (model, noise on, seed 1)
MODEL_PARAMS ?= tests/cases/model_params_example.txt
model-plots:
	$(PYTHON) model/plot.py spectrum --params $(MODEL_PARAMS) --out doc/model_spectrum.png
	$(PYTHON) model/plot.py sweep --params $(MODEL_PARAMS) --out doc/model_sndr_level.png

# the datasheet's curves from the last whole sign-off run (build/signoff/docsdm):
# the model at ss_cold with the parameters that its sndr bench measured there,
# and OTA1's gain against swing at the five corners
SS_COLD_PARAMS := build/signoff/docsdm/spec/sndr/ss_cold/params.txt
datasheet-plots:
	test -f $(SS_COLD_PARAMS)
	$(MAKE) model-plots MODEL_PARAMS=$(SS_COLD_PARAMS)
	$(PYTHON) benches/plot_gain.py build/signoff/docsdm doc/ota1_gain_swing.png

# crossed corners, outside CI: every block's shortest bench at the crossings of
# the supply, temperature and passive ranges (doc/notes/crossed-corners.md)
CROSSED_BENCHES := bias_dc startup ota1_ac ota2_ac ota1_noise ota1_dc dac_levels cmp_res clkgen_phase clkgen_por int1_step
crossed: layout
	$(SIGNOFF) sim signoff/outside/outside.toml $(CROSSED_BENCHES) --schematic --samples 0 --corner ss_cold_hv,ff_hot_lv,ff_cold_lv,ss_rc_low,ff_rc_high --out build/signoff/crossed

# disturbed start state against the reset (R7), at the five locked corners
start-state: layout
	$(SIGNOFF) sim signoff/outside/outside.toml mod_dc mod_dc_ic --schematic --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at dcin=0 --out build/signoff/start-state

# comparator offset, 30 mismatch samples at typical
cmp-offset:
	$(SIGNOFF) sim signoff/outside/outside.toml cmp_ofs --corner tt --samples 30 --out build/signoff/cmp-offset

# the decimator's supply droop on its header while converting, at ss_cold
dec-supply: gates
	$(SIGNOFF) sim signoff/outside/outside.toml dec_supply --corner ss_cold --out build/signoff/dec-supply

clean:
	rm -rf build

# the whole dsm against dsm_core with RQ from a source (R31), at the five
# locked corners and three levels, four runs at a time (doc/notes/run-budget.md)
.PHONY: core-compare
core-compare: own gates
	$(SIGNOFF) sim signoff/outside/outside.toml mod_dc mod_dc_whole -j 4 --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at dcin=-0.5,0,0.5 --out build/signoff/core-compare
