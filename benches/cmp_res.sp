cmp_res: comparator resolution time at 1 mV overdrive and supply current
* Prints:
*   t_res_ns  worst delay, CLK rising (50 %) to Q crossing VDD/2, over five
*             evaluations at +-1 mV differential that alternate in sign, so Q
*             toggles each time (rising and falling Q both counted)
*   idd_ua    average VDD current over 4 clock cycles of those evaluations
* The figure is not printed when any edge is missing or Q settles to the wrong
* level; the deck prints an ERROR line instead.
*
* Conditions: clock, supply and time step from benches/interface.sp (2.56 MHz,
* 1 ns edges through 100 ohm). Inputs at common mode 0.8 V (OTA2's output)
* through 1 kohm with 0.5 pF per side, standing in for OTA2's closed-loop output
* (it also takes the comparator's kickback). RUN is low until 0.4 us (SR latch
* set, Q = 1) and then high. The differential input is +1 mV for the first
* evaluation (Q stays 1), then flips sign at every CLK falling edge.
* Q and QB each carry 10 fF: the DAC's decode gates plus the top level's buffer.
.option num_threads=1
.include interface.sp

.param vod = 1m
.param vicm = 0.8

* Input: INP - INN = +vod until 2*tclk (the falling edge after the first
* evaluation), then alternating each cycle.
VIP ip_s 0 PULSE({vicm+vod/2} {vicm-vod/2} {2*tclk} 1n 1n {tclk-1n} {2*tclk})
VIN in_s 0 PULSE({vicm-vod/2} {vicm+vod/2} {2*tclk} 1n 1n {tclk-1n} {2*tclk})
RIP ip_s inp 1k
RIN in_s inn 1k
CIP inp 0 0.5p
CIN inn 0 0.5p

VRUN run 0 PWL(0 0 0.4u 0 0.401u {vdd})

XDUT inp inn clk run q qb vdd vss cmp
CQ q 0 10f
CQB qb 0 10f

.control
tran 0.02n 2.9u
meas tran vddv avg v(vdd) from=10n to=100n
let vh = vddv/2
let tclk = 1/2.56e6
let worst = 0
let bad = 0
* Evaluation k (k = 1 at the second CLK rise, the first with RUN high).
* k = 2..6 toggle Q: falling at even k, rising at odd k.
let k = 2
while k <= 6
  let n = k + 1
  let tc = -1
  meas tran tc when v(clk)=$&vh rise=$&n
  if tc < 0
    echo ERROR: CLK edge $&n not found
    let bad = 1
    break
  end
  let tq = -1
  if k % 2 = 0
    meas tran tq when v(q)=$&vh fall=1 td=$&tc
  else
    meas tran tq when v(q)=$&vh rise=1 td=$&tc
  end
  let ts = tc + tclk/2 - 5n
  let qv = -1
  meas tran qv find v(q) at=$&ts
  if tq < 0
    echo ERROR: Q did not resolve after CLK edge $&n
    let bad = 1
    break
  end
  let d = tq - tc
  if d > tclk/2
    echo ERROR: Q edge after CLK edge $&n came later than half a cycle
    let bad = 1
    break
  end
  if k % 2 = 0
    if qv > 0.1*vddv
      echo ERROR: Q not low after the negative evaluation at CLK edge $&n
      let bad = 1
    end
  else
    if qv < 0.9*vddv
      echo ERROR: Q not high after the positive evaluation at CLK edge $&n
      let bad = 1
    end
  end
  if d > worst
    let worst = d
  end
  let k = k + 1
end
* current over four whole cycles starting at the third CLK rise
let t0 = -1
let t1 = -1
meas tran t0 when v(clk)=$&vh rise=3
meas tran t1 when v(clk)=$&vh rise=7
if t0 < 0 or t1 < 0
  echo ERROR: current window not found
  let bad = 1
end
let iavg = 1
meas tran iavg avg i(VDD) from=$&t0 to=$&t1
if iavg > 0.5
  echo ERROR: supply current not measured
  let bad = 1
end
if bad = 0
  let t_res_ns = worst*1e9
  let idd_ua = -iavg*1e6
  echo "t_res_ns = $&t_res_ns"
  echo "idd_ua = $&idd_ua"
end
.endc
.end
