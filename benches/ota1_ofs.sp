ota1_ofs: OTA1 input offset in a charge amplifier with its CMFB clocked
* ota1 with Cs = 1 pF from a quiet input and Ci = 5 pF feedback a side, as in
* int1, clocked at 2.56 MHz. RUN is low for 6 cycles (outputs held at VOCM,
* the CMFB at its nominal bias), then high for 14. The loop then holds the
* OTA's differential input at its offset: ofs_mv is v(INP) - v(INN) late in
* the last phase 2 (the input that balances the OTA; its output, a few mV, is
* divided by the gain of several thousand). ofs_drift_uv is its change over
* the last cycle; the deck prints no offset while that exceeds 20 uV.
* Bench-only: 1 Tohm from each input to VCM, so the operating point exists.
.option num_threads=1
.option reltol=1e-6 vntol=1e-9 abstol=1e-14 method=gear
.param tclk = {1/2.56e6}
.param trun = {6*tclk}
.param tend = {20*tclk}

VDD vdd 0 {vdd}
VSS vss 0 0
VREFP vrefp_s 0 1.15
RVREFP vrefp_s vrefp 20
VREFN vrefn_s 0 0.65
RVREFN vrefn_s vrefn 20
VPD pd 0 0
XBIAS vdd vss pd vrefp vrefn ib ib2 vcm vocm bias
XDIB2 ib2 ib2 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* non-overlapping phases, 1 ns edges, 100 ohm: PH1 high 2..193 ns, PH2 high 197..388 ns
VPH1 ph1_s 0 PULSE(0 {vdd} 2n 1n 1n {tclk/2-5n} {tclk})
RPH1 ph1_s ph1 100
VPH1B ph1b_s 0 PULSE({vdd} 0 2n 1n 1n {tclk/2-5n} {tclk})
RPH1B ph1b_s ph1b 100
VPH2 ph2_s 0 PULSE(0 {vdd} {tclk/2+2n} 1n 1n {tclk/2-5n} {tclk})
RPH2 ph2_s ph2 100
VPH2B ph2b_s 0 PULSE({vdd} 0 {tclk/2+2n} 1n 1n {tclk/2-5n} {tclk})
RPH2B ph2b_s ph2b 100
VRUN run_s 0 PWL(0 0 {trun} 0 {trun+1n} {vdd})
RRUN run_s run 100

* charge amplifier
XOTA inp inn outp outn vocm ib ph1 ph1b ph2 ph2b run vdd vss ota1
XCSP vcm inp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCSN vcm inn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCIP inn outp sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XCIN inp outn sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
RDCP inp vcm 1e12
RDCN inn vcm 1e12

.tran 1n {tend}
.control
set num_threads=1
run
* read late in the last two phase 2 windows
let vd = v(inp) - v(inn)
let tlast = 19*390.625e-9 + 385e-9
let tprev = 18*390.625e-9 + 385e-9
meas tran vd_last find vd at=$&tlast
meas tran vd_prev find vd at=$&tprev
let vo = v(outp) - v(outn)
meas tran vo_last find vo at=$&tlast
let ofs_drift_uv = 1e6*(vd_last - vd_prev)
let vo_mv = 1000*vo_last
echo "ofs_drift_uv = $&ofs_drift_uv"
echo "vo_mv = $&vo_mv"
if abs(ofs_drift_uv) > 20
  echo "offset not settled: no ofs_mv printed"
else
  let ofs_mv = 1000*vd_last
  echo "ofs_mv = $&ofs_mv"
end
.endc
.end
