# clkgen: 1.7 uA of leakage in power-down at ff, 85 C

Seen in: `benches/clkgen_phase.sp` at ff_hot (schematic, plain ngspice run)
printed ipd_ua = 1.74; an operating point with PD high and CLK low gave the
same 1.73 uA. The modulator's whole analog power-down budget is 0.5 uA.

Cause: every PMOS had the minimum L = 0.15 um. In PD the B outputs are high
and the true outputs low, so each driver pair has one PMOS off with the full
supply across it. A one-device check at ff, 85 C, 1.98 V gave an off
pfet_01v8 leakage of 57 nA per um at L = 0.15 um, 1.4 nA at 0.18 um and
0.13 nA at 0.2 um (nfet_01v8 at 0.15 um: about 0.05 nA per um).

Fix: every PMOS in clkgen at L = 0.2 um except the always-on transmission
gates (no voltage across them at rest), the phase drivers' PMOS widened from
3.6 to 5.5 um to keep their edges (clkgen-complement-skew.md). clkgen_phase
at ff_hot now reads ipd_ua = 0.010.
