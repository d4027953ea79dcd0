clkgen_phase: phase timing, wake count and supply current of the clock generator with wake
* run_cycles is printed once for each release of PD: early in CLK high (from
* power-down), late in CLK high and in CLK low (each after a 2 us PD pulse
* mid-run); the row holds every value to 32. RUN is read at wake's output RQ.
.option num_threads=1
* KLU and device bypass: the same figures at two thirds of the cost
.option klu bypass=1
.param fclk = 2.56e6
.param tclk = {1/fclk}

VDD vdd 0 {vdd}
VSS vss 0 0
VCLK clk_s 0 PULSE(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
RCLK clk_s clk 100

* PD releases (10 ns edges): at 1 us, 23 ns into CLK high; at 18.334 us, 170 ns
* into CLK high (edge 46 rises at 18.164 us); at 33.694 us, 100 ns into CLK low
.param tr1 = 1u
.param tp2 = 16u
.param tr2 = {tclk/2 + 46*tclk + 170n}
.param tp3 = 31.5u
.param tr3 = {tclk/2 + 85*tclk + tclk/2 + 100n}
VPD pd_s 0 PWL(0 {vdd} {tr1} {vdd} {tr1+10n} 0
+ {tp2} 0 {tp2+10n} {vdd} {tr2-5n} {vdd} {tr2+5n} 0
+ {tp3} 0 {tp3+10n} {vdd} {tr3-5n} {vdd} {tr3+5n} 0)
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

.control
* wake counts, supply currents and the power-down state: 5 ns steps suffice
tran 0.02n 46.5u 0 5n
meas tran vddv avg v(vdd) from=10n to=100n
let vh = vddv/2
let vlo = 0.1*vddv
let vhi = 0.9*vddv
let tclk = 1/2.56e6
let bad = 0

* ---- power-down state and current (CLK toggling, PD high until 1 us) ----
let pd_ok = 1
let tpdchk = 0.95u
foreach s ph1 ph1e ph2 ph2e ckc rq
  let x = 99
  meas tran x find v($s) at=$&tpdchk
  if x > vlo
    let pd_ok = 0
  end
end
foreach s ph1b ph1eb ph2b ph2eb
  let x = -99
  meas tran x find v($s) at=$&tpdchk
  if x < vhi
    let pd_ok = 0
  end
end
let ipd = 1
meas tran ipd avg i(VDD) from=0.2u to=0.95u
if ipd > 0.5
  echo ERROR: power-down current not measured
  let bad = 1
end

* ---- wake count, once for each release of PD ----
let trun1 = -1
let ncycs = vector(3)
let w = 0
while w < 3
  let wr = w + 1
  let tpdf = -1
  let trun = -1
  let ncyc = -1
  meas tran tpdf when v(pd)=$&vh fall=$&wr
  if tpdf > 0
    meas tran trun when v(rq)=$&vh rise=1 td=$&tpdf
  end
  if tpdf < 0 or trun < tpdf
    echo ERROR: PD release $&wr or the RQ rising after it not found
    let bad = 1
    break
  end
  let ncyc = 0
  let kk = 1
  while kk <= 64
    let tk = -1
    meas tran tk when v(clk)=$&vh rise=$&kk td=$&tpdf
    if tk < 0
      echo ERROR: simulation ended before RQ rose after a CLK edge
      let bad = 1
      break
    end
    if tk > trun
      break
    end
    let ncyc = ncyc + 1
    let kk = kk + 1
  end
  let ncycs[w] = ncyc
  if w = 0
    let trun1 = trun
  end
  let w = w + 1
end
let trun = trun1

* ---- supply current while running: 4 cycles from the first CLK rise after RQ
let iav = 1
let tca = -1
meas tran tca when v(clk)=$&vh rise=1 td=$&trun
let ti0 = tca
let ti1 = tca + 4*tclk
meas tran iav avg i(VDD) from=$&ti0 to=$&ti1
if iav > 0.5
  echo ERROR: supply current while running not measured
  let bad = 1
end


* phase timing: 0.5 ns steps, two cycles from the 4th CLK rise after PD falls
* (the phases run from PD's release; RQ only stops the counter)
tran 0.02n 4u 0 0.5n
let vh = tran1.vh
let vlo = tran1.vlo
let vhi = tran1.vhi
let tclk = tran1.tclk
let bad = tran1.bad
let tpdf = -1
meas tran tpdf when v(pd)=$&vh fall=1
let gap = 1
let early = 1
let bskew = 0
let temax = 0
let temin = 1
let cklag = -1
let ckflag = -1
let ckgap = 1
let tca = -1
meas tran tca when v(clk)=$&vh rise=4 td=$&tpdf
let cyc = 1
while cyc <= 2
  if tca < 0
    echo ERROR: no fourth CLK edge after PD falls
    let bad = 1
    break
  end
  let tc = tca + cyc*tclk
  let tw = tc - tclk/4
  * end of phase 2, start of phase 1 (CLK rising at tc)
  let f2 = -1
  let f2e = -1
  let r1 = -1
  let r1e = -1
  * end of phase 1, start of phase 2 (CLK falling at tc + tclk/2)
  let f1 = -1
  let f1e = -1
  let r2 = -1
  let r2e = -1
  meas tran f2 when v(ph2)=$&vh fall=1 td=$&tw
  meas tran f2e when v(ph2e)=$&vh fall=1 td=$&tw
  meas tran r1 when v(ph1)=$&vh rise=1 td=$&tw
  meas tran r1e when v(ph1e)=$&vh rise=1 td=$&tw
  meas tran f1 when v(ph1)=$&vh fall=1 td=$&tw
  meas tran f1e when v(ph1e)=$&vh fall=1 td=$&tw
  meas tran r2 when v(ph2)=$&vh rise=1 td=$&tw
  meas tran r2e when v(ph2e)=$&vh rise=1 td=$&tw
  if f2 < 0 or f2e < 0 or r1 < 0 or r1e < 0 or f1 < 0 or f1e < 0 or r2 < 0 or r2e < 0
    echo ERROR: a phase edge is missing in cycle $&cyc
    let bad = 1
    break
  end
  * order check: phase 1 must start after tc - 1 ns and end within the cycle
  if r1 < tc - 1n or f1 < tc + tclk/2 - 1n or r2 < tc + tclk/2 - 1n or f1 > tc + tclk or r2 > tc + tclk
    echo ERROR: phase edges out of order in cycle $&cyc
    let bad = 1
    break
  end
  let gp = vector(8)
  let gp[0] = r1 - f2
  let gp[1] = r1 - f2e
  let gp[2] = r1e - f2
  let gp[3] = r1e - f2e
  let gp[4] = r2 - f1
  let gp[5] = r2 - f1e
  let gp[6] = r2e - f1
  let gp[7] = r2e - f1e
  if vecmin(gp) < gap
    let gap = vecmin(gp)
  end
  let ea = f1 - f1e
  let eb = f2 - f2e
  if ea < early
    let early = ea
  end
  if eb < early
    let early = eb
  end
  * complements: each B edge against its true edge
  foreach s ph1 ph1e ph2 ph2e
    let tr = -1
    let tf = -1
    let tbr = -1
    let tbf = -1
    meas tran tr when v($s)=$&vh rise=1 td=$&tw
    meas tran tf when v($s)=$&vh fall=1 td=$&tw
    meas tran tbf when v({$s}b)=$&vh fall=1 td=$&tw
    meas tran tbr when v({$s}b)=$&vh rise=1 td=$&tw
    if tr < 0 or tf < 0 or tbr < 0 or tbf < 0
      echo ERROR: a B edge is missing in cycle $&cyc
      let bad = 1
    end
    let sk1 = abs(tbf - tr)
    let sk2 = abs(tbr - tf)
    if sk1 > bskew
      let bskew = sk1
    end
    if sk2 > bskew
      let bskew = sk2
    end
  end
  * 10-90 % edges of all eight outputs
  foreach s ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb
    let er = -1
    let ef = -1
    meas tran er trig v($s) val=$&vlo rise=1 td=$&tw targ v($s) val=$&vhi rise=1 td=$&tw
    meas tran ef trig v($s) val=$&vhi fall=1 td=$&tw targ v($s) val=$&vlo fall=1 td=$&tw
    if er <= 0 or ef <= 0
      echo ERROR: an edge time of $s is missing in cycle $&cyc
      let bad = 1
    end
    if er > temax
      let temax = er
    end
    if ef > temax
      let temax = ef
    end
    if er < temin
      let temin = er
    end
    if ef < temin
      let temin = ef
    end
  end
  * comparator clock against PH1
  let ckr = -1
  let ckf = -1
  meas tran ckr when v(ckc)=$&vh rise=1 td=$&tw
  meas tran ckf when v(ckc)=$&vh fall=1 td=$&tw
  if ckr < 0 or ckf < 0
    echo ERROR: a CKC edge is missing in cycle $&cyc
    let bad = 1
  end
  let cklag = ckr - r1
  let ckflag = ckf - f1
  let cg1 = ckr - f2
  let cg2 = r2e - ckf
  if cg1 < ckgap
    let ckgap = cg1
  end
  if cg2 < ckgap
    let ckgap = cg2
  end
  let cyc = cyc + 1
end

if bad = 0
  let nonoverlap_ns = gap*1e9
  let early_ns = early*1e9
  let bskew_ns = bskew*1e9
  let tedge_max_ns = temax*1e9
  let tedge_min_ns = temin*1e9
  let ckc_lag_ns = cklag*1e9
  let ckc_fall_lag_ns = ckflag*1e9
  let idd_ua = -tran1.iav*1e6
  let ipd_ua = -tran1.ipd*1e6
  echo "nonoverlap_ns = $&nonoverlap_ns"
  echo "early_ns = $&early_ns"
  echo "bskew_ns = $&bskew_ns"
  echo "tedge_max_ns = $&tedge_max_ns"
  echo "tedge_min_ns = $&tedge_min_ns"
  echo "ckc_lag_ns = $&ckc_lag_ns"
  echo "ckc_fall_lag_ns = $&ckc_fall_lag_ns"
  let ckc_gap_ns = ckgap*1e9
  echo "ckc_gap_ns = $&ckc_gap_ns"
  let w = 0
  while w < 3
    let run_cycles = tran1.ncycs[w]
    echo "run_cycles = $&run_cycles"
    let w = w + 1
  end
  echo "idd_ua = $&idd_ua"
  echo "ipd_ua = $&ipd_ua"
  let pd_ok = tran1.pd_ok
  echo "pd_ok = $&pd_ok"
end
.endc
.end
