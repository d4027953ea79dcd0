clkgen_por: power-on reset of the wake counter, with the clock generator
* VDD ramps from 0 to the corner's supply in 10 us with PD held low; the clock
* runs throughout, its amplitude following VDD (it comes from the same supply).
* Prints:
*   por_us          time at which the power-on reset ends (wake's internal
*                   node POR falling through half the final supply for the
*                   last time: while VDD ramps through that level, POR follows
*                   it and can dip back across it)
*   por_vdd         VDD at that time
*   run_early       1 if RUN (wake's output RQ) was high at any time before
*                   the 32nd CLK rising edge after the power-on reset ended,
*                   else 0. RQ counts as high when above VDD/2 with VDD above
*                   0.6 V (below that no gate of the kit switches, and no
*                   receiver reads a level)
*   run_cycles_por  CLK rising edges between the end of the power-on reset and
*                   RQ rising (expect 32)
* A figure that depends on a missing event is not printed (ERROR line instead).
* Loads as in clkgen_phase.sp: 0.3 pF on each phase output, 20 fF on CKC,
* 10 fF on RQ.
.option num_threads=1
* KLU and device bypass: the same figures at two thirds of the cost
.option klu bypass=1
.param fclk = 2.56e6
.param tclk = {1/fclk}
.param tramp = 10u

VDD vdd 0 PWL(0 0 {tramp} {vdd})
VSS vss 0 0
* clock: 2.56 MHz, 1 ns edges, scaled to the ramping supply, through 100 ohm
VCK cki 0 PULSE(0 1 {tclk/2} 1n 1n {tclk/2-1n} {tclk})
BCK clk_s 0 V = v(cki)*v(vdd)
RCLK clk_s clk 100
VPD pd_s 0 0
RPD pd_s pd 100

XCLK clk pd ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb ckc vdd vss clkgen
XWAKE clk pd rq vdd vss wake
C1 ph1 0 0.3p
C2 ph1b 0 0.3p
C3 ph1e 0 0.3p
C4 ph1eb 0 0.3p
C5 ph2 0 0.3p
C6 ph2b 0 0.3p
C7 ph2e 0 0.3p
C8 ph2eb 0 0.3p
CCK ckc 0 20f
* RQ: the gates of dsm_core's two RUN drivers (0.42/0.84 um and 1/2 um), about 8 fF
CRQ rq 0 10f

* RQ seen high: above VDD/2 while VDD is above 0.6 V
BRH runhi 0 V = u(v(rq) - 0.5*v(vdd)) * u(v(vdd) - 0.6)

.control
tran 0.05n 48u 0 5n
meas tran vddv avg v(vdd) from=46u to=48u
let vh = vddv/2
let bad = 0
let tpor = -1
meas tran tpor when v(xwake.por)=$&vh fall=last
if tpor < 0
  echo ERROR: the power-on reset never ended (or never started)
  let bad = 1
end
let vpor = -1
let t32 = -1
let trun = -1
let early = -1
let ncyc = -1
if bad = 0
  meas tran vpor find v(vdd) at=$&tpor
  meas tran t32 when v(clk)=$&vh rise=32 td=$&tpor
  if t32 < 0
    echo ERROR: fewer than 32 CLK edges after the power-on reset
    let bad = 1
  end
end
let bad2 = bad
if bad = 0
  meas tran early max v(runhi) from=0 to=$&t32
  meas tran trun when v(rq)=$&vh rise=1 td=$&tpor
  if trun < 0
    echo ERROR: RQ did not rise after the power-on reset
    let bad2 = 1
  end
end
if bad2 = 0
  let ncyc = 0
  let kk = 1
  while kk <= 64
    let tk = -1
    meas tran tk when v(clk)=$&vh rise=$&kk td=$&tpor
    if tk < 0
      echo ERROR: simulation ended before RQ rose after a CLK edge
      let bad2 = 1
      break
    end
    if tk > trun
      break
    end
    let ncyc = ncyc + 1
    let kk = kk + 1
  end
end
* run_early stands on its own (RQ stuck high from power-up has no rising
* edge after the reset, and still reads 1 here)
if bad = 0
  let por_us = tpor*1e6
  let por_vdd = vpor
  let run_early = early
  echo "por_us = $&por_us"
  echo "por_vdd = $&por_vdd"
  echo "run_early = $&run_early"
end
if bad2 = 0
  let run_cycles_por = ncyc
  echo "run_cycles_por = $&run_cycles_por"
end
.endc
.end
