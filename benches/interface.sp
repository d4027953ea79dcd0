* interface.sp: the conditions around docsdm that every modulator deck shares
* (architecture section 5). Included by decks; not a cell.
*
* References: bandgap-derived, independent of VDD, each through 20 ohm of
* source impedance. FS is 0.5 V differential (VREFP - VREFN).
* Input common mode 0.9 V through 1 kohm per side (the deck sets the signal).
* Clock 2.56 MHz, 50 %, 1 ns edges, through 100 ohm.
* PD starts high (power-down) and falls at tpd; decks count from RUN.
*
* Deck parameters used here: vdd (the corner's), tpd.
.param fclk = 2.56e6
.param tclk = {1/fclk}
.param vrefp_v = 1.15
.param vrefn_v = 0.65
.param vcm_in = 0.9
.param tpd = 1u

VDD vdd 0 {vdd}
VSS vss 0 0

VREFP vrefp_s 0 {vrefp_v}
RVREFP vrefp_s vrefp 20
VREFN vrefn_s 0 {vrefn_v}
RVREFN vrefn_s vrefn 20

* Clock: rises at tclk/2 so that the first whole cycle starts after tpd.
VCLK clk_s 0 PULSE(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
RCLK clk_s clk 100

* Power-down: high until tpd, falling in 10 ns.
VPD pd_s 0 PWL(0 {vdd} {tpd} {vdd} {tpd+10n} 0)
RPD pd_s pd 100

* Time step (largest internal step; ngspice takes min(tstep, tstop/50)): 5 ns.
* Edges are resolved by the sources' breakpoints and truncation-error control;
* at 5 ns the held y1 and y2 agree with a 1 ns run within 0.1 mV, at half its
* cost (doc/notes/timestep.md); 0.5 ns cost 3 s a modulator cycle.
.param tstep = 5n
* Gear integration: with the trapezoidal rule, 5 ns steps rang point to point
* (+-0.3 mV on y1 for 150 ns after each step, doc/notes/trap-ringing.md).
.option method=gear
