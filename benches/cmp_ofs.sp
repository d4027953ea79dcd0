cmp_ofs: comparator input offset and hysteresis from a slow differential ramp
* Prints:
*   vos_mv   input offset (INP - INN at which Q flips), the mean of the trip
*            points of the rising and the falling ramp
*   hyst_mv  rising trip point minus falling trip point
* Run with mismatch samples (one sample a run) for the offset's sigma; without
* mismatch it shows the systematic offset and the hysteresis.
* The differential input ramps from -20 mV to +20 mV over 160 cycles
* (0.25 mV a cycle, the resolution) and back; the trip point is the input at
* the CLK edge that first flips Q. Figures are not printed (ERROR line instead)
* when a flip is missing or comes at the ramp's ends.
* Conditions as in cmp_res.sp: interface.sp's clock, inputs at 0.8 V through
* 1 kohm with 0.5 pF a side, 10 fF on Q and QB, RUN high from 0.4 us.
.option num_threads=1
.include interface.sp

.param vicm = 0.8
.param vspan = 20m
.param ncyc = 160
* the ramp starts at the CLK falling edge after the first evaluation with RUN high
.param t0 = {2*tclk}
.param t1 = {t0 + ncyc*tclk}
.param t2 = {t1 + ncyc*tclk}

VIP ip_s 0 PWL(0 {vicm-vspan/2} {t0} {vicm-vspan/2} {t1} {vicm+vspan/2} {t2} {vicm-vspan/2})
VIN in_s 0 PWL(0 {vicm+vspan/2} {t0} {vicm+vspan/2} {t1} {vicm-vspan/2} {t2} {vicm+vspan/2})
RIP ip_s inp 1k
RIN in_s inn 1k
CIP inp 0 0.5p
CIN inn 0 0.5p

VRUN run 0 PWL(0 0 0.4u 0 0.401u {vdd})

XDUT inp inn clk run q qb vdd vss cmp
CQ q 0 10f
CQB qb 0 10f

.control
* 328 cycles; a 1 ns step limit keeps every clock edge resolved
tran 0.1n 129u 0 1n
meas tran vddv avg v(vdd) from=10n to=100n
let vh = vddv/2
let tclk = 1/2.56e6
let ta = 2*tclk
let tb = ta + 160*tclk
let bad = 0
* Q is 1 from reset; the first evaluations at -20 mV clear it
let tclr = -1
meas tran tclr when v(q)=$&vh fall=1
if tclr < 0 or tclr > ta + 2*tclk
  echo ERROR: Q not cleared by the first negative evaluations
  let bad = 1
end
let tup = -1
let tdn = -1
meas tran tup when v(q)=$&vh rise=1 td=$&ta
meas tran tdn when v(q)=$&vh fall=1 td=$&tb
if tup < 0 or tdn < 0
  echo ERROR: Q did not flip on one of the ramps
  let bad = 1
end
* source input at the flip, free of kickback (the evaluating edge is about 1-2 ns before the Q edge;
* the ramp moves 0.25 mV in a whole cycle, so this error is negligible)
let vpu = 99
let vnu = 99
let vpd = 99
let vnd = 99
meas tran vpu find v(ip_s) at=$&tup
meas tran vnu find v(in_s) at=$&tup
meas tran vpd find v(ip_s) at=$&tdn
meas tran vnd find v(in_s) at=$&tdn
if vpu > 90 or vnu > 90 or vpd > 90 or vnd > 90
  echo ERROR: input level at a flip not found
  let bad = 1
end
let vup = vpu - vnu
let vdn = vpd - vnd
if bad = 0
  if abs(vup) > 19.5m or abs(vdn) > 19.5m
    echo ERROR: trip point at the end of the ramp
    let bad = 1
  end
end
if bad = 0
  let vos_mv = (vup + vdn)/2*1e3
  let hyst_mv = (vup - vdn)*1e3
  echo "vos_mv = $&vos_mv"
  echo "hyst_mv = $&hyst_mv"
end
.endc
.end
