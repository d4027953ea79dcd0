mod_dc: modulator on transistors, DC input, triangular-weighted mean of 128 bits
* Row dc_transfer: dcin in {-0.5, 0, +0.5} FS. dsm_core starts in power-down,
* PD falls at tpd, RQ rises at trq (interface.sp) in place of the wake logic and
* RUN follows through its drivers, then 32 settling cycles and 128 counted bits.
* benches/bitstream.py samples BS at each falling CLK edge after RUN and prints
* err_pctfs = 100*|mean - dcin| (% FS).
.option num_threads=1
.param dcin = 0
.include interface.sp
.include ../cells/int1.spice
.include ../cells/int2.spice
.include ../cells/dsm_core.spice

* Differential DC input x = dcin * 0.5 V around 0.9 V, 1 kohm per side.
VINP inp_s 0 {vcm_in + dcin*0.25}
RINP inp_s inp 1k
VINN inn_s 0 {vcm_in - dcin*0.25}
RINN inn_s inn 1k

VRQ rq 0 PWL(0 0 {trq} 0 {trq+0.5n} {vdd})
XDUT vdd vss inp inn vrefp vrefn clk pd rq bs run dsm_core
CBS bs 0 1p

.param tstop = {trq + (32 + 128 + 2)*tclk}
.csparam tclk = {tclk}
.csparam vdd = {vdd}
.save v(bs) v(run) v(clk) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(xdut.vocm)
.tran {tstep} {tstop}
.control
run
wrdata bs.txt v(bs) v(run) v(clk)

* RUN's delay after CLK's rising edge, and the kick when the integrators' reset
* opens: the largest |CM - VOCM| of either OTA and the largest |y1| over the
* first 2 cycles after RUN
let vh = vdd/2
let trun = -1
meas tran trun when v(run)=$&vh rise=1
if trun < 0
  echo "error: RUN never rose"
  quit 1
end
let tfrom = trun - tclk
let tto = trun + 2*tclk
meas tran tck when v(clk)=$&vh rise=1 td=$&tfrom
let run_delay_ns = (trun - tck)*1e9
let cm1 = (v(xdut.y1p) + v(xdut.y1n))/2 - v(xdut.vocm)
let cm2 = (v(xdut.y2p) + v(xdut.y2n))/2 - v(xdut.vocm)
let y1 = v(xdut.y1p) - v(xdut.y1n)
meas tran c1hi max cm1 from=$&trun to=$&tto
meas tran c1lo min cm1 from=$&trun to=$&tto
meas tran c2hi max cm2 from=$&trun to=$&tto
meas tran c2lo min cm2 from=$&trun to=$&tto
meas tran y1hi max y1 from=$&trun to=$&tto
meas tran y1lo min y1 from=$&trun to=$&tto
let kick = abs(c1hi)
if abs(c1lo) > kick
  let kick = abs(c1lo)
end
if abs(c2hi) > kick
  let kick = abs(c2hi)
end
if abs(c2lo) > kick
  let kick = abs(c2lo)
end
let kick_y1 = abs(y1hi)
if abs(y1lo) > kick_y1
  let kick_y1 = abs(y1lo)
end
let kick_cm_mv = kick*1000
let kick_y1_mv = kick_y1*1000
echo "run_delay_ns = $&run_delay_ns"
echo "kick_cm_mv = $&kick_cm_mv"
echo "kick_y1_mv = $&kick_y1_mv"
.endc
.end
