* wake_standin: known-answer stand-in for the wake bench's measurements.
* Not a design: ideal sources in place of dsm_core and wake, with levels and
* edges at chosen times. CLK (benches/interface.sp, no load) crosses 50 % rising
* at tclk/2 + 0.5 ns + k*tclk; PD falls at tpd = 1 us.
*   RQ rises (50 %) trq_delay after CLK rise k = 34, RUN run_delay after it.
*   IB1 ramps from 0 at 1 us to 0.63 V at 3 us, then holds; the other bias
*   nodes hold their level throughout.
*   OTA1's output CM is cm1_early above VOCM until tcm1 and cm1_late after it;
*   OTA2's is cm2_late (both from the start, outputs 0.2 V apart).
*   VCM and VOCM sit vcm_off and vocm_off from 0.9 V and 0.8 V.
.param trq_delay = 10n
.param run_delay = 1n
.param cm1_early = 25m
.param cm1_late = 4m
.param tcm1 = {55*tclk}
.param cm2_late = -3m
.param vcm_off = 5m
.param vocm_off = -3m
.param tq = {tclk/2 + 0.5n + 34*tclk + trq_delay}
.subckt dsm_core VDD VSS INP INN VREFP VREFN CLK PD RQ BS RUN
VVCM vcm 0 {0.9 + vcm_off}
VVOCM vocm 0 {0.8 + vocm_off}
VIB1 ib1 0 PWL(0 0 1u 0 3u 0.63)
VIB2 ib2 0 0.64
VY1P y1p vocm PWL(0 {0.1 + cm1_early} {tcm1} {0.1 + cm1_early} {tcm1 + 1n} {0.1 + cm1_late})
VY1N y1n vocm PWL(0 {-0.1 + cm1_early} {tcm1} {-0.1 + cm1_early} {tcm1 + 1n} {-0.1 + cm1_late})
VY2P y2p vocm {0.1 + cm2_late}
VY2N y2n vocm {-0.1 + cm2_late}
XI1 xi1
XI2 xi2
VRUN RUN 0 PWL(0 0 {tq + run_delay - 0.1n} 0 {tq + run_delay + 0.1n} {vdd})
RBS BS 0 1k
.ends dsm_core
.subckt xi1
XOTA vbcm_1
.ends xi1
.subckt xi2
XOTA vbcm_2
.ends xi2
.subckt vbcm_1
VB vbcm 0 0.79
.ends vbcm_1
.subckt vbcm_2
VB vbcm 0 0.64
.ends vbcm_2
.subckt dsm VDD VSS INP INN VREFP VREFN CLK PD BS RUN
XCORE VDD VSS INP INN VREFP VREFN CLK PD RQ BS RUN dsm_core
VRQ RQ 0 PWL(0 0 {tq - 0.1n} 0 {tq + 0.1n} {vdd})
.ends dsm
