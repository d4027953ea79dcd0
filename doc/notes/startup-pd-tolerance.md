# startup: IB1 "not off" in power-down on the extracted bias

**Failure.** In the clean-clone CI run of 2026-12-20 (signoff/docsdm.toml, bias
from its own extraction) the startup deck stopped at ss_cold with "IB1 in
power-down is not off": IB1 read 110 nA at the start of the power-down window
(25 us), above 1 % of its 6.97 uA, so bias_start had no value there.

**Cause.** The solver's default tolerances, not the circuit: the same deck read
13 nA at tt on the extracted bias and 1 nA on the schematic, and 0.18 nA at tt
with reltol 1e-6 and abstol 1e-13.

**Fix.** `.option reltol=1e-6 abstol=1e-13` in benches/startup.sp. Rerun on the
extracted bias (signoff sim of startup): IB1 in power-down 0.59 nA at ss_cold,
0.18 nA at tt, 3.4 nA at ff_hot; start_us 1.18, 0.80 and 0.67 us; the three
runs took 9 s of CPU in all.
