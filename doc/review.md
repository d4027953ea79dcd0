# docsdm review table

Each finding of the plan's review (R1-R14) and of its second review (S1-S3), the
test or run that answers it, its result, and the run that made it. "Schematic"
means the transistor-level SPICE of cells/ with estimated wire loads; nothing is
extracted yet. A finding whose part is not built yet says so.

## Plan review (R1-R14)

| finding | test or run | result | run |
|---|---|---|---|
| R1 main_tt flaky with a plain transform | `benches/bitstream.py` (128-tap triangle, least-squares DC + fundamental at fs/256, divided by the triangle's gain 0.808, magnitude only); `tests/test_bitstream.py` on the ideal loop (a1 = 1/5, a2 = 1/2, b2 = 1/5) | worst 0.125 % FS over 64 start phases (bar 0.3 %); a half-amplitude input reads -50.0 %; short and non-binary records fail; main_tt on transistors 0.105 % FS | pytest (model-free, Python ideal loop); `signoff sim ... mod_sine --corner tt` (schematic) |
| R2 int1 settling seen in one phase only | `benches/int1_step.sp` + `benches/settle.py` print settle_ph2_ns and settle_ph1_ns, settle_ns the later; `tests/test_settle.py` picks the worse in both orders | both phases printed at every corner, e.g. ss_hot 71.4 / 20.6 ns, ff_cold 53.3 / 18.3 ns (phase 2 / phase 1). A copy with int2's Cs2 removed moved the phase-1 figure from 11.3 to 0 ns at tt | `signoff sim ... int1_step` (schematic); the Cs2-removed copy was run once by hand, not in CI |
| R3 exactness checked on counts, not charge | plate levels per phase in the headers of `cells/int1_sc.spice`, `int2_sc.spice`, `dac.spice`; coefficient bench `benches/coef.sp` + `benches/coef.py` (least squares on per-cycle steps); row coef_exact (0.5 %); fault `cd2_no_phase1_level` | a1 = 0.19981, b1 = 0.19985, a2 = 0.7139, b2 = 0.28541: b1/a1 = 1.0002, b2/(2 a1 a2) = 1.0004 (0.04 %); with Cd2's phase-1 switches removed 66.4 %, caught | `signoff sim ... coef --corner tt` (schematic); the fault in `signoff run` |
| R4 ota1_dc neither extracted nor resolved | `benches/ota1_dc.sp`: 9 levels over +-0.4 V plus +-0.39/0.40/0.41, gain between adjacent levels, reltol 1e-6; `tests/test_ota1_dc_extraction.py` on an ideal amplifier | a known gain of 1000 reads 60.0 dB, 500 reads 53.98 dB; reltol 1e-6 and 1e-7 agreed within 0.001 dB at tt, ss_cold and ss_hot (bench then fed by an ideal 10 uA IB; not rerun since IB comes from the bias cell). Not extracted: ota1 is not drawn yet (pending int1-layout) | pytest (ngspice, stand-in amplifier); `signoff sim ... ota1_dc` (schematic) |
| R5 output CM 0.9 V starves the PMOS stack | VOCM = 0.8 V from the bias cell's string; ota1_dc prints gain_neg_db and gain_pos_db | ends within 0.01 dB of each other at every corner: ss_cold 69.31 / 69.31 dB, ss_hot 68.21 / 68.21 dB (gain_neg / gain_pos) | `signoff run` (schematic) |
| R6 AC decks have no operating point | `benches/ota1_ac.sp`, `ota2_ac.sp`: bench-only DC paths (1e9 H inductors, doc/notes/ota-ac-dc-paths.md, since 1 Tohm lost to switch leakage), print CM error and least vds-vdsat, print pm_deg = 0 when out | CM error 1.3-3.6 mV, least vds-vdsat 109-210 mV at all corners; a 0.3 V error in the bench's DC level printed pm_deg = 0 and failed the row. The comparison with a clocked small-step overshoot at ff_cold and ss_cold was not run | `signoff sim ... ota1_ac/ota2_ac` at each corner (schematic) |
| R7 no defined start state | integrators reset (switch across each Ci, ota CMFB initialised, SR latch set) until RUN, 32 cycles after PD falls (clkgen's counter); decks start in power-down and count from RUN | every modulator deck starts from PD; the wake deck (row cm_at_run) reads both OTAs' output CMs within 10 mV 2.5-3.5 cycles after RUN at the five corners, after a 39-56 mV kick when the reset opens. Not run yet: mod_dc from .ic with OTA nodes 0.4 V off (pending r7-start-state) | `signoff run` by .ci/run (schematic) |
| R8 bias spread of +-25 % unattainable | `benches/bias_dc.sp` prints IB at every corner; int1_step prints t90 (slewing plus the first linear decade) | IB1 6.97 uA (0.70x) at ss_cold to 13.84 uA (1.39x) at ff_hot; ota1_dc takes its IB from the bias cell; int1_step's t90 at ss_cold 57.9 ns (settling 87.9 ns) | `signoff sim ... bias_dc` at each corner (schematic) |
| R9 decimator wraps +FS to -FS | part not built yet (pending sinc3) | not run | - |
| R10 no time budget | interface.sp's 5 ns step; cost a cycle and the whole run recorded in doc/notes/run-budget.md | 1.26 s a cycle alone, 2-2.7 s with eight runs at once; whole run 30.5 min, 204 core-minutes (budget 240) | `signoff sim ... mod_sine --corner tt`; `signoff run` timed |
| R11 settling budget undercounts slew and load | int1_step on int1 + int2 with the real bias, clock generator and dac, at every corner | settle_ns 46.7-87.9 ns over the corners (design 120, limit 150); on the schematic with estimated wire loads, not extracted (pending int1-layout); output headroom not printed | `signoff run` (schematic) |
| R12 pd misses 1 uA at ff_hot | `benches/pd.sp`: the whole modulator in power-down at 85 C | 0.005-0.273 uA (worst at ff, 85 C) for the analog part; the decimator's leakage is not in it (pending pd-decimator) | `signoff run` (schematic) |
| R13 noise budget does not reach 80 dB | part not built yet (pending model); OTA noise not simulated yet | not run | - |
| R14 odd unit counts break the common centroid | `design/gains.py` keeps int1's counts even; `tests/test_gains.py::test_search_picks_int1_counts_2_and_10` | 2 and 10 units with exact transfers; the layout's centroid report waits for the drawing (pending int1-layout) | pytest |

## Second review of the plan (S1-S3)

| case | what was run or done | result | run |
|---|---|---|---|
| S1 the model's white noise draws shrink OTA1's 1/f noise | part not built (the model); the rule is written into the model's pending row: thermal part drawn white, 1/f part as a 1/f-shaped sequence matching the .noise integral over 10 Hz-10 kHz | not run | - |
| S2 supply rising with PD low leaves the wake counter unreset | clkgen has a power-on reset (RC of long PMOS and 2 pF into a Schmitt inverter) that holds the counter; `benches/clkgen_por.sp` ramps VDD over 10 us with PD low; row power_on_reset | run_early = 0 at all five corners, RUN 32 cycles after the reset ends (13.4-26.1 us); a scratch copy with the reset disabled read run_early = 1 | `signoff run` (schematic) |
| S3 ota1_dc averages the last 0.1 V | `benches/ota1_dc.sp` adds +-0.39/0.40/0.41 V levels and takes the local gain at each end into gain_min_db; `tests/test_ota1_dc_extraction.py` folds an ideal amplifier's gain to 300 beyond 0.395 V at either end | the fold reads 51.5 dB at the end where it is, in both orders, against 60.0 dB for a flat 1000 | pytest (ngspice, stand-in amplifier) |
