agree_tr: modulator on transistors for the model's agreement, -3 dBFS sine at fs/256
* The transistor side of model_agree: model/run.tcl writes this deck with the
* corner's header and netlist, samples x at each phase-1 end and the held y1
* from the record (model/peak.py) and drives the model with the same x.
.option num_threads=1
.include interface.sp
* Evaluate every device at every time point. With device bypass, int1's steps
* here took a 0.18 mV constant and 0.14 mV rms of scatter, and the decisions
* parted from the run without it after 39 cycles at ss_hot.
.option bypass=0
.include ../cells/int1.spice
.include ../cells/int2.spice
.include ../cells/dsm_core.spice

* x = 0.708 FS (-3 dBFS) * 0.5 V sine at fs/256, around 0.9 V, 1 kohm per side
.param ain = {0.5*10**(-3/20)}
.param fin = {fclk/256}
VINP inp_s 0 SIN({vcm_in} {ain/2} {fin})
RINP inp_s inp 1k
VINN inn_s 0 SIN({vcm_in} {-ain/2} {fin})
RINN inn_s inn 1k

VRQ rq 0 PWL(0 0 {trq} 0 {trq+0.5n} {vdd})
XDUT vdd vss inp inn vrefp vrefn clk pd rq bs run dsm_core
CBS bs 0 1p

* RUN from RQ at trq, then 32 settling and 256 counted cycles; the last counted
* y1 is held in the phase 1 after them
.param tstop = {trq + (32 + 256 + 2)*tclk}
.save v(inp) v(inn) v(xdut.y1p) v(xdut.y1n) v(xdut.ph1e) v(run) v(xdut.y2p) v(xdut.y2n)
.tran {tstep} {tstop}
.control
run
let y1 = v(xdut.y1p) - v(xdut.y1n)
let x = v(inp) - v(inn)
let y2 = v(xdut.y2p) - v(xdut.y2n)
wrdata agree.txt y1 x v(xdut.ph1e) v(run) y2
.endc
.end
