coef: loop coefficients a1, b1, a2, b2 on transistors from per-cycle steps (R3)
* int1, int2, the comparator and the dac with the real bias and clock generator;
* x is a +-0.3 FS square wave (12 cycles a period, edges in phase 2), so x, y1 and
* v all vary. benches/coef.py fits the per-cycle changes of the held y1 and y2
* against x, y1 and the decisions v, and prints a1, b1, a2, b2 and coef_err_pct
* (the exactness of b1 = a1 and b2 = 2*a1*a2 in charge).
.option num_threads=1
.include interface.sp
* Evaluate every device at every time point. With device bypass, int1's steps
* scattered by 0.13 mV rms and a1 by 0.5 % from one netlist to the next.
.option bypass=0
.include ../cells/int1.spice
.include ../cells/int2.spice

XBIAS vdd vss pd vrefp vrefn ib1 ib2 vcm vocm bias
XCLK clk pd ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb ckc vdd vss clkgen
* RUN and RUNB from sources at trq (interface.sp): the wake logic is not part of this bench
VRUN run 0 PWL(0 0 {trq} 0 {trq+0.5n} {vdd})
VRUNB runb 0 PWL(0 {vdd} {trq} {vdd} {trq+0.5n} 0)
XI1 xp xn s1p s1n vcm vocm y1p y1n ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb run runb ib1 vdd vss int1
XI2 y1p y1n d2p d2n vcm vocm y2p y2n ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb run runb ib2 vdd vss int2
XCMP y2p y2n ckc run q qb vdd vss cmp
XDAC q qb ph1 ph1b ph2 ph2b vrefp vrefn vcm s1p s1n d2p d2n vdd vss dac
* Q's load: the top level's bitstream buffer (estimate, one small inverter).
CQ q vss 5f

* x = +-0.3 FS = +-0.15 V differential, switching in the middle of phase 2.
VXP xp_s 0 PULSE({vcm_in-0.075} {vcm_in+0.075} {1.25*tclk} 1n 1n {6*tclk-1n} {12*tclk})
RXP xp_s xp 1k
VXN xn_s 0 PULSE({vcm_in+0.075} {vcm_in-0.075} {1.25*tclk} 1n 1n {6*tclk-1n} {12*tclk})
RXN xn_s xn 1k

* 4 cycles skipped and 25 read after RUN
.param tstop = {trq + (4 + 25 + 3)*tclk}
.save v(y1p) v(y1n) v(y2p) v(y2n) v(ph1) v(xp) v(xn) v(q) v(run)
* Cap the step at 1 ns: at the 5 ns cap of interface.sp, with every block but
* the comparator extracted, the comparator's latched decision jumped to the
* other state in one 0.7 ns step at the end of phase 1 at ss_cold, for small y2
* (doc/notes/coef-latch-step.md).
.tran {tstep} {tstop} 0 1n
.control
run
let y1 = v(y1p) - v(y1n)
let y2 = v(y2p) - v(y2n)
let x = v(xp) - v(xn)
wrdata coef.txt y1 y2 v(ph1) x v(q) v(run)
.endc
.end
