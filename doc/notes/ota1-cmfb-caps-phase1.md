# ota1: larger CMFB capacitors slow int1's phase-1 settling

**Failure.** One attempt of the noise resize raised OTA1's output load by
making the CMFB capacitors Cc = Cr 400 fF per side (from 98 fF), to lower the
sampled thermal noise. int1_step at ss_cold (schematic) then read
settle_ph1_ns = 113.8 ns, against 30.6 ns for the first cut. The phase-1 step
itself was fast (t90 7 ns), but a tail of about 0.6 mV decayed with a time
constant near 35 ns, far slower than the differential loop (crossover 26 MHz).

**Cause.** The tail came with the capacitor size alone. With the same larger
input pair and new loads but Cc = Cr = 98 fF, settle_ph1_ns was 36.8 ns. With
400 fF and the first cut's loads, it was 95.3 ns. In phase 1 each Cr is switched
across its Cc, so a fourfold Cr moves four times the charge onto cms and the
outputs, and the common-mode loop (crossover about 10 MHz in phase 1) settles it.
With the outputs 0.2 V apart, the two sides answer that common-mode step
unequally, which shows as a slow differential error. This mechanism was not
analysed beyond the two runs above.

**Fix.** Cc and Cr stay at 98 fF. The sampled thermal noise is lowered through
the input pair's gate capacitance instead (doc/notes/ota1-noise-resize.md).

The three figures come from int1_step at ss_cold on the schematic, each run with
`signoff sim` on a copy of signoff/docsdm.toml whose ota1 was the variant named.
