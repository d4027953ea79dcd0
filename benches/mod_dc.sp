mod_dc: whole modulator on transistors, DC input, triangular-weighted mean of 128 bits
* Row dc_transfer: dcin in {-0.5, 0, +0.5} FS. The modulator starts in power-down,
* PD falls at tpd, RUN rises 32 cycles later (reset until then), then 32 settling
* cycles and 128 counted bits. benches/bitstream.py samples BS at each falling
* CLK edge after RUN and prints err_pctfs = 100*|mean - dcin| (% FS).
.option num_threads=1
.param dcin = 0
.include interface.sp
.include ../cells/int1.spice
.include ../cells/int2.spice
.include ../cells/dsm.spice

* Differential DC input x = dcin * 0.5 V around 0.9 V, 1 kohm per side.
VINP inp_s 0 {vcm_in + dcin*0.25}
RINP inp_s inp 1k
VINN inn_s 0 {vcm_in - dcin*0.25}
RINN inn_s inn 1k

XDUT vdd vss inp inn vrefp vrefn clk pd bs run dsm
CBS bs 0 1p

.param tstop = {tpd + (32 + 32 + 128 + 2)*tclk}
.save v(bs) v(run) v(clk)
.tran {tstep} {tstop}
.control
run
wrdata bs.txt v(bs) v(run) v(clk)
.endc
.end
