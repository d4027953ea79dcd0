mod_dc_whole: mod_dc on the whole modulator, wake included
* The same input, count and figures as mod_dc, with RUN from wake's own
* flip-flop 32 cycles after PD falls in place of the RQ source: the two decks
* side by side show whether dsm_core with RQ from a source converts as the chip.
.option num_threads=1
.param dcin = 0
.include interface.sp
.include ../cells/int1.spice
.include ../cells/int2.spice
.include ../cells/dsm_core.spice
.include ../cells/dsm.spice

* Differential DC input x = dcin * 0.5 V around 0.9 V, 1 kohm per side.
VINP inp_s 0 {vcm_in + dcin*0.25}
RINP inp_s inp 1k
VINN inn_s 0 {vcm_in - dcin*0.25}
RINN inn_s inn 1k

XDUT vdd vss inp inn vrefp vrefn clk pd bs run dsm
CBS bs 0 1p

* RUN rises on the 32nd CLK rising edge after PD falls
.param tstop = {tpd + (33 + 32 + 128 + 2)*tclk}
.csparam tclk = {tclk}
.csparam vdd = {vdd}
.save v(bs) v(run) v(clk) v(xdut.xcore.y1p) v(xdut.xcore.y1n) v(xdut.xcore.y2p) v(xdut.xcore.y2n) v(xdut.xcore.vocm)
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
let cm1 = (v(xdut.xcore.y1p) + v(xdut.xcore.y1n))/2 - v(xdut.xcore.vocm)
let cm2 = (v(xdut.xcore.y2p) + v(xdut.xcore.y2n))/2 - v(xdut.xcore.vocm)
let y1 = v(xdut.xcore.y1p) - v(xdut.xcore.y1n)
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
