dac_levels: plate levels in each phase and plate settling of the reference DAC
* References through 20 ohm (benches/interface.sp); VCM from the bias cell's
* string (its own 0.5 pF decoupling); 2.56 MHz two-phase clock with 3 ns of
* non-overlap and 1 ns edges through 100 ohm; D alternates 1, 0, 1, ... and
* changes 10 ns into phase 1, as the comparator's latch does.
* Loads as in the modulator: S1P/S1N carry 1 pF MIM each to a 0.9 V node
* (int1's virtual ground) and, in phase 1, int1's own input switch (a tg) to
* the input through 1 kohm; D2P/D2N carry 0.2 pF MIM each to 0.9 V.
* The input is x = -v * FS (xp = 0.65 V when D = 1, 1.15 V when D = 0), so
* every phase-2 step of S1P/S1N is the largest one, 0.5 V.
* Figures (cycle 2 has D = 1, cycle 3 has D = 0; levels read 3 ns before the
* phase ends):
*   s1p_ph2_d1 s1n_ph2_d1 d2p_ph2_d1 d2n_ph2_d1 d2p_ph1_d1 d2n_ph1_d1 (and _d0)
*   s1p_ph1_d1 s1n_ph1_d1 (and _d0): phase 1 levels of S1P/S1N, which must be
*     the input's (0.65 / 1.15), not a reference: the DAC is off there.
*   settle_ns: the latest, over S1P and S1N in both cycles, of the last time
*     the plate is more than 0.01 % of the 0.5 V step (50 uV) from its end
*     of phase 2 level, counted from PH2's 50 % rise.
*   d2_settle_ns: the same for D2P/D2N in phase 1 (to VCM, 0.01 % of their
*     0.25 V step, 25 uV), counted from PH1's 50 % rise.
.option num_threads=1
.option reltol=1e-5 vntol=1e-8 abstol=1e-13
.include benches/interface.sp

* Release PD at once: the bias string is open in power-down, and VCM comes from it.
.param tpd = 0

.param tp0 = 100n
* clock phases (bench sources standing in for clkgen's drivers)
VPH1 ph1_s 0 PULSE(0 {vdd} {tp0+2n} 1n 1n {tclk/2-5n} {tclk})
RPH1 ph1_s ph1 100
VPH1B ph1b_s 0 PULSE({vdd} 0 {tp0+2n} 1n 1n {tclk/2-5n} {tclk})
RPH1B ph1b_s ph1b 100
VPH2 ph2_s 0 PULSE(0 {vdd} {tp0+tclk/2+2n} 1n 1n {tclk/2-5n} {tclk})
RPH2 ph2_s ph2 100
VPH2B ph2b_s 0 PULSE({vdd} 0 {tp0+tclk/2+2n} 1n 1n {tclk/2-5n} {tclk})
RPH2B ph2b_s ph2b 100
* decision: 1 in even cycles, 0 in odd ones, changing 10 ns into phase 1
VD d_s 0 PULSE({vdd} 0 {tp0+tclk+10n} 1n 1n {tclk-1n} {2*tclk})
RD d_s d 100
VDB db_s 0 PULSE(0 {vdd} {tp0+tclk+10n} 1n 1n {tclk-1n} {2*tclk})
RDB db_s db 100
* input x = -v * FS, through 1 kohm per side, changing between phases
VXP xp_s 0 PULSE(0.65 1.15 {tp0+tclk} 1n 1n {tclk-1n} {2*tclk})
RXP xp_s xp 1k
VXN xn_s 0 PULSE(1.15 0.65 {tp0+tclk} 1n 1n {tclk-1n} {2*tclk})
RXN xn_s xn 1k
VVG vg 0 0.9

XB vdd vss pd vrefp vrefn ib1 ib2 vcm vocm bias
XLB1 ib1 ib1 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLB2 ib2 ib2 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

XDUT d db ph1 ph1b ph2 ph2b vrefp vrefn vcm s1p s1n d2p d2n vdd vss dac

* int1's phase-1 input switches and Cs1 (1 pF each); int2's Cd2 (0.2 pF each)
XI1 xp s1p ph1 ph1b vdd vss tg
XI2 xn s1n ph1 ph1b vdd vss tg
XC1P s1p vg sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XC1N s1n vg sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XC2P d2p vg sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC2N d2n vg sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.tran 0.05n {tp0+4*tclk} 0 0.2n
.control
save v(ph1) v(ph2) v(s1p) v(s1n) v(d2p) v(d2n) v(vdd)
run
meas tran vddv find v(vdd) at=10n
let half = 0.5*vddv
* PH1 and PH2 50 % rises in cycles 2 and 3
meas tran t1r2 when v(ph1)=$&half rise=3
meas tran t1r3 when v(ph1)=$&half rise=4
meas tran t2r2 when v(ph2)=$&half rise=3
meas tran t2r3 when v(ph2)=$&half rise=4
meas tran t2f2 when v(ph2)=$&half fall=3
meas tran t2f3 when v(ph2)=$&half fall=4
meas tran t1f2 when v(ph1)=$&half fall=3
meas tran t1f3 when v(ph1)=$&half fall=4
* read points: 3 ns before each phase falls
let e12 = t1f2 - 3n
let e13 = t1f3 - 3n
let e22 = t2f2 - 3n
let e23 = t2f3 - 3n
meas tran s1p_ph2_d1 find v(s1p) at=$&e22
meas tran s1n_ph2_d1 find v(s1n) at=$&e22
meas tran d2p_ph2_d1 find v(d2p) at=$&e22
meas tran d2n_ph2_d1 find v(d2n) at=$&e22
meas tran s1p_ph2_d0 find v(s1p) at=$&e23
meas tran s1n_ph2_d0 find v(s1n) at=$&e23
meas tran d2p_ph2_d0 find v(d2p) at=$&e23
meas tran d2n_ph2_d0 find v(d2n) at=$&e23
meas tran s1p_ph1_d1 find v(s1p) at=$&e12
meas tran s1n_ph1_d1 find v(s1n) at=$&e12
meas tran d2p_ph1_d1 find v(d2p) at=$&e12
meas tran d2n_ph1_d1 find v(d2n) at=$&e12
meas tran s1p_ph1_d0 find v(s1p) at=$&e13
meas tran s1n_ph1_d0 find v(s1n) at=$&e13
meas tran d2p_ph1_d0 find v(d2p) at=$&e13
meas tran d2n_ph1_d0 find v(d2n) at=$&e13
* settling: last sample outside the band, inside the phase window
let tt = time
let w2 = (tt gt t2r2) * (tt lt e22)
let w3 = (tt gt t2r3) * (tt lt e23)
let ts1 = vecmax(w2 * (abs(v(s1p) - s1p_ph2_d1) gt 50u) * tt) - t2r2
let ts2 = vecmax(w2 * (abs(v(s1n) - s1n_ph2_d1) gt 50u) * tt) - t2r2
let ts3 = vecmax(w3 * (abs(v(s1p) - s1p_ph2_d0) gt 50u) * tt) - t2r3
let ts4 = vecmax(w3 * (abs(v(s1n) - s1n_ph2_d0) gt 50u) * tt) - t2r3
let settle_ns = 1e9*ts1
if ts2 gt settle_ns*1e-9
  let settle_ns = 1e9*ts2
end
if ts3 gt settle_ns*1e-9
  let settle_ns = 1e9*ts3
end
if ts4 gt settle_ns*1e-9
  let settle_ns = 1e9*ts4
end
let v1 = (tt gt t1r3) * (tt lt e13)
let td1 = vecmax(v1 * (abs(v(d2p) - d2p_ph1_d0) gt 25u) * tt) - t1r3
let td2 = vecmax(v1 * (abs(v(d2n) - d2n_ph1_d0) gt 25u) * tt) - t1r3
let d2_settle_ns = 1e9*td1
if td2 gt td1
  let d2_settle_ns = 1e9*td2
end
* a plate that never left its band (no step seen) is an error, not a pass
if ts1 le 0 | ts2 le 0 | ts3 le 0 | ts4 le 0 | td1 le 0 | td2 le 0
  echo "error: a plate showed no step in its phase"
  quit 1
end
echo "settle_ns = $&settle_ns"
echo "d2_settle_ns = $&d2_settle_ns"
.endc
.end
