# clkgen: complement outputs lagged their true outputs at ss_cold

Seen in: `benches/clkgen_phase.sp` at ss_cold (schematic, plain ngspice run):
bskew_ns = 0.36, against about 0.3 ns wanted for the transmission gates.

Cause: each tap (E, L) was the output of a long-channel (L = 1 um) inverter.
The true path loads the tap with one small inverter; the complement path loads
it with the driver's whole gate through an always-on transmission gate, so the
weak tap itself was slower on the complement path, and more so at the slow
cold corner.

Fix: each delay stage is one long-channel inverter followed by a strong
minimum-length inverter, which drives the tap; the driver pairs went to
1.2/3.6 um (NMOS/PMOS) to bring rise and fall closer, and the non-overlap
delay's long inverter went to L = 3 um to keep the gap above 1 ns at ff_cold.

The skew came back (0.32 ns at ss_cold) when every PMOS went to L = 0.2 um
for leakage (clkgen-pd-leakage.md): the PMOS-driven edges (PHx rising, PHxB
rising) fell behind the NMOS-driven ones. The driver PMOS went to 5.5/0.2 um.
Final cell (schematic, plain ngspice runs of clkgen_phase): bskew_ns = 0.16 at
tt, 0.12 at ss_cold, 0.09 at ff_cold; nonoverlap_ns = 1.67 at ff_cold.
