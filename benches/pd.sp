pd: supply current of the IP in power-down (stretch row ipd_stretch, at 85 C)
* The whole modulator on transistors with PD held high and the clock running.
* Current is taken from a transient (a failed operating point would silently
* become one anyway): the mean VDD current over cycles 2-6, after the clock's
* first edges. The references' own current (the VCM/VOCM string stays on) is
* printed apart. The sinc3 decimator's gates sit behind their supply header
* (cells/dec.spice, R12), fed from the same VDD, with the bitstream and RUN from
* the modulator.
* The current is steady from the second cycle on: at ff_hot, 85 C, its means
* over 0.4-2.0 us and 16-17.6 us of a 20 us run were within 0.6 % of its mean
* over 15-20 us, while the decimator's switched supply VDDD was still drifting.
.option num_threads=1
.include interface.sp
.include ../cells/int1.spice
.include ../cells/int2.spice
.include ../cells/dsm_core.spice
.include ../cells/dsm.spice
.include ../cells/dec.spice
* Power-down for the whole run: this source replaces interface.sp's PD timing.
.param tpd = 1
VINP inp_s 0 {vcm_in}
RINP inp_s inp 1k
VINN inn_s 0 {vcm_in}
RINN inn_s inn 1k
XDUT vdd vss inp inn vrefp vrefn clk pd bs run dsm
CBS bs 0 1p
XDEC vdd vss pd clk run bs d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 dvalid dec
.tran {tstep} {6*tclk}
.meas tran ipd_avg avg i(VDD) from={2*tclk} to={6*tclk}
.meas tran ipd_ua param='-ipd_avg*1e6'
.meas tran iref_avg avg i(VREFP) from={2*tclk} to={6*tclk}
.meas tran iref_pd_ua param='-iref_avg*1e6'
* the decimator's switched supply, to show its header off
.meas tran vddd_v avg v(xdec.vddd) from={2*tclk} to={6*tclk}
.meas tran vddd_mv param='vddd_v*1000'
.end
