# int1_step and coef: trapezoidal ringing at the 5 ns step

**Failure.** The first whole `signoff run` (schematic, all corners) read int1_step
at 188 ns at tt (limit 150) and "not settled" at ff_cold and ff_hot, and the
coefficient bench gave b1/a1 = 0.987 (coef_exact 1.33 %, bar 0.5 %), where single
runs an hour earlier had read 68 ns and 0.04 %.

**Cause.** A numerical artefact, not the circuit: y1 alternated sign from one 5 ns
time step to the next (+0.66, -0.66, +0.54, -0.54 mV ...), decaying over 150 ns
after each step, and so did the summing nodes, the OTA's bias nodes and even
VREFP behind its 20 ohm. That is the trapezoidal rule ringing on stiff nodes once
the step grew to 5 ns (doc/notes/timestep.md). With ideal VCM and VOCM sources
in a scratch copy of the tt deck the ringing was unchanged, which ruled out the
reference string.

**Fix.** `.option method=gear` in benches/interface.sp, for every modulator deck.
Rerun at tt (schematic): int1_step settle_ns 61.9 ns; coef a1 = 0.20008,
b1 = 0.19993, a2 = 0.71434, b2 = 0.2856, coef_err_pct 0.085 %. settle.py also
ends each phase's window 2 ns before the early phase falls, since the opening
top-plate switch injects charge before its gate is half way down.
