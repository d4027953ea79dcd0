wake: start of conversion and the OTAs' output common modes after RUN
.option num_threads=1
.include interface.sp
.include ../cells/int1.spice
.include ../cells/int2.spice
.include ../cells/dsm_core.spice
.include ../cells/dsm.spice
VINP inp_s 0 {vcm_in}
RINP inp_s inp 1k
VINN inn_s 0 {vcm_in}
RINN inn_s inn 1k
XDUT vdd vss inp inn vrefp vrefn clk pd bs run dsm
CBS bs 0 1p

* RUN near 34.5 cycles from the start, then 48 checked cycles and 1.5 to spare
.param tstop = {tpd + 84*tclk}
.csparam tstop = {tstop}
.csparam tpd = {tpd}
.csparam tclk = {tclk}
.csparam vdd = {vdd}
.csparam vcm_design = {vrefp_v - 0.5*(vrefp_v - vrefn_v)}
.csparam vocm_design = {vrefp_v - 0.7*(vrefp_v - vrefn_v)}
.save v(clk) v(xdut.rq) v(run) v(xdut.xcore.y1p) v(xdut.xcore.y1n) v(xdut.xcore.y2p) v(xdut.xcore.y2n)
+ v(xdut.xcore.vocm) v(xdut.xcore.vcm) v(xdut.xcore.ib1) v(xdut.xcore.ib2)
+ v(xdut.xcore.xi1.xota.vbcm) v(xdut.xcore.xi2.xota.vbcm)
.tran {tstep} {tstop}
.control
run
let vh = vdd/2
let cm1 = (v(xdut.xcore.y1p) + v(xdut.xcore.y1n))/2 - v(xdut.xcore.vocm)
let cm2 = (v(xdut.xcore.y2p) + v(xdut.xcore.y2n))/2 - v(xdut.xcore.vocm)

* RUN's edge, and the CLK edge before it
let trun = -1
meas tran trun when v(run)=$&vh rise=1
if trun < 0
  echo "error: RUN never rose"
  echo "cm_cycles = 999"
  quit 1
end
let tfrom = trun - tclk
meas tran tck when v(clk)=$&vh rise=1 td=$&tfrom
meas tran trq when v(xdut.rq)=$&vh rise=1
let rq_delay_ns = (trq - tck)*1e9
let run_delay_ns = (trun - tck)*1e9
let run_cycles_dsm = (trun - tpd)/tclk

* checks at each phase-1 end, 5 ns before CLK falls, where the charge is held:
* before RUN for readiness, then 48 after it
let k0 = floor(tpd/tclk) + 1
let kr = floor(trun/tclk) + 1
let kend = kr + 47
let tlast = kend*tclk - 5e-9
if tlast > tstop
  echo "error: the run ends before the last check"
  echo "cm_cycles = 999"
  quit 1
end

* levels at the last check before RUN
let tref = (kr - 1)*tclk - 5e-9
meas tran r1 find v(xdut.xcore.ib1) at=$&tref
meas tran r2 find v(xdut.xcore.ib2) at=$&tref
meas tran r3 find v(xdut.xcore.vcm) at=$&tref
meas tran r4 find v(xdut.xcore.vocm) at=$&tref
meas tran r5 find v(xdut.xcore.xi1.xota.vbcm) at=$&tref
meas tran r6 find v(xdut.xcore.xi2.xota.vbcm) at=$&tref
meas tran r7 find cm1 at=$&tref
meas tran r8 find cm2 at=$&tref

* VCM and VOCM at that check against the string's taps (5 and 7 of 10 units
* from VREFP). Read them there, not at RUN's edge: RUN rises as phase 1 starts,
* when the top plates' switches kick both taps.
let vcm_err_mv = abs(r3 - vcm_design)*1000
let vocm_err_mv = abs(r4 - vocm_design)*1000

* readiness: the check after the last one before RUN with any level more than
* 1 mV from its level just before RUN
let tready = tpd
let before = 0
let k = k0
while k < kr
  let tk = k*tclk - 5e-9
  meas tran a1 find v(xdut.xcore.ib1) at=$&tk
  meas tran a2 find v(xdut.xcore.ib2) at=$&tk
  meas tran a3 find v(xdut.xcore.vcm) at=$&tk
  meas tran a4 find v(xdut.xcore.vocm) at=$&tk
  meas tran a5 find v(xdut.xcore.xi1.xota.vbcm) at=$&tk
  meas tran a6 find v(xdut.xcore.xi2.xota.vbcm) at=$&tk
  meas tran a7 find cm1 at=$&tk
  meas tran a8 find cm2 at=$&tk
  let off = 0
  if abs(a1 - r1) > 1e-3 or abs(a2 - r2) > 1e-3 or abs(a3 - r3) > 1e-3 or abs(a4 - r4) > 1e-3
    let off = 1
  end
  if abs(a5 - r5) > 1e-3 or abs(a6 - r6) > 1e-3 or abs(a7 - r7) > 1e-3 or abs(a8 - r8) > 1e-3
    let off = 1
  end
  if off > 0
    let tready = tk + tclk
  end
  if abs(a7) > before
    let before = abs(a7)
  end
  if abs(a8) > before
    let before = abs(a8)
  end
  let k = k + 1
end
let ready_cycles = (tready - tpd)/tclk

* Settling after RUN: cm_cycles runs to the last check with either CM more than
* 10 mV from VOCM, so a CM still out at the end reads the whole window (48).
let worst = 0
let kick = 0
let steady1 = 0
let steady2 = 0
let k = kr
while k <= kend
  let tk = k*tclk - 5e-9
  meas tran e1 find cm1 at=$&tk
  meas tran e2 find cm2 at=$&tk
  let cm1_end_mv = e1*1000
  let cm2_end_mv = e2*1000
  let e1 = abs(e1)
  let e2 = abs(e2)
  if e1 > kick
    let kick = e1
  end
  if e2 > kick
    let kick = e2
  end
  if e1 > 0.01 or e2 > 0.01
    let worst = (tk - trun)/tclk
  end
  if k > kend - 8
    if e1 > steady1
      let steady1 = e1
    end
    if e2 > steady2
      let steady2 = e2
    end
  end
  let k = k + 1
end

let cm_cycles = worst
let cm1_steady_mv = steady1*1000
let cm2_steady_mv = steady2*1000
let cm_kick_mv = kick*1000
let cm_pd_mv = before*1000
echo "cm_cycles = $&cm_cycles"
echo "cm1_steady_mv = $&cm1_steady_mv"
echo "cm2_steady_mv = $&cm2_steady_mv"
echo "cm1_end_mv = $&cm1_end_mv"
echo "cm2_end_mv = $&cm2_end_mv"
echo "cm_kick_mv = $&cm_kick_mv"
echo "cm_pd_mv = $&cm_pd_mv"
echo "vcm_err_mv = $&vcm_err_mv"
echo "vocm_err_mv = $&vocm_err_mv"
echo "ready_cycles = $&ready_cycles"
echo "run_cycles_dsm = $&run_cycles_dsm"
echo "rq_delay_ns = $&rq_delay_ns"
echo "run_delay_ns = $&run_delay_ns"
.endc
.end
