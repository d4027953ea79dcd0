mod_sine: whole modulator on transistors, -3 dBFS sine at fs/256 over 256 cycles
* Row main_tt (gain_err_pctfs) and idd (idd_ma). After RUN and 32 settling
* cycles, 256 bits are weighted by the 128-tap triangle, DC and the fundamental
* at fs/256 are fitted by least squares and the amplitude divided by the
* triangle's gain at fs/256 (R1, benches/bitstream.py). idd_ma is the mean VDD
* current over the 256 counted cycles (references apart).
.option num_threads=1
.include interface.sp
.include ../cells/int1.spice
.include ../cells/int2.spice
.include ../cells/dsm_core.spice
.include ../cells/dsm.spice

* x = 0.708 FS (-3 dBFS) * 0.5 V sine at fs/256 = 10 kHz, around 0.9 V, 1 kohm per side.
.param ain = {0.5*10**(-3/20)}
.param fin = {fclk/256}
VINP inp_s 0 SIN({vcm_in} {ain/2} {fin})
RINP inp_s inp 1k
VINN inn_s 0 SIN({vcm_in} {-ain/2} {fin})
RINN inn_s inn 1k

XDUT vdd vss inp inn vrefp vrefn clk pd bs run dsm
CBS bs 0 1p

* RUN rises 32 cycles after PD falls; the counted cycles start 32 later.
.param tcount = {tpd + 66*tclk}
.param tstop = {tpd + (32 + 32 + 256 + 6)*tclk}
.save v(bs) v(run) v(clk) i(VDD) i(VREFP) v(xdut.xcore.y1p) v(xdut.xcore.y1n) v(xdut.xcore.y2p) v(xdut.xcore.y2n)
.tran {tstep} {tstop}
.csparam tcount = {tcount}
.csparam tcend = {tcount + 256*tclk}
.control
run
meas tran idd_avg avg i(VDD) from=$&tcount to=$&tcend
meas tran iref_avg avg i(VREFP) from=$&tcount to=$&tcend
let idd_ma = -idd_avg*1000
let iref_ua = -iref_avg*1e6
print idd_ma
print iref_ua
let y1 = v(xdut.xcore.y1p) - v(xdut.xcore.y1n)
let y2 = v(xdut.xcore.y2p) - v(xdut.xcore.y2n)
wrdata bs.txt v(bs) v(run) v(clk)
wrdata y.txt y1 y2
.endc
.end
