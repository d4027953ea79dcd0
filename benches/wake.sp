wake: cycles from RUN until both OTAs' output common modes settle (R7)
* The whole modulator on transistors, DC input 0. After PD falls the bias
* starts, the clock generator runs and the integrators stay in reset until RUN
* (32 cycles), with the OTAs' outputs held at VOCM. Prints cm_cycles: clock
* cycles from RUN rising to the last time either OTA's output CM is more than
* 10 mV from VOCM (checked at the end of each phase 1, where the charge is held,
* up to 16 cycles after RUN), cm_kick_mv, the largest CM error after RUN (the
* release of the reset switches), cm_pd_mv, the largest before RUN, and
* run_cycles_dsm, the cycles from PD falling to RUN rising.
.option num_threads=1
.include interface.sp
.include ../cells/int1.spice
.include ../cells/int2.spice
.include ../cells/dsm.spice
VINP inp_s 0 {vcm_in}
RINP inp_s inp 1k
VINN inn_s 0 {vcm_in}
RINN inn_s inn 1k
XDUT vdd vss inp inn vrefp vrefn clk pd bs run dsm
CBS bs 0 1p
.param tstop = {tpd + 50*tclk}
.csparam tpd = {tpd}
.csparam tclk = {tclk}
.save v(run) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(xdut.vocm)
.tran {tstep} {tstop}
.control
run
let cm1 = abs((v(xdut.y1p) + v(xdut.y1n))/2 - v(xdut.vocm))
let cm2 = abs((v(xdut.y2p) + v(xdut.y2n))/2 - v(xdut.vocm))
meas tran trun when v(run)=0.9 rise=1
* phase 1 ends about 5 ns before each k*tclk (CLK falls at k*tclk)
let worst = 0
let kick = 0
let before = 0
let k = 3
while k <= 50
  let tk = k*tclk - 5e-9
  meas tran e1 find cm1 at=$&tk
  meas tran e2 find cm2 at=$&tk
  let e = e1
  if e2 > e1
    let e = e2
  end
  if tk > trun
    if e > kick
      let kick = e
    end
    if e > 0.01
      let worst = (tk - trun)/tclk
    end
  else
    if e > before
      let before = e
    end
  end
  let k = k + 1
end
let run_cycles_dsm = (trun - tpd)/tclk
let cm_cycles = worst
let cm_kick_mv = kick*1000
let cm_pd_mv = before*1000
print cm_cycles
print cm_kick_mv
print cm_pd_mv
print run_cycles_dsm
.endc
.end
