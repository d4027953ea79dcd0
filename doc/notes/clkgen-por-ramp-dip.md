# Power-on reset read as ending during the supply ramp

**Failure.** clkgen_por on the extracted clkgen and wake at the crossed corner
ff_cold_lv (ff, 1.62 V, -40 C) printed por_us = 5.08 us with por_vdd = 0.82 V,
and run_cycles_por = 64 (the count's cap), where the other corners read 14 to
22 us at the final supply and 32 cycles. run_early read 0.

**Cause.** The bench took the end of the reset as POR's first fall through half
the final supply (0.81 V). While the reset holds, POR follows VDD. With fast
transistors POR tracks VDD closely, and as VDD ramped through 0.81 V, POR rose
through the same level and dipped back across it by a few millivolts. A
waveform run of the same deck (POR, PN, RST and RQ written out) showed POR at
VDD from 5.5 us on and PN still charging, with RQ at 0 V throughout. The reset
had not ended. The bench counted from the dip, so run_cycles_por ran past its
cap, and run_early looked for an early RQ only up to 32 cycles after the dip
(about 17.6 us), well before the real end of the reset.

**Fix.** The bench now takes POR's last fall through half the final supply
(`fall=last`). After the real release POR stays low, so a dip during the ramp
no longer counts, and run_early's window reaches 32 cycles past the real end.
A new stand-in case in tests/test_clkgen_benches.py dips POR below the level at
5 us before its release at 12 us, and por_us must read 12 us. With the old
measure that case read 5 us and failed.
