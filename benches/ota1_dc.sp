ota1_dc: OTA1 DC gain across a -0.4..+0.4 V differential output
* ota1 in a charge amplifier of kit MIM capacitors (Cs = Ci = 5 pF a side), its
* CMFB clocked. The output steps through 13 levels of 4 cycles each (the first
* has 5 more, to settle from the reset),
* +0.41 +0.40 +0.39 +0.3 ... -0.3 -0.39 -0.40 -0.41 V, read late in phase 2;
* gain_min_db is the least of the gains between adjacent levels of -0.4..+0.4
* and the local gains at either end (from -+0.39 to -+0.41). A fold-back prints
* gain_min_db = -1. The 1 Tohm paths from the OTA inputs to VCM only define the
* operating point (5 s on 5 pF).
.option num_threads=1
.option reltol=1e-6 vntol=1e-9 abstol=1e-14 method=gear trtol=30
.param tclk = {1/2.56e6}
.param tlev = {4*tclk}
.param trun = {6*tclk}
.param tset = {trun + 5*tclk}
.param cs_ = 1

VDD vdd 0 {vdd}
VSS vss 0 0
* bias cell: IB, VCM and VOCM, started from power-up; IB2 into a diode like ota2's
VREFP vrefp_s 0 1.15
RVREFP vrefp_s vrefp 20
VREFN vrefn_s 0 0.65
RVREFN vrefn_s vrefn 20
VPD pd 0 0
XBIAS vdd vss pd vrefp vrefn ib ib2 vcm vocm bias
XDIB2 ib2 ib2 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* the signal source's own common mode, 0.9 V
VSCM vcm_s 0 0.9

* Non-overlapping phases, 1 ns edges, 100 ohm: PH1 high 2..193 ns, PH2 high 197..388 ns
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

* Differential source: vout = vsrc (Cs = Ci; the source on INP's Cs pushes OUTN down), half on each side.
* Levels change at the start of a cycle, 1 ns edges, through 1 kohm.
VSP srcp_s vcm_s PWL(0 0 {trun} 0
+ {trun+1n} {0.41/2} {tset+tlev} {0.41/2} {tset+tlev+1n} {0.40/2} {tset+2*tlev} {0.40/2}
+ {tset+2*tlev+1n} {0.39/2} {tset+3*tlev} {0.39/2} {tset+3*tlev+1n} {0.3/2} {tset+4*tlev} {0.3/2}
+ {tset+4*tlev+1n} {0.2/2} {tset+5*tlev} {0.2/2} {tset+5*tlev+1n} {0.1/2} {tset+6*tlev} {0.1/2}
+ {tset+6*tlev+1n} 0 {tset+7*tlev} 0 {tset+7*tlev+1n} {-0.1/2} {tset+8*tlev} {-0.1/2}
+ {tset+8*tlev+1n} {-0.2/2} {tset+9*tlev} {-0.2/2} {tset+9*tlev+1n} {-0.3/2} {tset+10*tlev} {-0.3/2}
+ {tset+10*tlev+1n} {-0.39/2} {tset+11*tlev} {-0.39/2} {tset+11*tlev+1n} {-0.40/2} {tset+12*tlev} {-0.40/2}
+ {tset+12*tlev+1n} {-0.41/2})
ESN srcn_s vcm_s srcp_s vcm_s -1
RSP srcp_s srcp 1k
RSN srcn_s srcn 1k

* Charge amplifier: Cs from the source to each input, Ci from INN to OUTP and INP to OUTN
XCSP srcp inp sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCSN srcn inn sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCIP inn outp sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCIN inp outn sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* bench-only DC paths for the operating point
RDCP inp vcm 1e12
RDCN inn vcm 1e12

XO inp inn outp outn vocm ib ph1 ph1b ph2 ph2b run vdd vss ota1

.csparam tlev = {tlev}
.csparam tset = {tset}
.csparam tend = {tset + 13*tlev}

.control
set num_threads=1
tran 0.5n $&tend 0 5n
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
let tl = tlev
let t0 = tset
* read each level 4 ns before the end of its last cycle (late in phase 2)
let k = 1
let vo = vector(13)
let vi = vector(13)
while k <= 13
  let tk = t0 + k*tl - 4e-9
  meas tran mo find vod at=$&tk
  meas tran mi find vid at=$&tk
  let vo[k-1] = mo
  let vi[k-1] = mi
  let k = k + 1
end
let tz = t0 + 7*tl - 4e-9
meas tran op7 find v(outp) at=$&tz
meas tran on7 find v(outn) at=$&tz
let vocm_out = (op7 + on7)/2
* levels run from +0.41 at index 0 to -0.41 at index 12:
* coarse set -0.4..+0.4 is indices 1 3 4 5 6 7 8 9 11
let g = vector(10)
let g[0] = (vo[1]-vo[3])/(vi[1]-vi[3])
let g[1] = (vo[3]-vo[4])/(vi[3]-vi[4])
let g[2] = (vo[4]-vo[5])/(vi[4]-vi[5])
let g[3] = (vo[5]-vo[6])/(vi[5]-vi[6])
let g[4] = (vo[6]-vo[7])/(vi[6]-vi[7])
let g[5] = (vo[7]-vo[8])/(vi[7]-vi[8])
let g[6] = (vo[8]-vo[9])/(vi[8]-vi[9])
let g[7] = (vo[9]-vo[11])/(vi[9]-vi[11])
* local gains at the ends
let g[8] = (vo[10]-vo[12])/(vi[10]-vi[12])
let g[9] = (vo[0]-vo[2])/(vi[0]-vi[2])
let k = 0
while k < 13
  let xo = vo[k]
  let xi = vi[k]
  echo "level $&k: vout $&xo vin $&xi"
  let k = k + 1
end
let k = 0
while k < 10
  let xg = g[k]
  echo "gain $&k: $&xg"
  let k = k + 1
end
let gmin = vecmin(g)
let gain_neg_db = 20*log10(abs(g[8]))
let gain_pos_db = 20*log10(abs(g[9]))
if gmin > 0
  let gain_min_db = 20*log10(gmin)
else
  let gain_min_db = -1
end
echo "gain_neg_db = $&gain_neg_db"
echo "gain_pos_db = $&gain_pos_db"
echo "vocm_out = $&vocm_out"
echo "gain_min_db = $&gain_min_db"
.endc
.end
