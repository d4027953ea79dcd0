# docsdm

docsdm is a second-order switched-capacitor delta-sigma modulator (Boser-Wooley,
1-bit) with a sinc3 decimator by 128, for the digital diagnostics monitor of an
optical transceiver on SKY130. It digitizes laser bias, received optical power and
supply over a 10 kHz band (fs = 2.56 MHz, OSR = 128, words at 20 kS/s), from a
1.62-1.98 V supply at -40 to 85 C, with a full scale of +-0.5 V differential set
by the references VREFP and VREFN. The specification asks for at least 74 dB SNDR
at the slow corner down to 1.62 V.

```
 INP,INN ──►┌──────┐ y1 ┌──────┐ y2 ┌─────┐ v  ┌────┐        BS ──► sinc3 ÷128 ──► DOUT[15:0], DVALID
            │ int1 ├───►│ int2 ├───►│ cmp ├─┬─►│ SR ├─► buf ─┘     (rtl/sinc3.sv, sky130hd)
 VREFP,N ──►│ a1=b1│    │a2,b2 │    │S-ARM│ │  └────┘
            └──▲───┘    └──▲───┘    └──▲──┘ │
               └──── dac ◄─┴───────────────┘  (1-bit reference DAC on Cs1 and Cd2)
 CLK ──► clkgen: PH1, PH2, early PH1E/PH2E, complements, comparator clock (gated by PD)
 CLK, PD ──► wake: power-on reset, PD synchroniser, wake counter → RQ → RUN's drivers → RUN
 PD  ──► bias: IB1, IB2 (constant-gm, start-up), VCM and VOCM from the references (string open in PD)
 dsm_core: every block but wake, with RUN's drivers and the BS buffer; dsm = dsm_core + wake
 dec: sinc3's gates behind a supply header, outputs held low by isolation gates while RUN is low

 drawn [D], routed [R]: int1_sc, ota1, int2_sc, ota2, cmp, dac, clkgen, bias [D], assembled
 in dsm_core [D] with RUN's drivers and the BS buffer; wake [D]; sinc3 [R]; dec's header and
 isolation gates are transistor-level SPICE only
```

The loop has two delaying integrators with 1-bit feedback to both, STF = z^-2 and
NTF = (1 - z^-1)^2 exactly. Its gains come from a low-swing search
(`design/gains.py`): the least first-integrator swing that keeps the second within
0.2-0.4 V, on unit-capacitor ratios. The search picks a1 = b1 = 1/5 (Cs1 = 2,
Ci1 = 10 units of 0.5 pF) and a2 = 5/7, b2 = 2/7 (Cs2 = 5, Cd2 = 2, Ci2 = 7 units of
100 fF), for peak swings of 0.30 V and 0.39 V differential, where the textbook
a = b = 0.5 gives 0.76 V and 0.68 V, beyond the +-0.4 V in which the OTAs are
linear at 1.62 V. `python3 design/gains.py --check` reads the unit counts from
the netlists and fails unless both transfers are exactly the targets.

Every block of the modulator is drawn: each has a Magic script in `layout/` that
places the kit's device generators and wires them directly (`make layout`
writes the GDS files into `build/gds/`, `make own` the project's own extraction
into `build/own/`). `layout/dsm_core.tcl` places the drawn leaves as instances
and wires them into the assembly dsm_core, with supply rings, y1 and y2 as
symmetric pairs under the row and the phase lines above it, shielded where they
pass the summing nodes; `make abstract` writes its LEF (the pin table is in the
datasheet). The capacitor arrays of int1_sc and
int2_sc are common-centroid with dummy rings, and the OTAs' input pairs are
common-centroid quads. `layout/extract.tcl` is Magic's extraction with parallel
fingers merged into one device each and dummies dropped; signoff accepts it
(LVS against the schematic, and the same capacitance as its own extraction),
and ota1_dc runs about three times faster on it than on the finger-by-finger
netlist
(doc/notes/own-extraction.md). `signoff/int1.toml` signs off the drawn cells:
DRC, LVS and extraction of each, and ota1_dc and int1_step with every block they
hold extracted, and dsm_core's LEF. `signoff/docsdm.toml` simulates every deck
that holds dsm_core (or dsm) on the whole extracted assembly, and every deck
that holds a leaf alone on that leaf's extraction; no wire is estimated. OTA1
was resized for noise
before it was drawn: its input pair is 240/2 um, so its 1/f noise in band is
about 5 uV (doc/notes/ota1-noise-resize.md).

| drawn cell | size | wiring (extracted) |
|---|---|---|
| ota1 | 88.9 x 171.6 um | 1263 fF |
| int1_sc | 169.0 x 177.1 um | 1414 fF |
| ota2 | 72.8 x 163.5 um | 954 fF |
| int2_sc | 104.4 x 111.9 um | 761 fF |
| bias | 57.3 x 105.8 um | 467 fF |
| clkgen | 83.3 x 44.7 um | 428 fF |
| wake | 127.7 x 93.8 um | 1243 fF |
| dac | 60.0 x 28.7 um | 263 fF |
| cmp | 26.0 x 38.8 um | 150 fF |
| dsm_core (assembly, leaves included) | 673.8 x 230.5 um | 7858 fF |

The wiring figures come from the pex check of `signoff run signoff/int1.toml`
(2026-12-20; 2026-12-21 for clkgen and wake after the wake logic left the clock
generator, and run G for bias with its string switch, cmp and dsm_core). The pictures are `doc/*_layout.png`, and `doc/int1_settle.png`
shows int1's settling in both phases on the extracted cells.

## Results

The figures below come from run H, `.ci/run` on a clean clone of commit 9ed2495
on 2026-12-21 (8 cores, not pinned, 45 minutes), unless the last column names
another run. In both configurations every drawn block is simulated from its
extracted layout: a deck that holds dsm_core (or dsm) simulates the whole
extracted assembly, and a deck that holds a leaf alone that leaf's
extraction. Only tg (where a bench stands a single switch for a network) and
the decimator's gates come from SPICE netlists, so signoff reports the rows
that hold them as "met on the schematic". sndr comes from the model with the
parameters that its bench measured on those netlists at the corner;
model_agree compares the model with the transistor modulator.

| row | limit | worst (where) | source | configuration | run |
|---|---|---|---|---|---|
| ota1_gain_drawn | >= 60 dB, all five corners | 65.66 dB (ff_hot) | extracted | int1 | H |
| int1_settle_drawn | <= 150 ns, all five corners | 118.9 ns (ss_cold) | extracted | int1 | H |
| sndr (sndr_stretch) | >= 74 dB (80), ss_cold and ss_hot | 81.98 dB (ss_hot); 82.31 dB at ss_cold | model | docsdm | H |
| model_agree | <= 10 % | missed: 10.67 % (ff_hot); 6.69 % ss_cold, 4.73 % ff_cold, 2.35 % tt, 2.31 % ss_hot | model and transistors | docsdm | H |
| model_agree_goal (project stretch) | <= 5 % | missed at ss_cold and ff_hot | model and transistors | docsdm | H |
| ota1_gain | >= 60 dB | 65.66 dB (ff_hot) | extracted | docsdm | H |
| ota1_gain_mc | >= 54 dB, 30 samples at ss_cold and ss_hot | 65.61 dB (ss_hot) | extracted | docsdm | H |
| int1_settle | <= 150 ns | 118.9 ns (ss_cold) | extracted | docsdm | H |
| dc_transfer | <= 2 % FS, dcin -0.5, 0, 0.5 | 0.385 % FS (tt, dcin -0.5) | extracted | docsdm | H |
| main_tt, idd | <= 2 % FS; <= 0.6 mA, tt | 0.213 % FS; 0.187 mA | extracted | docsdm | H |
| ota1_pm, ota1_cm_pm | >= 45 deg | 75.9 deg (ff_cold); 90.5 deg (ss_cold) | extracted | docsdm | H |
| ota2_pm, ota2_cm_pm | >= 45 deg | 77.0 deg (ss_cold); 80.7 deg (ss_hot) | extracted | docsdm | H |
| ota1_thermal_noise, ota1_flicker_noise | <= 9 uV | 8.19 uV (ff_hot); 5.20 uV (ss_hot) | extracted | docsdm | H |
| ota1_offset | <= 5 mV (3 sigma), 30 samples at tt | 1.63 mV | extracted | docsdm | H |
| coef_exact | <= 0.5 %, tt | 0.090 % | extracted | docsdm | H |
| bias_start | <= 10 us | 1.19 us (ss_cold) | extracted | docsdm | H |
| ipd_stretch (stretch) | <= 1 uA at 85 C, tt, ss_hot and ff_hot | 0.731 uA (ff_hot), the decimator's gates and isolation included | extracted, gates on the kit's cell SPICE | docsdm | H |
| iref_pd (project) | <= 0.1 uA at 85 C, tt, ss_hot and ff_hot | 0.0085 uA (ff_hot) | extracted | docsdm | H |
| dout_pd, dout_wake (project) | <= 100 mV at 85 C, tt, ss_hot and ff_hot | 0.60 mV; 1.61 mV (ss_hot) | extracted, gates on the kit's cell SPICE | docsdm | H |
| power_on_reset | 0 | 0 | extracted | docsdm | H |
| wake_cycles, nonoverlap, early_edge | 32; 1-10 ns; >= 0.5 ns | 32; 2.28 ns (ff_cold); 1.80 ns (ff_cold) | extracted | docsdm | H |
| cmp_resolve | <= 20 ns | 4.03 ns (ss_cold) | extracted | docsdm | H |
| cm_at_run | <= 32 cycles | 5.5 cycles (ff_hot); OTA1's steady CM error at most 5.2 mV | extracted | docsdm | H |
| sinc3_bench, sinc3_reset, sinc3_start | 0; 0; 0 | 0 failures; 0 unknown outputs; 0 failures | RTL (Icarus) | docsdm | H |
| sinc3_route, sinc3_setup, sinc3_hold | 0; >= 0 ns; >= 0 ns | 0 violations; 299.35 ns; 0.092 ns (fast Liberty) | routed (OpenROAD flow, sky130hd) | docsdm | H |
| cmp_offset (outside CI) | sigma <= 5 mV, 30 samples at tt | 3.69 mV | extracted | outside | C |
| decimator on its header, converting (outside CI) | - | 3.4 uA mean, VDDD droop 95 mV at ss_cold | gates on the kit's cell SPICE | outside | D |

Planted faults, each caught in run H: ci1_plates_crossed and
y1_swapped_into_int2 (int1: LVS of int1_sc and of the assembly),
cd2_no_phase1_level (coef_exact 7.26 %), cd2_one_unit (sndr 48.15 dB at ss_cold
and 48.03 dB at ss_hot), cmfb_ref_on_vcm (cm_at_run 47.43-47.46 cycles at every
corner) and sinc3_fill_two_words (sinc3_bench: 8 failures). The faults in
drawn cells change the schematic and the Magic script alike, and the sign-off
rebuilds the cell's layout and extraction (and the assembly's) in the planted
copy.

| run | what |
|---|---|
| H | `.ci/run` on a clean clone of commit 9ed2495 (`make test`) with the locked files beside it: signoff/int1.toml SIGNOFF PASS; signoff/docsdm.toml 31 of 32 spec items and 4 of 4 faults, model_agree missed at ff_hot (since in signoff/pending, so the verdict reads SIGNOFF OPEN); 266 CPU-minutes in all |
| I | `.ci/run` on a clean clone of commit da96487, the same design with the miss of run H in signoff/pending: signoff/int1.toml SIGNOFF PASS, signoff/docsdm.toml SIGNOFF OPEN (model_agree 10.67 % at ff_hot again, the same figures), exit 0, 49 minutes |
| C | `make cmp-offset` (signoff/outside/outside.toml) on the drawn comparator, 2026-12-21 (2.33 mV on its schematic before) |
| D | `make dec-supply` (signoff/outside/outside.toml) at ss_cold |

model_agree is chance: while the two loops take the same decisions the held
y1 agrees within 0.4 mV, and once one decision falls a cycle apart their peaks
differ by up to 13 % either way. On the model alone, two equally valid runs
differ by more than 10 % in one pair of five (doc/notes/model-agree-margin.md).
In run G, the same assembly with OTA1's tail replica at 3.8/1, it read 4.44 % at
worst. doc/notes/drawn-modulator.md sets main_tt, idd, dc_transfer and
model_agree on the assembly against the leaves alone with estimated wires. The
noise budget's quantization figure was low
(doc/notes/quantization-noise-budget.md): the 1-bit loop leaves 16.5 uV in
band at -3 dBFS, and sndr still holds with 8 dB to spare.

The conversion decks (mod_dc, agree_tr) run dsm_core, with RQ from a source 10
ns after CLK's rising edge 16, 13.9 cycles after PD falls, where the bias and
both common modes have settled (9.4 cycles at most in run H's wake bench); the
whole dsm, wake included, runs in mod_sine, pd and the wake bench. `make
core-compare` runs mod_dc on the whole dsm for comparison
(doc/notes/run-budget.md). The crossed corners were run again on the drawn
comparator, the bias with its string switch and the whole extracted dsm
(doc/notes/crossed-corners.md); nothing failed. The run budget is not met: run
H's 266 CPU-minutes need at least 133 minutes on two cores against the plan's
100, so no pinned run was made (doc/notes/run-budget.md, with the cost of
every bench; signoff/pending: run-budget).

`make run` remakes `doc/mod_sine_tt.png` from its mod_sine run at tt, `make
plots` the pictures of the drawn cells and `doc/int1_settle.png`, `make
datasheet-plots` the model's curves and OTA1's gain against swing from the last
whole sign-off run, and `make flow-png` the routed decimator.

## Set-up

Two commands do all the set-up on a fresh machine with the project's tools:

    make run     # the main job at typical: -3 dBFS sine and three DC inputs, PNG of y1, y2, bits
    make test    # pytest, the gain check, the layouts, and `signoff run` on each configuration

The project needs `signoff`, the sign-off tool installed on this machine (`signoff
help`), ngspice, Magic, Netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with
its flow under $FLOW_HOME, and the SKY130 kit under $PDK_ROOT.
`make test` ends with `signoff run` on `signoff/docsdm.toml` and
`signoff/int1.toml`, and only a last line of SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed stands in `signoff/pending` with its
reason. CI prints that list. `.ci/run` installs the Python packages and calls
`make test`.

Runs that are too long for CI are make targets, and their results are recorded:
`make crossed` (the crossed corners, doc/notes/crossed-corners.md), `make
start-state` (the disturbed start against the reset, doc/notes/start-state.md),
`make cmp-offset` (the comparator's offset over 30 mismatch samples), `make
dec-supply` (the decimator converting on its supply header) and `make
core-compare` (mod_dc on the whole dsm against dsm_core with RQ from a source,
doc/notes/run-budget.md).

## Layout of the project

- `cells/` one block a file (hand-written SPICE): `bias`, `ota1`, `ota2`, `tg`,
  `int1_sc`, `int2_sc`, `dac`, `cmp`, `clkgen`, `wake` (leaf cells of the
  sign-off), the drawn assembly `dsm_core` (every block but wake, with RUN's
  drivers and the BS buffer; a cell of the sign-off since it is drawn), and the
  levels above the leaves that are not drawn, `int1`, `int2`, `dsm` (dsm_core
  and wake) and `dec` (the decimator's gates behind their supply header, with
  the outputs' isolation gates), which decks include.
- `layout/` the Magic scripts of the drawn cells (one a cell; `draw.tcl` holds
  the small drawing procedures that all of them share, `ota.tcl`, `sc.tcl` and
  `logic.tcl` the drawing that two or more cells share), the assembly
  (`dsm_core.tcl`), its abstract (`abstract.tcl`, `make abstract`) and the pin
  table read from it (`lef_pins.py`), the own extraction (`extract.tcl`) and the
  PNG script.
- `benches/` ngspice decks, `interface.sp` (the conditions every modulator deck
  shares) and the measurement scripts.
- `design/gains.py` the low-swing gain search and the exact-transfer check.
- `model/` the real-number SystemVerilog model (`dsm_model.sv`), its bench and
  runner (`model_tb.sv`, `sim.tcl`), the spectrum and SNDR code, and the command
  bench `run.tcl` that measures the model's parameters on transistors at a
  corner (`params.py`) and runs the model (rows sndr and model_agree).
- `rtl/sinc3.sv` the decimator; `tb/` its self-checking bench and reset test;
  `flow/` its OpenROAD flow (`config.mk`, `constraint.sdc`, `run.tcl`,
  `report.py`) and its gate netlist for the power-down bench (`gates.tcl`,
  `gates_spice.py`).
- `signoff/` the locked limits (copies), the configurations `docsdm.toml` (kind
  models) and `int1.toml` (kind analog, the drawn core), `outside/outside.toml`
  for the runs outside CI, and the open items.
- `tests/` pytest for the measurement code and the gain check; `tests/faults/`
  planted faults.
- `doc/` the datasheet (`datasheet.md`), the review table
  (`design_review.rst`), design notes (`notes/`) and plots.
