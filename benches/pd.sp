pd: supply current of the IP in power-down (stretch row ipd_stretch, at 85 C)
* The whole modulator on transistors with PD high and the clock running, then
* PD released just before a CLK rise. The sinc3 decimator's gates sit behind
* their supply header with their output isolation (cells/dec.spice), fed from
* the same VDD, with the bitstream from the modulator.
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

* PD falls 20 ns (50 %) before CLK's rise at 6.5 cycles: this replaces
* interface.sp's PD timing.
.param tpd = {6.5*tclk - 25n}

* The decimator's RUN from a source, rising 10 ns after the next CLK rise. In
* the chip RUN rises on the 32nd: the edges between repeat the synchronous
* reset of the first one with VDDD up, so this checks the same boundary, with
* fewer reset edges, in 3 cycles in place of 33.
.param trun = {7.5*tclk + 10n}
.param tstop = {9*tclk}
VRUN rundec_s 0 PWL(0 0 {trun} 0 {trun + 1n} {vdd})
RRUN rundec_s rundec 100

VINP inp_s 0 {vcm_in}
RINP inp_s inp 1k
VINN inn_s 0 {vcm_in}
RINN inn_s inn 1k
XDUT vdd vss inp inn vrefp vrefn clk pd bs run dsm
CBS bs 0 1p
XDEC vdd vss pd clk rundec bs d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 dvalid dec

* Leakage of 10 Mohm on every output from a supply of its own at VDD's level
* (0.18 uA at 1.8 V): a floating output follows it up, a driven one stays
* within a few mV of VSS.
VLK vlk 0 {vdd}
RLK0 vlk d0 10meg
RLK1 vlk d1 10meg
RLK2 vlk d2 10meg
RLK3 vlk d3 10meg
RLK4 vlk d4 10meg
RLK5 vlk d5 10meg
RLK6 vlk d6 10meg
RLK7 vlk d7 10meg
RLK8 vlk d8 10meg
RLK9 vlk d9 10meg
RLK10 vlk d10 10meg
RLK11 vlk d11 10meg
RLK12 vlk d12 10meg
RLK13 vlk d13 10meg
RLK14 vlk d14 10meg
RLK15 vlk d15 10meg
RLKV vlk dvalid 10meg

* receiving inverter on DVALID, the kit's inv_1 devices (0.65 and 1.0 um)
VRX vrx 0 {vdd}
XRXN rxo dvalid vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XRXP rxo dvalid vrx vrx sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
CRX rxo 0 2f

.csparam tclk = {tclk}
.csparam tpd = {tpd}
.csparam trun = {trun}
.csparam tstop = {tstop}
.csparam vdd = {vdd}
.save v(pd) v(rundec) v(xdec.vddd) i(VDD) i(VREFP) i(VREFN) i(VRX)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11)
+ v(d12) v(d13) v(d14) v(d15) v(dvalid)
.tran {tstep} {tstop}
.control
run
let t0 = 2*tclk
let t1 = 6*tclk
let vh = vdd/2

* Currents in power-down; a measure that fails leaves a value beyond its limit.
let ipd_avg = -1
let irefp_avg = -1
let irefn_avg = 1
let irx_avg = -1
let vddd_v = 9
meas tran ipd_avg avg i(VDD) from=$&t0 to=$&t1
meas tran irefp_avg avg i(VREFP) from=$&t0 to=$&t1
meas tran irefn_avg avg i(VREFN) from=$&t0 to=$&t1
meas tran irx_avg avg i(VRX) from=$&t0 to=$&t1
meas tran vddd_v avg v(xdec.vddd) from=$&t0 to=$&t1
let ipd_ua = -ipd_avg*1e6
let irefp_pd_ua = -irefp_avg*1e6
let irefn_pd_ua = irefn_avg*1e6
let iref_pd_ua = abs(irefp_pd_ua)
if abs(irefn_pd_ua) > iref_pd_ua
  let iref_pd_ua = abs(irefn_pd_ua)
end
let irx_pd_na = -irx_avg*1e9
let vddd_mv = vddd_v*1000

* PD's release and RUN's rise, or the wake figures mean nothing
let tfall = -1
let trise = -1
meas tran tfall when v(pd)=$&vh fall=1
meas tran trise when v(rundec)=$&vh rise=1
let tend = time[length(time) - 1]
let decided = 1
if tfall < t1 or trise < tfall or tend < tstop - 1n
  echo "error: PD's release or RUN's rise is missing from the run"
  let decided = 0
end

* worst output level in PD, and from PD's release to the end, a cycle past RUN
let out_pd = 0
let out_wake = 0
foreach node d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 dvalid
  let level = 9
  meas tran level max v($node) from=$&t0 to=$&t1
  if level > out_pd
    let out_pd = level
  end
  if decided > 0
    let level = 9
    meas tran level max v($node) from=$&tfall to=$&tend
    if level > out_wake
      let out_wake = level
    end
  end
end
let dout_pd_mv = out_pd*1000
let dout_wake_mv = out_wake*1000
let irx_wake_na = 1e6
if decided > 0
  let irx_wake = -1
  meas tran irx_wake avg i(VRX) from=$&tfall to=$&tend
  let irx_wake_na = -irx_wake*1e9
else
  let dout_wake_mv = 9999
end

* Currents in PD, each the mean over cycles 2-6:
*   ipd_ua       from VDD: analog, wake, the decimator's header and isolation
*   irefp_pd_ua  out of VREFP
*   irefn_pd_ua  into VREFN
*   iref_pd_ua   the larger of the two, as a magnitude
*   irx_pd_na    the receiving inverter on DVALID, from its own supply
* The IP's whole power-down current is ipd_ua + iref_pd_ua: a current through
* the string leaves VREFP and enters VREFN, one current, counted once. The
* receiver and the outputs' leakage hang on supplies of their own, outside
* every figure but irx_pd_na and irx_wake_na.
echo "ipd_ua = $&ipd_ua"
echo "irefp_pd_ua = $&irefp_pd_ua"
echo "irefn_pd_ua = $&irefn_pd_ua"
echo "iref_pd_ua = $&iref_pd_ua"
echo "vddd_mv = $&vddd_mv"
echo "dout_pd_mv = $&dout_pd_mv"
echo "dout_wake_mv = $&dout_wake_mv"
echo "irx_pd_na = $&irx_pd_na"
echo "irx_wake_na = $&irx_wake_na"
.endc
.end
