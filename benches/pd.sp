pd: supply current of the IP in power-down (stretch row ipd_stretch, at 85 C)
* The whole modulator on transistors with PD held high and the clock running.
* Current is taken from a transient (a failed operating point would silently
* become one anyway): the mean VDD current over 5 us after 15 us. The
* references' own current (the VCM/VOCM string stays on) is printed apart.
* The sinc3 decimator is not here yet (signoff/pending says so).
.option num_threads=1
.include interface.sp
.include ../cells/int1.spice
.include ../cells/int2.spice
.include ../cells/dsm.spice
* Power-down for the whole run: this source replaces interface.sp's PD timing.
.param tpd = 1
VINP inp_s 0 {vcm_in}
RINP inp_s inp 1k
VINN inn_s 0 {vcm_in}
RINN inn_s inn 1k
XDUT vdd vss inp inn vrefp vrefn clk pd bs run dsm
CBS bs 0 1p
.tran {tstep} 20u
.meas tran ipd_avg avg i(VDD) from=15u to=20u
.meas tran ipd_ua param='-ipd_avg*1e6'
.meas tran iref_avg avg i(VREFP) from=15u to=20u
.meas tran iref_pd_ua param='-iref_avg*1e6'
.end
