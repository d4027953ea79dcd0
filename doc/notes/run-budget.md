# Run budget: what the whole sign-off costs

**Failure.** The whole `make test` must fit CI's 120 minutes on a 2-core
machine: a clean-clone `.ci/run` pinned to two cores within 100 minutes on the
session's machine, aiming at 75. On this machine it does not. Run H, `.ci/run`
on a clean clone of commit 9ed2495 (2026-12-21, 8 cores, not pinned, with the
locked files beside it), took 45 minutes and 266 CPU-minutes (user and system
time of the whole run) with the whole modulator drawn and extracted. It ended
in SIGNOFF PASS for signoff/int1.toml and with one miss in
signoff/docsdm.toml (model_agree at ff_hot, now in signoff/pending). Two cores
need at least 133 minutes for that CPU time, so no pinned run was made.

The machine of runs F to H is faster than the one of run E: run F (commit
38f0e9f, the leaves extracted, the assembly not yet drawn) repeated run E's
simulations with the same figures in 230 CPU-minutes against run E's 672.
Run G (commit be9d4a0, the assembly extracted, OTA1's replica at 3.8/1) took
46 minutes and 263 CPU-minutes. The drawn assembly costs about 15 % more CPU
than the leaves with estimated wires (run H against run F).

**Where the time goes in run H.** Each run timed from its folder (run.sp or
command.log.cmd to the last file written), with up to eight runs at once, so a
run's folder time is a little above its CPU time.

| bench or fault | runs | minutes | share | longest run |
|---|---|---|---|---|
| mod_dc | 15 | 77.5 | 26.7 % | 6.5 |
| model_agree | 5 | 54.8 | 18.8 % | 12.5 |
| ota1_dc (docsdm, 5 corners and 60 mismatch samples) | 65 | 41.6 | 14.3 % | 1.0 |
| wake | 5 | 18.1 | 6.2 % | 3.9 |
| pd | 3 | 17.6 | 6.0 % | 6.7 |
| fault cmfb_ref_on_vcm (wake at five corners) | 5 | 17.1 | 5.9 % | 3.7 |
| mod_sine | 1 | 15.7 | 5.4 % | 15.7 |
| clkgen_phase | 5 | 8.4 | 2.9 % | 1.7 |
| clkgen_por | 5 | 6.7 | 2.3 % | 1.6 |
| fault cd2_one_unit (sndr) | 2 | 6.2 | 2.1 % | 3.1 |
| sndr | 2 | 5.8 | 2.0 % | 3.0 |
| ota1_ofs (30 mismatch samples) | 30 | 5.4 | 1.9 % | 0.3 |
| int1_step (docsdm) | 5 | 5.3 | 1.8 % | 1.2 |
| sinc3_flow | 1 | 3.4 | 1.2 % | 3.4 |
| coef | 1 | 2.1 | 0.7 % | 2.1 |
| cmp_res, ota1_ac, ota2_ac, ota1_noise, startup, the decimator's benches and the other faults | 30 | 4.9 | 1.7 % | 1.5 |
| total (docsdm) | 180 | 290.9 | 100 % | |
| int1.toml: int1_step and ota1_dc | 10 | 11.6 | | 2.5 |

The rest of the 45 minutes: install, pytest (5.4 minutes beside the sign-off),
the layouts, the LEF and the gate netlist before the sign-off started, the
int1 configuration's DRC, LVS, extraction and LEF (2 minutes), and the faults'
phase (10 minutes), in which signoff gives each fault a quarter of the cores.

**What remains.** mod_dc, model_agree and ota1_dc are 60 % of the run. None of
them can lose a corner, a level or a sample under the locked limits, solver
settings move mod_dc's figure (chgtol, below), and model_agree's figure turns
on single decisions (doc/notes/model-agree-margin.md), so a shorter or looser
deck moves the row. The run-budget row stays in signoff/pending.

## Run E, on the machine of its day

Run E, `.ci/run` on a clean clone of commit 2e088a7 (2026-12-21, 8 cores, not
pinned, with the locked files beside it), took 111 minutes and 672 CPU-minutes
and ended in SIGNOFF PASS for both configurations.

**Where the time goes.** Each run of run E, timed from its folder (run.sp or
command.log.cmd to the last file written). Every run is one ngspice thread, so
the sum is close to the CPU time; under eight runs at once a run's folder time
is a little above its CPU time. Fault runs are the planted copies' reruns.

| bench or fault | runs | minutes | share | longest run |
|---|---|---|---|---|
| mod_dc | 15 | 188.7 | 27.2 % | 17.0 |
| model_agree | 5 | 173.7 | 25.1 % | 42.6 |
| fault cmfb_ref_20mv (wake at five corners) | 5 | 51.5 | 7.4 % | 11.9 |
| wake | 5 | 50.5 | 7.3 % | 11.8 |
| ota1_dc (docsdm, 5 corners and 60 mismatch samples) | 65 | 44.9 | 6.5 % | 1.6 |
| mod_sine | 1 | 37.2 | 5.4 % | 37.2 |
| clkgen_phase | 5 | 22.3 | 3.2 % | 5.1 |
| clkgen_por | 5 | 17.6 | 2.5 % | 3.7 |
| pd | 3 | 16.3 | 2.4 % | 6.0 |
| sndr | 2 | 16.2 | 2.3 % | 8.9 |
| fault cd2_one_unit (sndr) | 2 | 15.8 | 2.3 % | 8.2 |
| int1.toml: int1_step and ota1_dc | 10 | 16.5 | 2.4 % | 2.6 |
| ota1_ofs (30 mismatch samples) | 30 | 8.5 | 1.2 % | 0.4 |
| int1_step (docsdm) | 5 | 7.7 | 1.1 % | 1.7 |
| sinc3_flow | 1 | 6.9 | 1.0 % | 6.9 |
| coef | 1 | 6.1 | 0.9 % | 6.1 |
| fault cd2_no_phase1_level (coef) | 1 | 5.4 | 0.8 % | 5.4 |
| cmp_res, ota1_ac, ota2_ac, ota1_noise, startup, sinc3 benches and faults | 28 | 6.8 | 1.0 % | 0.7 |
| total | 189 | 692.6 | 100 % | |

The rest of the 111 minutes: 4.5 minutes of install, pytest, layouts and the
gate netlist before the sign-off started, the int1 configuration's DRC, LVS and
extraction (1.4 minutes), and the faults' phase. signoff gives each fault a
quarter of the cores (two of eight), so the five wake runs of cmfb_ref_20mv ran
two at a time and its 30 minutes were most of the faults' phase.

**What was cut, and what it saved.** Against run A (115 minutes, 846
CPU-minutes on the machine of the previous landing):
- The wake logic left the conversion decks (R21). mod_dc and agree_tr run
  dsm_core with RQ from a source after 13.9 cycles of reset in place of the
  chip's 32; int1_step and coef take RUN from sources and start after 10
  cycles; in dsm_core a mod_dc run costs 0.50-0.60 of the whole dsm's CPU (the
  comparison below).
- pd averages over cycles 2-6 in place of 15-20 us: 6 minutes a corner in
  place of about 15. On one netlist at ff_hot, 85 C, the mean over the first
  cycles lay within 0.6 % of the mean over 15-20 us (benches/pd.sp).
- ipd_stretch runs three corners in place of five (a change of the locked limits).
- Against these, the wake bench grew from 50 to 92 cycles with its new fault at
  five corners (about 100 minutes together), agree_tr lost device bypass, every
  drawn block is extracted, and coef runs at a 1 ns step cap
  (doc/notes/coef-latch-step.md).
- After run E the wake bench's window was cut from 56 to 48 cycles after RUN
  (84 cycles in place of 92; cm_at_run 4.43 cycles and the fault 47.46 cycles
  as before, signoff sim at ss_cold and tt), and pytest runs beside the
  sign-off in place of before it.

**What remained after run E.** mod_dc and model_agree were half the run. Solver settings do
not help mod_dc (chgtol, below). model_agree's agree_tr runs 290 cycles of the
modulator without device bypass at each of five corners, and its figure turns
on single decisions (doc/notes/model-agree-margin.md), so a shorter or looser
deck moves the row. The 60 mismatch samples of ota1_dc and the wake bench with
its fault are the next items. None of these can bring 672 CPU-minutes to the
200 that two cores give in 100 minutes without dropping a corner, level or
sample, so the run-budget row stays in signoff/pending.

## Earlier figures: a modulator cycle before the wake split

**Cause.** Device evaluation at every time point. In that run ngspice took
66,216 time points (334 a cycle) and 285,607 Newton iterations; loading the
matrix took 367 s of the 553. Every MOSFET is evaluated at least once a time
point (the predictor step is never bypassed), so a device costs nearly as much
idle as switching. The clock generator holds 295 of the modulator's 536
MOSFETs. Three runs of the same 198-cycle deck at tt, Gear, one thread, show
where the time goes (scratch copies of the deck; the product is unchanged):

| deck | CPU | a cycle |
|---|---|---|
| whole modulator | 553 s | 2.79 s |
| clock generator's counter, power-on reset and PD synchroniser replaced by an ideal RUN source (phase generators kept) | 306 s | 1.54 s |
| whole clock generator replaced by ideal phase sources | 160 s | 0.81 s |

So the wake counter, the power-on reset and the synchroniser cost 1.25 s a
cycle although the counter is idle after RUN, the two phase generators 0.74 s,
and the rest of the modulator 0.81 s. The last figure is above the 0.7 s target
by itself: with the integrators, comparator and dac on transistors and Gear's
accuracy, the target is out of reach with solver settings, whatever the clock
generator costs.

**Attempts.** Each was run at tt on the same netlist, two or more at once, so
the ratios hold where absolute times do not.

| attempt | bench | effect | kept |
|---|---|---|---|
| KLU (`.option klu`) | mod_dc, 60 cycles | 6 min 24 s to 5 min 04 s of CPU, the same bitstream | yes, in interface.sp |
| device bypass (`bypass=1`) with KLU | mod_dc, 40 cycles | matrix load 130 s without it, 87 s with it, equal iteration counts | yes, in interface.sp |
| trtol 10 | mod_dc, 45 cycles; int1_step | 13 % fewer time points, but settle_ns moved from 57.37 to 54.46 ns | no |
| trapezoidal rule, xmu 0.45 | mod_dc, 40 cycles; coef; int1_step | 41 % fewer iterations, but coef_err_pct 0.393 % (Gear 0.113 %) and settle_ns 64.29 ns (Gear 57.37 ns): the rule rings on the switched nodes | no |
| chgtol 1e-13 (10 times the default) | mod_dc, 40 cycles | 56 % fewer time points, but RUN rose 24 cycles after PD instead of 32: the loose charge control skips logic transitions of the wake counter | no |
| vntol 1e-5, abstol 1e-10 | mod_dc, 40 cycles | iterations and matrix load within 1 % | no |
| only the vectors that the deck reads (`.save`) | mod_dc, 40 cycles | 4 % less CPU, same results | yes, in the modulator decks |
| ota1_dc at a 5 ns step cap and trtol 30 | ota1_dc | 52,600 to 30,600 time points, gain_min_db equal to 0.0001 dB (76.3056 dB) | yes |
| clkgen_phase: wake counts at 5 ns steps, phase timing in a short 0.5 ns run | clkgen_phase | 232 s to 135 s at tt (2 ns steps before), run_cycles 32, 32, 32 and the same phase figures | yes |
| clkgen_por at 5 ns steps | clkgen_por | 250 s to 99 s at tt (1 ns before), run_early 0, run_cycles_por 32, por_us 17.40 against 17.45 | yes |
| drawn cells from the project's own extraction, parallel fingers merged (layout/extract.tcl) | ota1_dc | 89 s with Magic's netlist (184 MOSFETs in ota1), 32 s with the merged one (53), 21 s on the schematic; gains equal within 0.0002 dB | yes |

**Accuracy of device bypass.** Bypass reuses a device's last evaluation while
its terminals barely move, and int1's summing nodes move by millivolts: in the
coef deck it scattered int1's per-cycle steps by 111-181 uV rms and a1 by up to
0.5 % between runs that differed only in neutral details. coef now runs with
bypass off (doc/notes/coef-device-bypass.md). The modulator decks keep it: their
figures (0.05-0.1 % FS against 2 % FS) are far from their limits.

**The drawn cells in the modulator decks.** With ota1, int1_sc and bias
simulated from the own extraction (signoff/docsdm.toml's layout keys), a
198-cycle mod_dc at tt took about 20 minutes of CPU on one core (pinned run
below), against 553 s on the schematics: the extracted wiring more than doubles
the cost of a modulator cycle, to about 6 s.

**Pinned two-core run.** `.ci/run` on a clean clone of this landing's cells
(commit 3b34972), pinned with `taskset -c 0,1`, started at 17:07 on 2026-12-20:
pytest and the seven layouts took 2 minutes; `signoff run signoff/int1.toml`
ended in SIGNOFF PASS at 17:33, side by side with the start of the docsdm run;
docsdm's 65 ota1_dc runs and 5 int1_step runs were done at 17:48, and the first
two of mod_dc's 15 runs at 18:09. It was stopped at 18:20, after 72 minutes,
with 13 mod_dc runs, mod_sine and the shorter benches still to run: at about
20 minutes a mod_dc run and two at a time, it was on course for about 5 hours.
A 2-core machine can't run `make test` within CI's 120 minutes, nor the plan's
100.

**Result.** 2.79 s a modulator cycle alone at tt on the schematics, about 6 s
with the drawn core extracted, against the plan's 0.7 s; the pinned two-core CI
run does not fit. The run-budget row stays in signoff/pending with these
figures; coverage was not cut to save time: every row keeps its corners and
samples.

The levers left, none tried here:
- The clock generator's logic, which the plan puts on transistors in every
  modulator deck: 1.98 s of the 2.79 s a cycle. Its counter and power-on reset
  are idle for the 166 cycles after RUN and still cost 1.25 s a cycle. Leaner
  flip-flops would save little (the counter's flip-flop is 24 transistors with
  its reset; a static one needs about 20); gating the synchroniser's clock with
  RUN would take about 48 switching devices out of each cycle (an estimated 9 %
  of mod_dc). Moving the wake counter out of the transistor decks (for example
  into the digital block, RUN driven by a source in the analog decks) would take
  the modulator to about 1.5 s a cycle on the schematics; that is a change of
  the plan's block split.
- The extracted wiring: coupling capacitors below a small threshold could be
  left out of the own extraction (signoff asks for at least half of Magic's
  capacitance), if the figures hold.
- The corners and the DC levels of the modulator rows, which the locked limits
  set and only their owner can change.

**The model, the decimator and the power-down bench.** The benches that came
with the model and the decimator add, each measured alone with `signoff sim`
on this machine beside two or three other runs (CPU time of the whole bench):

| bench | corners | CPU a corner | what costs |
|---|---|---|---|
| sndr | ss_cold, ss_hot (and the fault cd2_one_unit at both) | 474-557 s | the characterisation decks; the model itself takes 5-10 s |
| model_agree | all five | 1485-2036 s | the transistor deck agree_tr, about 320 modulator cycles |
| pd, with the decimator's 857 gates | all five at 85 C | about 930 s at ff_hot (777 s of analysis, 5224 time points) | device evaluation of the gates at every time point |
| sinc3_flow | none | about 4.5 minutes on two cores | routing and DRC |

A 20 ns step cap in pd halved the time points (2466) but cost more iterations
each: 573 s of analysis, 0.41126 against 0.41055 uA; not kept. model_agree
alone adds about 145 CPU-minutes, close to the plan's count of 1,650 modulator
cycles for it.

**The whole run with the model and the decimator.** `.ci/run` on a clean clone
of commit 7b265d6 (8 cores, not pinned, 2026-12-20/21) took 115 minutes and
846 CPU-minutes: signoff/docsdm.toml's spec check 6292 s and its faults 445 s,
signoff/int1.toml beside it. Both ended in SIGNOFF PASS. At 846 CPU-minutes a
2-core machine needs about seven hours; the pinned run was not made.

## dsm_core against the whole dsm, and solver settings on mod_dc

mod_dc and agree_tr run dsm_core with RQ from a source (benches/interface.sp),
so the wake counter, power-on reset and synchroniser no longer cost every time
point, and RUN rises after 13.9 cycles of reset in place of the chip's 32.

**When RQ rises.** RQ rises 10 ns after CLK's rising edge krq = 16, which comes
13.9 cycles after PD falls. The wake bench prints ready_cycles, the cycles from
PD falling until IB1, IB2, VCM, VOCM, both OTAs' vbcm and both output CMs stay
within 1 mV of their level half a cycle before RUN. It reads at most 8.43
cycles (ss_cold and ss_hot), so RQ waits 1.65 times that. In the whole dsm
wake's flip-flop switches RQ 6.5 ns (ff_hot) to 18.5 ns (ss_cold) after
CLK's rising edge, and RUN follows about 1 ns later. The source takes the tt
figure of 10 ns.

| corner | cm_cycles | OTA1 steady | OTA2 steady | CM kick | VCM err | VOCM err | ready_cycles | RQ after CLK | RUN after CLK | CPU / folder |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3.46 | 2.30 mV | 4.25 mV | 73.1 mV | 11.4 mV | 16.7 mV | 6.43 | 9.96 ns | 10.79 ns | 607 / 813 s |
| ss_cold | 4.43 | 6.95 mV | 4.70 mV | 81.5 mV | 14.4 mV | 22.3 mV | 8.43 | 18.46 ns | 20.12 ns | 611 / 835 s |
| ss_hot | 3.44 | 4.58 mV | 3.87 mV | 59.9 mV | 6.9 mV | 12.1 mV | 8.43 | 15.17 ns | 16.56 ns | 567 / 586 s |
| ff_cold | 3.47 | 2.15 mV | 4.36 mV | 91.1 mV | 15.7 mV | 22.3 mV | 4.43 | 6.80 ns | 7.34 ns | 652 / 665 s |
| ff_hot | 3.47 | 6.60 mV | 4.02 mV | 72.6 mV | 8.2 mV | 11.8 mV | 5.43 | 6.54 ns | 7.11 ns | 620 / 634 s |

These are `signoff sim signoff/docsdm.toml wake --corner C` runs, with ota1,
ota2, int1_sc, int2_sc, bias, dac, clkgen and wake simulated from their
layouts and cmp from its schematic, with ota1's tail replica at 3.8/1
(doc/notes/ota1-cm-replica.md). VCM and VOCM are read half a cycle before
RUN against 0.9 V and 0.8 V. The tt and ss_cold runs printed both at RUN's edge (an earlier form of the deck); the figures above are their readings half a cycle before RUN, from the same runs' logs (r3 and r4). Each run took 92 modulator cycles of the whole dsm.

**The comparison.** benches/mod_dc_whole.sp is mod_dc on the whole dsm, wake
included (signoff/outside/outside.toml, `make core-compare`). Each pair below
ran side by side with `signoff sim`, one ngspice thread a run, at most four of
this comparison's runs at once on the shared 8-core machine (load 7 to 16).
RUN's delay is from CLK's rising edge to RUN's 50 % point. The kicks are the
largest |CM - VOCM| of either OTA and the largest |y1| over the first 2
cycles after RUN. CPU is that of the ngspice process, read every 5 s.

| corner | dcin | err_pctfs dsm | dsm_core | RUN after CLK, dsm | dsm_core | CM kick, dsm | dsm_core | y1 kick, dsm | dsm_core | CPU / folder, dsm | dsm_core |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 0.0481 | 0.0962 | 10.8 ns | 10.5 ns | 124.2 mV | 120.7 mV | 220.6 mV | 220.5 mV | 1248 / 1774 s | 749 / 1086 s |
| tt | 0.5 | 0.0962 | - | 10.8 ns | - | 125.9 mV | - | 240.5 mV | - | 1241 / 1718 s | - |
| ss_cold | 0 | 0.0481 | 0.0000 | 20.1 ns | 10.9 ns | 102.4 mV | 101.7 mV | 208.4 mV | 208.5 mV | 1337 / 1401 s | 663 / 846 s |
| ss_cold | 0.5 | 0.0481 | 0.1442 | 20.1 ns | 10.9 ns | 101.4 mV | 101.7 mV | 196.8 mV | 196.8 mV | 1085 / 1093 s | 485 / 488 s |
| ss_hot | 0 | 0.0481 | 0.0962 | 16.6 ns | 10.7 ns | 90.2 mV | 90.4 mV | 212.9 mV | 213.4 mV | 1312 / 1334 s | 701 / 717 s |
| ff_cold | 0 | 0.0481 | 0.0000 | 7.3 ns | 10.3 ns | 112.6 mV | 111.5 mV | 222.9 mV | 223.7 mV | 1540 / 1568 s | 928 / 950 s |
| ff_hot | 0 | 0.0000 | 0.0962 | 7.1 ns | 10.3 ns | 105.4 mV | 104.1 mV | 220.4 mV | 219.3 mV | 1130 / 1146 s | 650 / 667 s |

The tt pair ran with ota1's tail replica at 4/1, before the fix of
doc/notes/ota1-cm-replica.md; the other pairs with 3.8/1. The tt run at
dcin 0.5 on the whole dsm (4/1) has no dsm_core partner.

The bounds that dsm_core with RQ from a source is held to against the whole
dsm are these:
- err_pctfs within 0.1 % FS. At dcin = 0 the loop idles in a 0101 pattern,
  and a shift of that pattern by one cycle moves the triangular-weighted mean
  by 2/4160 (0.048 % FS); two such steps are allowed.
- CM kick and y1 kick within 10 mV of each other.
- RUN's delay within 10 ns. RUN rises in phase 1 either way, and phase 1 lasts
  about 190 ns.

Every pair that ran holds all three bounds. The worst err_pctfs difference
is 0.096 % FS, two steps, at ff_hot (dcin 0) and at ss_cold (dcin 0.5), the
whole of the allowance; the worst kick difference
3.5 mV (CM, tt), and the worst delay difference 9.2 ns at ss_cold, where
wake's flip-flop is slowest. dsm_core's run costs 0.50 to 0.60 of the whole
dsm's CPU (178 cycles against 197, and about 3.7 to 5.2 s a cycle against 5.7
to 7.8 s). Not run: dcin -0.5 at every corner, and dcin 0.5 at ss_hot, ff_cold
and ff_hot, and tt's dcin 0.5 pair on the fixed ota1.

**chgtol 1e-13 on mod_dc alone (R30).** Each trial ran mod_dc unchanged but
for `.option chgtol=1e-13` (a scratch copy of the tree), against the
dsm_core run of the comparison at the same corner and level as its baseline.

| corner | dcin | err_pctfs default | chgtol 1e-13 | change | CPU default | chgtol 1e-13 | folder default | chgtol 1e-13 |
|---|---|---|---|---|---|---|---|---|
| ss_hot | 0 | 0.0962 | 0.0481 | 0.0481 | 701 s | 277 s | 717 s | 286 s |
| ff_cold | 0 | 0.0000 | 0.0481 | 0.0481 | 928 s | 1005 s | 950 s | 1032 s |

chgtol 1e-13 is rejected: at ss_hot and ff_cold, dcin 0, err_pctfs moves by
0.048 % FS, one step of the idle pattern, against the 0.01 % FS that a setting
must hold. It ran 2.5 times faster at ss_hot but 8 % slower at ff_cold. The
other thirteen pairs were not run, since two moves already reject it. trtol,
vntol and abstol were not tried again: at dcin = 0 any setting that shifts one
decision moves err_pctfs by 0.048 % FS, so the 0.01 % FS test asks that a
setting leave the bitstream unchanged. mod_dc keeps the default tolerances.
