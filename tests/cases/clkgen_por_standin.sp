* clkgen_por_standin: known-answer stand-in for benches/clkgen_por.sp.
* Not a design: ideal sources in place of clkgen and wake. Wake's internal node
* POR (read by the bench as v(xwake.por)) is high from 1 us and falls with its
* 50 % point at 12.0 us.
* The bench's clock rises (50 %) at tclk/2 + 0.5 ns + k*tclk; the first rise
* after 12 us is k = 31, the 32nd is k = 62 at 24.4146 us. RQ rises (50 %) at
* 24.5005 us: por_us = 12, por_vdd = the final supply, run_early = 0,
* run_cycles_por = 32.
.subckt clkgen CLK PD PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB CKC VDD VSS
RL1 PH1 VSS 1k
RL2 PH1B VSS 1k
RL3 PH1E VSS 1k
RL4 PH1EB VSS 1k
RL5 PH2 VSS 1k
RL6 PH2B VSS 1k
RL7 PH2E VSS 1k
RL8 PH2EB VSS 1k
RL9 CKC VSS 1k
.ends clkgen

.subckt wake CLK PD RQ VDD VSS
.param trun = 24.5u
.param tpor = 12u
VPOR POR VSS PWL(0 0 1u 0 1.001u {vdd} {tpor-0.5n} {vdd} {tpor+0.5n} 0)
VRQ RQ VSS PWL(0 0 {trun} 0 {trun+1n} {vdd})
.ends wake
