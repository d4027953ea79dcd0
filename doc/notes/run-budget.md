# Run budget: what a modulator cycle and the whole sign-off cost

**Failure.** The whole `make test` must fit CI's 120 minutes on a 2-core
machine. The plan asks for at most 0.7 s of CPU a modulator cycle alone and a
clean-clone CI run pinned to two cores within 100 minutes. A 198-cycle mod_dc
at tt (schematic, Gear, KLU, bypass) costs 553 s of CPU, 2.79 s a cycle.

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

**Result.** 2.79 s a modulator cycle alone at tt (schematic, before the
`.save` lines), four times the plan's 0.7 s. The target is not reached, and the
run-budget row stays in signoff/pending with these figures; coverage was not
cut to save time: every row keeps its corners and samples.

The largest lever left is the clock generator's logic, which the plan puts on
transistors in every modulator deck: 1.98 s of the 2.79 s a cycle. Its counter
and power-on reset are idle for the 166 cycles after RUN and still cost 1.25 s a
cycle. Leaner flip-flops would save little (the counter's flip-flop is 24
transistors with its reset; a static one needs about 20); gating the
synchroniser's clock with RUN would take about 48 switching devices out of each
cycle (an estimated 9 % of mod_dc). Moving the wake counter out of the
transistor decks (for example into the digital block, RUN driven by a source in
the analog decks) would take the modulator to about 1.5 s a cycle; that is a
change of the plan's block split, not made here.
