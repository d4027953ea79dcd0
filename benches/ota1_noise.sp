ota1_noise: OTA1 and OTA2 noise in their integrators' phase-2 networks
* Each OTA sits in its integrator's network with the tg switches held in phase 2
* and RUN high; IB, VCM and VOCM come from the bias cell. Each .noise analysis
* reads the voltage whose charge the phase-2 switch samples: across Cs1 for ota1,
* across Cs2 plus (Cd2/Cs2) times across Cd2 for ota2. Cs1 carries that voltage
* into Ci1 one for one, so the ota1 figures are referred to the modulator's input
* and the ota2 figures to int2's input (y1).
* White and 1/f are apart at the source: with one summary point, ngspice keeps
* every generator of every device, and benches/noise.py sums the OTA's 1/f
* generators apart from all its others (channel thermal, resistances, gate
* current). The switches' and the bias cell's generators are left out: the
* switches' part is the kT/C of the sampling capacitors.
* noise.py prints thermal_uv (white over the whole sweep, 10 Hz-10 GHz, divided
* by OSR = 128), flicker_uv (1/f over 10 Hz-10 kHz), white_nv (white density in
* band) and corner_khz (where the 1/f density meets it), and the same for ota2
* with the prefix ota2_.
* Bench-only DC paths, as in ota1_ac but 1e12 H (above 6e13 ohm from 10 Hz up):
* across each Ci at the clocked level VCM - VOCM, and from the outputs' common
* mode to cms at the clocked CMFB level. No record is written while an output
* common mode is more than 50 mV off VOCM.
.option num_threads=1
.param vrefp_v = 1.15
.param vrefn_v = 0.65

VDD vdd 0 {vdd}
VSS vss 0 0
VREFP vrefp_s 0 {vrefp_v}
RVREFP vrefp_s vrefp 20
VREFN vrefn_s 0 {vrefn_v}
RVREFN vrefn_s vrefn 20
VPD pd 0 0
XBIAS vdd vss pd vrefp vrefn ib1 ib2 vcm vocm bias

* ---------------- ota1 in int1's phase-2 network ----------------
XOTA1 sum1n sum1p y1p y1n vocm ib1 0 vdd vdd 0 vdd vdd vss ota1
* input: the dac's phase-2 levels (v = +1) plus half the differential source a side
VIN1 in1 0 DC 0 AC 1
EB1P b1p_s vrefp in1 0 0.5
EB1N b1n_s vrefn in1 0 -0.5
* dac switch, Cs1 (1 pF), summing-node switch: closed
XDAC1P b1p_s b1p vdd 0 vdd vss tg
XDAC1N b1n_s b1n vdd 0 vdd vss tg
XCS1P t1p b1p sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCS1N t1n b1n sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XSUM1P t1p sum1p vdd 0 vdd vss tg
XSUM1N t1n sum1n vdd 0 vdd vss tg
* open switches: input sampling, top plate to VCM, Ci1 reset, int2's input
XSIN1P vcm b1p 0 vdd vdd vss tg
XSIN1N vcm b1n 0 vdd vdd vss tg
XSCM1P t1p vcm 0 vdd vdd vss tg
XSCM1N t1n vcm 0 vdd vdd vss tg
XRST1P sum1p y1p 0 vdd vdd vss tg
XRST1N sum1n y1n 0 vdd vdd vss tg
XS21P y1p c21p 0 vdd vdd vss tg
XS21N y1n c21n 0 vdd vdd vss tg
XC21P c21p vocm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XC21N c21n vocm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
* Ci1 (5 pF)
XCI1P sum1p y1p sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XCI1N sum1n y1n sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
* int1's wire estimates
CWT1P t1p vss 15f
CWT1N t1n vss 15f
CWS1P sum1p vss 15f
CWS1N sum1n vss 15f
CWY1P y1p vss 25f
CWY1N y1n vss 25f
* bench DC paths
LD1P sum1p q1p 1e12
VD1P q1p y1p 0.1
LD1N sum1n q1n 1e12
VD1N q1n y1n 0.1
BC1 qc1 0 V=(v(y1p)+v(y1n))/2 - v(vocm) + v(xota1.vbcm)
LC1 qc1 xota1.cms 1e12
* sampled voltage across Cs1, both sides
EQ1A q1a 0 t1p b1p 1
EQ1 q1 q1a t1n b1n -1

* ---------------- ota2 in int2's phase-2 network ----------------
XOTA2 sum2n sum2p y2p y2n vocm ib2 0 vdd vdd 0 vdd vdd vss ota2
* input: Cs2's phase-2 level VOCM plus half the differential source a side
VIN2 in2 0 DC 0 AC 1
ES2P s2p_s vocm in2 0 0.5
ES2N s2n_s vocm in2 0 -0.5
* Cs2's phase-2 switch, dac switch, summing-node switch: closed
XSOC2P s2p_s s2p vdd 0 vdd vss tg
XSOC2N s2n_s s2n vdd 0 vdd vss tg
XDAC2P vrefp d2p vdd 0 vdd vss tg
XDAC2N vrefn d2n vdd 0 vdd vss tg
XSUM2P t2p sum2p vdd 0 vdd vss tg
XSUM2N t2n sum2n vdd 0 vdd vss tg
* Cs2 = 5, Cd2 = 2, Ci2 = 7 units of 100 fF
XCS2P t2p s2p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCS2N t2n s2n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCD2P t2p d2p sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCD2N t2n d2n sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCI2P sum2p y2p sky130_fd_pr__cap_mim_m3_1 w=18.56 l=18.56
XCI2N sum2n y2n sky130_fd_pr__cap_mim_m3_1 w=18.56 l=18.56
* open switches: y1 sampling, top plate to VCM, Ci2 reset
XSIN2P vocm s2p 0 vdd vdd vss tg
XSIN2N vocm s2n 0 vdd vdd vss tg
XSCM2P t2p vcm 0 vdd vdd vss tg
XSCM2N t2n vcm 0 vdd vdd vss tg
XRST2P sum2p y2p 0 vdd vdd vss tg
XRST2N sum2n y2n 0 vdd vdd vss tg
* comparator input (estimate)
CY2P y2p vss 20f
CY2N y2n vss 20f
* bench DC paths
LD2P sum2p q2p 1e12
VD2P q2p y2p 0.1
LD2N sum2n q2n 1e12
VD2N q2n y2n 0.1
BC2 qc2 0 V=(v(y2p)+v(y2n))/2 - v(vocm) + v(xota2.vbcm)
LC2 qc2 xota2.cms 1e12
* sampled charge over Cs2, as a voltage at int2's input
EQ2A q2a 0 t2p s2p 1
EQ2B q2b q2a t2n s2n -1
EQ2C q2c q2b t2p d2p 0.4
EQ2 q2 q2c t2n d2n -0.4

* starting guesses for the operating point (not constraints)
.nodeset v(y1p)=0.8 v(y1n)=0.8 v(y2p)=0.8 v(y2n)=0.8 v(sum1p)=0.9 v(sum1n)=0.9 v(sum2p)=0.9 v(sum2n)=0.9
.option itl1=400
.control
set num_threads=1
op
let cm1_err_mv = 1000*((v(y1p)+v(y1n))/2 - v(vocm))
let cm2_err_mv = 1000*((v(y2p)+v(y2n))/2 - v(vocm))
echo "cm1_err_mv = $&cm1_err_mv"
echo "cm2_err_mv = $&cm2_err_mv"
let cm_err_mv = abs(cm1_err_mv)
if abs(cm2_err_mv) > cm_err_mv
  let cm_err_mv = abs(cm2_err_mv)
end
if cm_err_mv > 50
  echo "operating point off: an output CM more than 50 mV off VOCM; no noise record written"
  quit
end

* write every generator's density (one summary point keeps them apart)
set wr_vecnames
set wr_singlescale
option numdgt=7
noise v(q1) vin1 dec 10 10 10g 1
setplot noise1
wrdata ota1_noise.txt all
noise v(q2) vin2 dec 10 10 10g 1
setplot noise3
wrdata ota2_noise.txt all
.endc
.end
