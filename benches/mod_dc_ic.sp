mod_dc_ic: modulator from a disturbed start, DC input
* As mod_dc (dsm_core, RQ from a source at trq), but every OTA node starts 0.4 V
* away from its operating level (.ic, released at t = 0 while PD is high). The
* reset until RUN must erase it: the mean must equal mod_dc's from reset within
* 0.2 % FS.
.option num_threads=1
.param dcin = 0
.include interface.sp
.include ../cells/int1.spice
.include ../cells/int2.spice
.include ../cells/dsm_core.spice

VINP inp_s 0 {vcm_in + dcin*0.25}
RINP inp_s inp 1k
VINN inn_s 0 {vcm_in - dcin*0.25}
RINN inn_s inn 1k

VRQ rq 0 PWL(0 0 {trq} 0 {trq+0.5n} {vdd})
XDUT vdd vss inp inn vrefp vrefn clk pd rq bs run dsm_core
CBS bs 0 1p

* both OTAs: outputs and summing nodes split by 0.8 V, inner nets 0.4 V off
.ic v(xdut.y1p)=1.2 v(xdut.y1n)=0.4 v(xdut.y2p)=0.4 v(xdut.y2n)=1.2
+ v(xdut.xi1.sump)=1.3 v(xdut.xi1.sumn)=0.5 v(xdut.xi2.sump)=0.5 v(xdut.xi2.sumn)=1.3
+ v(xdut.xi1.xota.cms)=1.0 v(xdut.xi1.xota.cmc)=1.0 v(xdut.xi2.xota.cms)=0.2 v(xdut.xi2.xota.cmc)=0.2
+ v(xdut.xi1.xota.tail)=0.7 v(xdut.xi2.xota.tail)=0.7
+ v(xdut.xi1.xota.fp)=1.0 v(xdut.xi1.xota.fn)=1.0 v(xdut.xi2.xota.fp)=1.0 v(xdut.xi2.xota.fn)=1.0
+ v(xdut.xi1.xota.sp)=0.65 v(xdut.xi1.xota.sn)=0.65 v(xdut.xi2.xota.sp)=0.65 v(xdut.xi2.xota.sn)=0.65

.param tstop = {trq + (32 + 128 + 2)*tclk}
.save v(bs) v(run) v(clk)
.tran {tstep} {tstop}
.control
run
wrdata bs.txt v(bs) v(run) v(clk)
.endc
.end
