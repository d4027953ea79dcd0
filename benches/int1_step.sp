int1_step: first integrator's settling, loaded by the second, in both phases (R2, R11)
* int1 and int2 on transistors with the real bias, clock generator and dac; the
* comparator's decision is forced (D = 1, v = +1) so that y1 walks to -0.3 V in
* three cycles after RUN, then the largest step: x = +FS with v = -1 (y1 += 0.2 V).
* benches/settle.py prints settle_ph2_ns (the phase-2 step), settle_ph1_ns (the
* phase-1 recovery from Cs2's sampling load), settle_ns (the later) and each
* phase's t90 (slewing plus the first linear decade). 0.1 % of the step.
.option num_threads=1
.include interface.sp
.include ../cells/int1.spice
.include ../cells/int2.spice

XBIAS vdd vss pd vrefp vrefn ib1 ib2 vcm vocm bias
XCLK clk pd ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb ckc vdd vss clkgen
XI1 xp xn s1p s1n vcm vocm y1p y1n ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb run runb ib1 vdd vss int1
XI2 y1p y1n d2p d2n vcm vocm y2p y2n ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb run runb ib2 vdd vss int2
XDAC d db ph1 ph1b ph2 ph2b vrefp vrefn vcm s1p s1n d2p d2n vdd vss dac
* int2's output load: the comparator's input pair (estimate, a wire and two gates).
CY2P y2p vss 20f
CY2N y2n vss 20f

* Clock rising edges at tclk/2 + k*tclk. RUN and RUNB come from sources just
* after edge krun (the wake logic is not part of this bench), so cycle krun is
* the first to integrate: cycles 10-12 integrate -0.1 V each and the step cycle
* is 13. settle.py prints the held y1 before the step (y1_start_v).
.param krun = 10
.param kstep = {krun + 3}
.param trun = {tclk/2 + krun*tclk + 2n}
VRUN run 0 PWL(0 0 {trun} 0 {trun+0.5n} {vdd})
VRUNB runb 0 PWL(0 {vdd} {trun} {vdd} {trun+0.5n} 0)
.param tk = {tclk/2 + kstep*tclk}
* x: 0 until 50 ns before the step cycle's phase 1, then +FS (0.5 V diff), 1 ns edge.
VXP xp_s 0 PWL(0 {vcm_in} {tk-50n} {vcm_in} {tk-49n} {vcm_in+0.25})
RXP xp_s xp 1k
VXN xn_s 0 PWL(0 {vcm_in} {tk-50n} {vcm_in} {tk-49n} {vcm_in-0.25})
RXN xn_s xn 1k
* D: 1 (v = +1) until the step cycle's phase 1, then 0 (v = -1): the forced decision.
VD d_s 0 PWL(0 {vdd} {tk+100n} {vdd} {tk+101n} 0)
RD d_s d 100
VDB db_s 0 PWL(0 0 {tk+100n} 0 {tk+101n} {vdd})
RDB db_s db 100

.param tstop = {tk + 2*tclk}
.save v(y1p) v(y1n) v(ph1e) v(ph2e)
.tran {tstep} {tstop}
.control
run
let y1 = v(y1p) - v(y1n)
wrdata y1.txt y1 v(ph1e) v(ph2e)
.endc
.end
