# Power-down current: the wake cell's clock

**Failure.** With every drawn block extracted, pd read 0.729 uA at ff_hot,
85 C, against 0.411 uA in run A, where the clock generator (then holding the
wake logic) was simulated from its schematic (run E, `.ci/run` of commit
2e088a7). The stretch limit is 1 uA, so the row holds.

**Cause.** CLK keeps running in power-down, and the wake cell's synchroniser
must see it to time PD's release: its clock inverter and the two flip-flops'
local clock inverters toggle every cycle. On the schematic they drive only
their gates; the drawn cell adds the wiring of those nets. clkgen_phase, which
holds clkgen and wake alone, reads 0.055 uA in power-down at tt on the
schematics (build/signoff/h1.schematic) and 0.385 uA with both cells extracted
(build/signoff/h1.docsdm), 2026-12-21. 0.33 uA at 1.8 V and 2.56 MHz is about
70 fF switched each cycle.

**Fix.** None yet. Gating the synchroniser's clock with PD would stop it, but
the first edge after PD falls must still be clean for the count of 32, so it
needs a redraw of wake and a new run of clkgen_phase at the three release
points. Until then the datasheet says that stopping CLK removes this share.
