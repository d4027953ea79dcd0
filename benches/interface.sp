* interface: conditions that every modulator deck shares
.param fclk = 2.56e6
.param tclk = {1/fclk}
.param vrefp_v = 1.15
.param vrefn_v = 0.65
.param vcm_in = 0.9
.param tpd = 1u

VDD vdd 0 {vdd}
VSS vss 0 0

* references, bandgap-derived and independent of VDD, through 20 ohm
VREFP vrefp_s 0 {vrefp_v}
RVREFP vrefp_s vrefp 20
VREFN vrefn_s 0 {vrefn_v}
RVREFN vrefn_s vrefn 20

* clock, 50 %, 1 ns edges through 100 ohm; the first whole cycle starts after tpd
VCLK clk_s 0 PULSE(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
RCLK clk_s clk 100

* power-down until tpd, falling in 10 ns
VPD pd_s 0 PWL(0 {vdd} {tpd} {vdd} {tpd+10n} 0)
RPD pd_s pd 100

* RUN's flip-flop output for the decks that leave the wake logic out. RQ rises
* 10 ns after CLK's rising edge krq, as wake's flip-flop does in the whole dsm at
* tt (18.5 ns at ss_cold). Edge 16 comes 13.9 cycles after PD falls: the bias,
* VCM, VOCM and both OTAs are within 1 mV of their level at RUN after at most
* 9.4 cycles (wake bench, ss_cold and ss_hot), so RQ waits 1.5 times that, not
* the chip's 32 cycles.
.param krq = 16
.param trq = {tclk/2 + krq*tclk + 10n}

* Cap the internal step at 5 ns: held y1 and y2 agree with a 1 ns cap within
* 0.1 mV at half the cost (doc/notes/timestep.md).
.param tstep = 5n

* Integrate with Gear: the trapezoidal rule rang at 5 ns steps
* (doc/notes/trap-ringing.md). KLU and device bypass cut the cost of a cycle
* (doc/notes/run-budget.md); never use this file in a .noise deck, which KLU breaks.
.option method=gear klu bypass=1
