docsdm design review
====================

This table holds every failing case found in the reviews of the plan (R1-R20),
of the first landing (S1-S3), of the drawn core, the model and the
decimator (R21-R31), and of the drawn modulator and its datasheet (R32-R34). For each it gives the severity, the fix or
the reason for none, the test or run that covers it, and what that run gave.
"Schematic" means the transistor-level SPICE of ``cells/`` (with estimated wire
loads until run G, none since). "Extracted" means the capacitance-only netlist that ``signoff extract``
makes from the drawn cells, or the project's own (``layout/extract.tcl``, the
same with parallel fingers merged), which the signoff accepts in its place. A
part that is not built yet is named as such, and its row in ``signoff/pending``
keeps it open.

.. list-table::
   :header-rows: 1
   :widths: 6 22 6 22 22 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Result and the run that made it
   * - R1
     - main_tt flaky with a plain transform of 256 bits (up to 1.6 % FS from the DFT's end terms)
     - high
     - triangular 128-bit weighting, least-squares DC and fundamental at fs/256, divided by the weighting's gain, magnitude only (benches/bitstream.py)
     - tests/test_bitstream.py on the ideal loop, 64 start phases; row main_tt
     - worst 0.125 % FS over 64 phases (bar 0.3 %), half amplitude reads -50.0 %, short and non-binary records fail (pytest); main_tt 0.022 % FS at tt (signoff sim of mod_sine, extracted int1_sc, ota1 schematic)
   * - R2
     - int1's settling seen in phase 2 only, while Cs2 loads y1 in phase 1
     - high
     - int1_step prints both phases and settle_ns takes the later; the AC decks take the worse phase
     - int1_step at every corner; tests/test_settle.py picks the worse in both orders
     - later phase at every corner, phase 2 / phase 1: tt 69.3 / 39.7, ss_cold 121.4 / 68.3, ss_hot 97.8 / 53.8, ff_cold 55.8 / 29.1, ff_hot 55.1 / 27.0 ns (signoff run signoff/int1.toml, 2026-12-20, every block extracted); the copy with Cs2 removed was run in the first landing only (11.3 to 0 ns at tt, schematic)
   * - R3
     - exactness checked on counts, not charge (Cd2 with no phase-1 level passes a count check)
     - high
     - plate levels per phase in int1_sc, int2_sc and dac; coefficient bench coef; planted fault cd2_no_phase1_level
     - row coef_exact (0.5 %) at tt; the fault in the sign-off run
     - coef_err_pct 0.101 % at tt with ota1, int1_sc and bias extracted (.ci/run of commit 43a9a56, 2026-12-20), after int1_sc's array was rerouted for equal wiring per unit (0.656 % before, doc/notes/int1_sc-parallel-wiring.md) and the coef deck's device bypass was turned off (doc/notes/coef-device-bypass.md); the fault cd2_no_phase1_level was caught by coef_exact in the same run
   * - R4
     - ota1_dc neither extracted nor resolved
     - high
     - ota1 is a drawn leaf; 9 levels plus the end pairs, gain between adjacent levels, reltol 1e-6
     - tests/test_ota1_dc_extraction.py (an ideal amplifier of known gain); ota1_gain and ota1_gain_drawn on the extracted ota1
     - a gain of 1000 reads 60.0 dB and 500 reads 53.98 dB (pytest); ota1_gain_drawn least 66.40 dB at ff_hot on the extracted ota1 (signoff run signoff/int1.toml, 2026-12-20, extracted); the step cap, trtol and level changes to the deck left the gain within 0.01 dB at tt and raised it by 0.28 dB at ss_hot, where the first level now settles longer (signoff sim, extracted); the reltol 1e-6 against 1e-7 comparison was made in the first landing only
   * - R5
     - output CM of 0.9 V starves the PMOS stack at 1.62 V
     - medium
     - VOCM = 0.8 V from the bias string for the CMFB and Cs2's phase-2 level
     - ota1_dc prints gain_neg_db and gain_pos_db
     - ends within 2.7 dB at every corner: ss_cold 74.96 / 74.79, ss_hot 69.07 / 68.16, ff_hot 66.40 / 69.10 dB, negative / positive end (signoff run signoff/int1.toml, 2026-12-20, extracted)
   * - R6
     - AC and noise decks have no operating point with the switches frozen
     - high
     - bench-only 1e9 H paths with the clocked levels; each deck prints its CM error and voids its margins when out (doc/notes/ota-ac-dc-paths.md)
     - ota1_ac, ota2_ac, ota1_noise at every corner
     - CM error 5.4-8.8 mV (ota1) and 2.0-2.9 mV (ota2), least drain-source voltage 296 mV and more at the crossed corners (make crossed, schematic); a 0.3 V error in the CMFB level of a scratch copy gave 286 mV of CM error and voided both margins (signoff sim at tt, schematic); the comparison with a clocked small-step overshoot was not run
   * - R7
     - no defined start state: CMFB and input CM need 35-45 cycles from an arbitrary point
     - high
     - integrators in reset and the SR latch set until RUN, 32 cycles after PD falls; decks count from RUN
     - row cm_at_run (wake deck); mod_dc_ic from .ic with every OTA node 0.4 V off against mod_dc from reset (make start-state)
     - cm_at_run at most 15.5 cycles (ff_hot) within the 32 (.ci/run of commit 43a9a56, ota1, int1_sc and bias extracted); 3.48 cycles at tt before the clock generator's phase-line estimates left its schematic, 13.48 after (signoff sim of wake, schematic); the disturbed start differs from the reset by 0 to 0.096 % FS at the five corners, within 0.2 % FS (make start-state, schematic, doc/notes/start-state.md)
   * - R8
     - bias spread of +-25 % unattainable
     - medium
     - spread stated (0.70x to 1.39x of typical); slew sized at the low end, headroom at ss_hot
     - bias_dc at every corner and the crossed corners; int1_step prints its t90
     - IB1 7.39 to 13.47 uA at the crossed corners (bias_dc, schematic); int1's phase-2 t90 65.2 ns at ss_cold (signoff run signoff/int1.toml, 2026-12-20, extracted)
   * - R9
     - decimator wraps +FS to -FS and flags fill words as valid
     - high
     - unsigned count, subtract 2^20, shift, saturate; DVALID low for 3 words after RUN
     - sinc3_tb (512+ ones, 512+ zeros, alternating bits, a RUN-low pulse mid-stream, the word rate, random bits against the direct 382-tap sum, the model's bitstream at +-0.25 FS); sinc3_reset; fault sinc3_fill_two_words
     - 32767, -32768 and exactly 0; no DVALID for 3 words after the pulse; the model at design values gives +-8192 within 16 LSB; failures 0 and unknown_outputs 0 of 13158 samples (RTL in Icarus); the fault gives failures 8 and is caught (.ci/run of commit 7b265d6, 2026-12-21)
   * - R10
     - the sign-off run had no time budget
     - medium
     - budgets per cycle and per run; superseded by R16
     - doc/notes/run-budget.md
     - see R16
   * - R11
     - int1's settling budget undercounts slew and load
     - high
     - tail of 40 uA at tt, GBW into the counted load, settling budget per corner
     - int1_step on the extracted ota1 and int1_sc at every corner (rows int1_settle, int1_settle_drawn)
     - settle_ns 58.5-115.2 ns, worst at ss_cold, against 120 ns design and 150 ns limit (signoff run signoff/int1.toml, 2026-12-20, extracted); output headroom is not printed
   * - R12
     - power-down current misses 1 uA at ff_hot once the decimator is counted
     - medium
     - pd counts the decimator once it exists; a header cuts its supply in PD
     - pd at 85 C at every corner (row ipd_stretch) with the decimator's gate netlist (make gates: Yosys synthesis of rtl/sinc3.sv, 857 cells, on the kit's cell SPICE) behind its HVT header (cells/dec.spice); make dec-supply converting on the header
     - ipd_stretch at most 0.411 uA (ff_cold and ff_hot at 85 C) with the decimator behind its header, whose switched supply sits at 27-31 mV (.ci/run of commit 7b265d6, 2026-12-21), where the analog part alone read 0.402 uA (.ci/run of commit 43a9a56); converting on the header at ss_cold the decimator draws 3.4 uA with a 95 mV supply droop (make dec-supply)
   * - R13
     - noise budget does not reach 80 dB
     - high
     - harmonics at -90 dBc, OTA1 thermal and 1/f each at most 9 uV, the model integrates OTA noise to its closed-loop bandwidth
     - rows ota1_thermal_noise and ota1_flicker_noise; tests/test_model_noise.py (a known white source and kT/C alone read back in band from the model's bitstream); row sndr on the model with the parameters measured at the corner
     - 100 uV white reads 101.7 uV and kT/C of 50 fF 56.6 uV against 55.6 uV (pytest, model); sndr 82.73 dB at ss_cold and 81.89 dB at ss_hot (model, OTA1 noise 5.36/4.93 and 7.27/5.20 uV thermal/1-f) (.ci/run of commit 7b265d6, 2026-12-21); the 1-bit loop's quantization noise at -3 dBFS is 16.5 uV, not the budget's 6.9 uV (doc/notes/quantization-noise-budget.md)
   * - R14
     - odd unit counts break the common centroid
     - medium
     - Cu1 = 0.5 pF, Cs1 = 2 and Ci1 = 10 units a side; gains.py keeps int1's counts even
     - tests/test_gains.py; layout/int1_sc.tcl prints each capacitor's centroid offset and fails beyond one grid step
     - 2 and 10 units with exact transfers (pytest); centroid offsets 0.000 um for Cs1p, Cs1n, Ci1p and Ci1n (layout/int1_sc.tcl, make layout); int2's odd counts (Cs2 5, Cd2 2, Ci2 7 a side) give offsets of 0, 0 and 3.25 um at most, within one 14.1 um grid step (layout/int2_sc.tcl, make layout)
   * - R15
     - OTA1's 1/f noise is twice its budget (18.7 uV)
     - high
     - input pair 240/2, sinks 8 x 2/6, sources 8 x 6/3, 80 kohm cascode-gate resistors (doc/notes/ota1-noise-resize.md)
     - ota1_noise with rows ota1_thermal_noise and ota1_flicker_noise (9 uV) at every corner; tests/test_noise.py
     - 1/f 17.4-19.3 uV before, 4.7-5.1 uV after; thermal 8.3-16.0 uV before, 5.4-8.4 uV after (signoff sim of ota1_noise at the five corners, schematic, doc/notes/ota1-noise-resize.md); extracted at tt 7.15 / 4.95 uV, at ff_hot 8.19 / 4.97 uV (signoff sim, extracted)
   * - R16
     - the run budget does not fit a 2-core machine
     - high
     - KLU and device bypass on the transient decks, only the read vectors saved, the clock generator's decks at 5 ns steps, drawn cells simulated from an extraction with merged fingers, faults on short benches; the clock generator's logic, 1.98 s of a 2.79 s cycle, stays on transistors as the plan asks
     - time of a mod_dc run at tt per cycle; each new bench's CPU time; the clean-clone CI run (doc/notes/run-budget.md)
     - 2.79 s of CPU a modulator cycle alone (198-cycle mod_dc at tt, schematic), against 0.7 s; 0.81 s with ideal clock phases in place of the clock generator, so the target is out of reach by solver settings; model_agree adds about 145 CPU-minutes; the whole .ci/run of commit 7b265d6 took 115 minutes on 8 cores; the pinned two-core run was not made again (it was on course for about 5 hours before the model came); open (signoff/pending: run-budget)
   * - R17
     - ota1_ac's saturation guard breaks on the extracted netlist (@m probes)
     - high
     - inner nets tail, fp, fn, sp, sn, cms, cmc, vbcm labelled on metal in ota1's top cell; the AC decks guard with node voltages and the OTA's gain at 1 kHz
     - ota1_ac and ota1_noise with the layout key (extracted ota1)
     - ota1_ac with the guard on node voltages on the extracted ota1 at every corner: pm_deg 75.3-78.9 deg, cm_pm_deg 90.3-94.7 deg (.ci/run of commit 43a9a56)
   * - R18
     - the joining wires of int1 vanish with the layout
     - medium
     - the estimates on SUMP/SUMN, OUTP/OUTN and S1P/S1N moved from int1_sc.spice to int1.spice
     - int1_step on the extracted cells with and without them
     - phase 2 settles in 64.78 ns with them against 61.73 ns without, 4.9 %, above the 2 % expected; phase 1 32.50 against 32.57 ns (signoff sim of int1_step at tt, extracted); the estimates stay at the int1 level
   * - R19
     - planted faults that cannot move their rows
     - medium
     - the layout fault says which check catches it; the model's circuit fault is aimed at sndr
     - fault ci1_plates_crossed in signoff/int1.toml (LVS); faults cd2_no_phase1_level (coef_exact), cd2_one_unit (sndr at ss_cold and ss_hot: Cd2 sized from b2 = a1*a2) and sinc3_fill_two_words (sinc3_bench)
     - all four caught: ci1_plates_crossed by LVS; cd2_no_phase1_level 64.5 % against 0.5 %; cd2_one_unit 51.78 dB at ss_cold and 51.02 dB at ss_hot against 74 dB, well below, not a little; sinc3_fill_two_words 8 failures (.ci/run of commit 7b265d6, 2026-12-21)
   * - R20
     - the wake count depends on where PD is released (31 instead of 32)
     - high
     - PD's release synchronised to CLK by two flip-flops; the counter starts at 1 (doc/notes/clkgen-wake-count.md)
     - clkgen_phase releases PD early and late in CLK high and in CLK low; row wake_cycles holds each to 32
     - 32, 32 and 32 at tt and at the five crossed corners (signoff sim and make crossed, schematic), and at tt on the drawn clock generator (signoff sim, extracted)
   * - R21
     - the sign-off does not fit a 2-core machine: every conversion deck carries the idle wake logic and waits 32 cycles before RUN
     - high
     - the wake logic is its own leaf ``wake`` (cells/wake.spice, layout/wake.tcl); ``dsm_core`` holds every block but wake with RUN's drivers; mod_dc and agree_tr run dsm_core with RQ from a source after 13.9 cycles of reset; int1_step and coef take RUN from sources; pd averages 4 cycles; ipd_stretch runs its three distinct corners (doc/notes/run-budget.md)
     - the clean-clone ``.ci/run`` pinned to two cores, with its CPU per bench in the run-budget note
     - not met: run E (clean clone, 8 cores, not pinned) took 111 minutes and 672 CPU-minutes on the machine of its day; on the machine of runs F-H the same work took 230 CPU-minutes (run F), and run H, with the whole modulator drawn and extracted, 45 minutes and 266 CPU-minutes, so two cores need at least 133 minutes against 100; no pinned run was made; mod_dc, model_agree and ota1_dc are 60 % of it (doc/notes/run-budget.md)
   * - R22
     - model_agree passes by 1 point at the slow corners, on a deck that may scatter
     - high
     - agree_tr runs without device bypass (a paired run at ss_hot parted at cycle 39, peaks 14.7 % apart); peak.py samples x before PH1E falls and counts the first cycle; the model no longer applies the finite-gain factor twice, signs the trip point and takes the comparator's hysteresis; int1's offset from coef was tried and rejected (doc/notes/model-agree-margin.md)
     - model_agree at every corner; stretch row model_agree_goal (5 %); tests in tests/test_model_loop.py and tests/test_peak.py
     - model_agree 4.00 % tt, 4.50 % ss_cold, 9.90 % ss_hot, 2.96 % ff_cold, 8.88 % ff_hot (run E, model and extracted): met, but with 0.1 point of margin at ss_hot; model_agree_goal is missed at ss_hot and ff_hot and stays in signoff/pending with the attempts in the note; the figure turns on single decisions, since the loops' peaks differ by up to 13 % once one decision falls a cycle apart; on the extracted assembly (run G) it read 4.01, 4.44, 0.23, 2.66 and 1.18 % (tt, ss_cold, ss_hot, ff_cold, ff_hot), so model_agree_goal was met by chance; in run H, with OTA1's tail replica at 3.9/1 (R32), it read 2.35, 6.69, 2.31, 4.73 and 10.67 %, so model_agree itself missed at ff_hot and stands in signoff/pending; the model alone, run on 100 input phases a fraction of a cycle apart, gives peaks with a 5.3 % spread, and 20 % of pairs of such equally valid runs differ by more than 10 % (doc/notes/model-agree-margin.md)
   * - R23
     - the decimator's outputs float in power-down
     - high
     - isolation gates in cells/dec.spice on the always-on VDD, one per output (NAND2 of the output and RUN, then an inverter, HVT PMOS), force DOUT and DVALID low while RUN is low; with RUN low the NAND's series NMOS is off, so a floating input draws no crowbar current (doc/notes/dec-output-isolation.md)
     - pd prints dout_pd_mv and a receiving inverter's current with 10 Mohm from a supply on every output; project row dout_pd (at most 100 mV at 85 C, tt, ss_hot, ff_hot); tests/test_pd_bench.py
     - dout_pd at most 0.60 mV (ss_hot), ipd_stretch 0.731 uA at ff_hot with the 17 gates (run G, extracted, gates on the kit's cell SPICE); tests/test_pd_bench.py passes (10 cases)
   * - R24
     - the VCM/VOCM string draws about 11 uA from the references in power-down
     - medium
     - an LVT NMOS switch (eight 5/0.15 um units, gate PDB) at the string's VREFN end opens it in PD; the taps then sit at VREFP through the units above them, held, not floating; the bias cell is redrawn with it (doc/notes/bias-string-pd.md)
     - pd prints iref_pd_ua (VREFP's and VREFN's currents apart); project row iref_pd (at most 0.1 uA at 85 C, tt, ss_hot, ff_hot); startup and cm_at_run at every corner
     - iref_pd 0.0083 uA at most (ff_hot; 9.7-11.3 uA before, run E), startup 1.19 us at most (ss_cold), VCM and VOCM within 0.5 mV of their taps' values while converting (run G, extracted); cm_at_run misses at ff_hot in run G for another cause (R32); the crossed corners read 9.5-27.5 pA from the references in PD (doc/notes/crossed-corners.md)
   * - R25
     - ota2, int2_sc, clkgen and dac drawn but simulated as schematics in docsdm
     - high
     - every drawn block (ota1, int1_sc, bias, ota2, int2_sc, dac, clkgen, wake) has its layout key in signoff/docsdm.toml; the two faults in drawn cells (cd2_no_phase1_level, cd2_one_unit) now patch the schematic and the Magic script alike and rebuild the cell
     - the sign-off's table: a row whose bench holds only drawn cells reads "met"
     - in run E every row whose bench holds only drawn cells reads "met"; since run G the comparator and the assembly dsm_core are drawn too, every deck that holds dsm_core simulates it extracted whole, and the joining-wire estimates are gone; only rows whose bench holds the schematic tg or the decimator's gates read "met on the schematic" (the stretch rows ipd_stretch, sndr_stretch and model_agree_goal); the faults in drawn cells were caught on the rebuilt layouts: coef_exact 7.35 % (cd2_no_phase1_level), sndr 48.07 dB at ss_cold and 49.00 dB at ss_hot (cd2_one_unit) (run G)
   * - R26
     - a plot says "schematic" of an extracted run
     - low
     - plot titles name the extracted and schematic cells from the run's own cells.spice (benches/netlist_kind.py)
     - tests/test_netlist_kind.py; doc/mod_sine_tt.png remade
     - mixed, all-extracted, untitled and missing inputs in pytest; doc/mod_sine_tt.png names every cell but cmp as extracted (signoff sim of mod_sine at tt, 2026-12-21)
   * - R27
     - cm_at_run cannot fail: the deck ended 15.5 cycles after RUN, and OTA1's output CM sat 10-12 mV above VOCM
     - high
     - the wake bench runs 48 cycles past RUN (56 in run E), prints about 47.5 (55.5) if a CM is still out at its end, the steady CM error of each OTA over the last 8 cycles and VCM's and VOCM's error before RUN; OTA1's tail replica is 3.8/1 (doc/notes/ota1-cm-replica.md); planted fault cmfb_ref_20mv until run F; since the assembly is extracted a schematic offset no longer reaches the wake bench, so the fault is cmfb_ref_on_vcm, OTA1's CM reference strapped to VCM in the schematic and the assembly alike
     - row cm_at_run at every corner; tests/test_wake_bench.py; the fault in the sign-off
     - cm_at_run 3.4-4.4 cycles at the five corners; OTA1's steady CM error 2.1-7.0 mV and OTA2's 3.9-4.7 mV; VCM 6.9-15.7 mV and VOCM 11.8-22.3 mV above their design values half a cycle before RUN (run E, extracted); the fault read 55.43-55.47 cycles at all five corners in run E, and 47.46 cycles at tt with the 48-cycle window (signoff sim of a patched copy); with that window cm_at_run read 4.43 cycles at ss_cold (signoff sim); tests/test_wake_bench.py passes; cmfb_ref_on_vcm read 47.45 cycles at tt, OTA1's CM 102 mV from VOCM (signoff sim of a patched copy); in run G cm_at_run itself misses at ff_hot (R32), so the sign-off could not judge the fault there
   * - R28
     - the run budget's arithmetic: the runs that R21 leaves alone are already more than the budget
     - high
     - doc/notes/run-budget.md keeps a table per bench from the whole run; each bench's ``minutes`` is at least 1.5 times its longest run
     - the table of run E
     - the table of run H in doc/notes/run-budget.md sums the 180 runs to 290.9 minutes of folder time; the largest are mod_dc 27 %, model_agree 19 % and ota1_dc 14 %; every bench's minutes holds 1.5 times its longest run (model_agree 65 against 12.5, mod_sine 60 against 15.7, mod_dc 30 against 6.5); run E's table is kept below it
   * - R29
     - isolation keyed to PD would open while the decimator's supply ramps
     - high
     - the isolation of R23 follows RUN, not PD
     - pd releases PD 20 ns before a CLK rise and prints dout_wake_mv, the outputs' worst level from then until RUN; project row dout_wake (at most 100 mV); Icarus case tb/sinc3_start.sv starts the decimator from X with no clock edge
     - dout_wake at most 1.61 mV (ss_hot, run G, extracted); without the gates all 17 raw outputs sat at 1.81 V at the first CLK edge after PD's release (plain ngspice rerun of pd at tt); sinc3_start 0 failures (run G, RTL)
   * - R30
     - a solver setting accepted at three corners runs at five
     - medium
     - chgtol 1e-13 tried again on mod_dc alone, kept only if err_pctfs moves by less than 0.01 % FS at every corner and level
     - paired mod_dc runs outside CI (doc/notes/run-budget.md)
     - rejected: err_pctfs moved by 0.048 % FS at ss_hot and at ff_cold (dcin 0), the first two of the fifteen pairs; the other thirteen were not run; mod_dc and agree_tr keep the default tolerances (signoff sim, extracted)
   * - R31
     - ideal RUN sources start the conversion decks from a state the chip never has
     - medium
     - RUN's drivers sit in dsm_core and only RQ comes from a source, 10 ns after CLK's rising edge; mod_dc_whole (outside CI) runs the whole dsm for comparison
     - ``make core-compare`` against mod_dc, bounds 0.1 % FS, 10 mV and 10 ns
     - six pairs of fifteen ran, at every corner at dcin 0 and at ss_cold at 0.5: err_pctfs within 0.096 % FS, kicks within 3.5 mV, RUN's delay within 9.2 ns (RQ 6.5-18.5 ns after CLK in the whole dsm); dcin -0.5 and the other 0.5 pairs were not run (signoff sim, extracted, doc/notes/run-budget.md)
   * - R32
     - on the extracted assembly OTA1's output CM sat 9 mV below VOCM at ff_hot, so cm_at_run missed (47.46 cycles)
     - high
     - OTA1's tail replica 3.9/1 in place of 3.8/1, in the schematic and the drawn cell (doc/notes/ota1-cm-assembly.md)
     - the wake bench at every corner on the whole extracted dsm, with 3.9/1 and 3.95/1 on copies of the project; row cm_at_run in the whole run
     - cm_at_run 3.44-5.46 cycles at the five corners, OTA1's steady CM error 2.6-5.2 mV (run H, extracted); with 3.95/1, 3.44-4.43 cycles but up to 7.1 mV at ss_cold (signoff sim); at the five crossed corners 3.44-4.45 cycles (doc/notes/crossed-corners.md); cmfb_ref_on_vcm caught at every corner, 47.43-47.46 cycles (run H)
   * - R33
     - the decimator's flow stopped at the floorplan under make -j, so CI of commit 38f0e9f failed on sinc3_route, sinc3_setup and sinc3_hold
     - high
     - ``make test`` runs pytest beside the sign-off with -j2, and the flow runner inherited the job flags; flow/run.tcl drops MAKEFLAGS, MFLAGS and MAKELEVEL before it calls the stock flow (doc/notes/flow-parallel-make.md)
     - ``tclsh flow/run.tcl`` with MAKEFLAGS=-j2 set; sinc3_flow in the whole run
     - with the job flags set the flow ran to the end (0 violations, 3.5 minutes, 2026-12-21); in runs G and H sinc3_flow routed with 0 violations, 299.35 ns of setup and 0.092 ns of hold slack
   * - R34
     - datasheet allowed PD low on any supply ramp, RUN 7-20 ns after its edge
     - medium
     - datasheet: PD low only on a 10 us ramp; RUN before CLK falls
     - power_on_reset
     - 1 ms ramp, PD low: RUN below 1.62 V (ngspice, extracted wake)
   * - S1
     - the model's white noise draws shrink OTA1's 1/f noise
     - high
     - the model draws the thermal part white and the 1/f part as a 1/f-shaped sequence; ota1_noise prints white density and 1/f corner apart
     - tests/test_model_noise.py::test_flicker_source_power_and_slope and ::test_white_sequence_fails_the_slope
     - the 1/f source reads 9.90 uV against 10 uV over 10 Hz-10 kHz with a slope of -9.94 dB a decade; a white sequence of the same power reads 0.0 dB a decade and fails (pytest, model); the model takes ota1_noise's thermal and 1/f figures apart at each corner (sndr bench)
   * - S2
     - supply rising with PD low leaves the wake counter unreset
     - high
     - RC power-on reset into a Schmitt inverter holds the counter and the synchronising flip-flops
     - clkgen_por ramps VDD with PD low; row power_on_reset
     - run_early 0 at tt, ss_cold and ff_hot (signoff sim of clkgen_por, schematic)
   * - S3
     - ota1_dc averages the last 0.1 V
     - medium
     - levels at +-0.39, 0.40, 0.41 V; local gains at either end enter gain_min_db
     - tests/test_ota1_dc_extraction.py folds an ideal amplifier at either end
     - the fold reads 51.5 dB at the end where it is, in both orders, against 60.0 dB flat (pytest)
