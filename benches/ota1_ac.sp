* ota1_ac: OTA1 differential and common-mode loop margins in both phases
*
* Two copies of ota1 in the first integrator's network, one with the switches
* held in phase 1 (XA) and one in phase 2 (XB); RUN high.
*   phase 1: Ci1 = 5 pF from INN to OUTP and INP to OUTN; Cs1 (1 pF) is off the
*            input (held at VCM); the output drives Cs2 = 0.5 pF of int2 through
*            its two closed switches; int1's reset switch is open.
*   phase 2: Ci1; Cs1 from the input to the reference (AC ground) through two
*            closed switches; int2's input switch is open.
* Switches are the project's tg cell, held on or off.
* Loop gain by Tian's double injection (T = (Tv*Ti - 1)/(Tv + Ti + 2)):
*   differential loop: broken at the OTA's output pins (driver side o*, network
*   side l*), injected in antiphase;
*   common-mode loop: broken inside ota1 between the CMFB sense node cms (driver
*   side) and the sink-gate node cmc (load side), across the closed RUN switch
*   there: an element across an ideal voltage source changes nothing else, and it
*   carries no current while that source is 0 V.
* Bench-only DC paths: 1e9 H inductors, a short at DC and above 6e13 ohm from
* 10 kHz up (so no effect on either loop at any analysed frequency): across each
* Ci1 with the clocked level VCM - VOCM (0.1 V), and from the outputs' common
* mode to cms with the clocked CMFB level VOCM - v(vbcm) (the refresh
* capacitor's charge). A 1 Tohm resistor cannot hold these nodes: at 85 C the
* held-off switches leak picoamperes (0.76 V CM error seen at ss_hot).
* Operating point checks (void the margins when off): output CM error within
* 50 mV and every signal-path device of the OTA in saturation (vds > vdsat).
* Figures: pm_deg, cm_pm_deg (worse of the two phases), each phase's margins and
* crossovers, gbw1_mhz and gbw2_mhz (unity of T/beta, the OTA's gain into each
* phase's network, beta = the network's transfer from output to OTA input),
* cm_err_mv (worse phase), sat_margin_mv (least vds - vdsat).
.option num_threads=1
.param ibias = 10u
.param vdm = 0 idm = 0 vcmi = 0 icmi = 0

VDD vdd 0 {vdd}
VSS vss 0 0
VOCMS vocm_s 0 0.8
ROCM vocm_s vocm 1k
VCMS vcm_s 0 0.9
RCM vcm_s vcm 1k
VREF vref 0 1.15

* ---------------- phase 1 network (XA) ----------------
IIBA vdd iba {ibias}
XA ina_p ina_n oa_p oa_n vocm iba vdd 0 0 vdd vdd vdd vss ota1
* Tian sources, differential (o = OTA pin, l = network)
VTAP la_p oa_p DC 0 AC {vdm/2}
VTAN la_n oa_n DC 0 AC {vdm/2} 180
ITAP 0 oa_p DC 0 AC {idm/2}
ITAN 0 oa_n DC 0 AC {idm/2} 180
* Tian sources, common mode (inside ota1: cms drives, cmc loads)
VTAC xa.cmc xa.cms DC 0 AC {vcmi}
ITAC 0 xa.cms DC 0 AC {icmi}
* Ci1 and its bench DC path
XCIAP ina_n la_p sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCIAN ina_p la_n sky130_fd_pr__cap_mim_m3_1 w=50 l=50
LDAP ina_n qa_p 1e9
VDAP qa_p la_p 0.1
LDAN ina_p qa_n 1e9
VDAN qa_n la_n 0.1
* int1 reset switch across Ci1, open
XRSAP ina_n la_p 0 vdd vdd vss tg
XRSAN ina_p la_n 0 vdd vdd vss tg
* Cs1 off the input, its plate at VCM
XSIAP ina_n csa_p 0 vdd vdd vss tg
XSIAN ina_p csa_n 0 vdd vdd vss tg
XSCAP csa_p vcm vdd 0 vdd vss tg
XSCAN csa_n vcm vdd 0 vdd vss tg
XCSAP csa_p vref sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCSAN csa_n vref sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
* int2 samples: Cs2 = 0.5 pF on the output through two closed switches
XS2AP la_p c2a_p vdd 0 vdd vss tg
XS2AN la_n c2a_n vdd 0 vdd vss tg
XC2AP c2a_p c2ab_p sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC2AN c2a_n c2ab_n sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XS2BP c2ab_p vcm vdd 0 vdd vss tg
XS2BN c2ab_n vcm vdd 0 vdd vss tg
* CMFB DC path with the clocked level
BCA qca 0 V=(v(oa_p)+v(oa_n))/2 - v(vocm) + v(xa.vbcm)
LCA qca xa.cms 1e9

* ---------------- phase 2 network (XB) ----------------
IIBB vdd ibb {ibias}
XB inb_p inb_n ob_p ob_n vocm ibb 0 vdd vdd 0 vdd vdd vss ota1
VTBP lb_p ob_p DC 0 AC {vdm/2}
VTBN lb_n ob_n DC 0 AC {vdm/2} 180
ITBP 0 ob_p DC 0 AC {idm/2}
ITBN 0 ob_n DC 0 AC {idm/2} 180
VTBC xb.cmc xb.cms DC 0 AC {vcmi}
ITBC 0 xb.cms DC 0 AC {icmi}
XCIBP inb_n lb_p sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCIBN inb_p lb_n sky130_fd_pr__cap_mim_m3_1 w=50 l=50
LDBP inb_n qb_p 1e9
VDBP qb_p lb_p 0.1
LDBN inb_p qb_n 1e9
VDBN qb_n lb_n 0.1
XRSBP inb_n lb_p 0 vdd vdd vss tg
XRSBN inb_p lb_n 0 vdd vdd vss tg
* Cs1 on the input, its other plate on the reference
XSIBP inb_n csb_p vdd 0 vdd vss tg
XSIBN inb_p csb_n vdd 0 vdd vss tg
XSCBP csb_p vcm 0 vdd vdd vss tg
XSCBN csb_n vcm 0 vdd vdd vss tg
XCSBP csb_p csrb_p sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCSBN csb_n csrb_n sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XSRBP csrb_p vref vdd 0 vdd vss tg
XSRBN csrb_n vref vdd 0 vdd vss tg
* int2's input switch open; Cs2 held at VOCM on its far side
XS2BP2 lb_p c2b_p 0 vdd vdd vss tg
XS2BN2 lb_n c2b_n 0 vdd vdd vss tg
XS2CP c2b_p vocm vdd 0 vdd vss tg
XS2CN c2b_n vocm vdd 0 vdd vss tg
XC2BP c2b_p vcm sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XC2BN c2b_n vcm sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
BCB qcb 0 V=(v(ob_p)+v(ob_n))/2 - v(vocm) + v(xb.vbcm)
LCB qcb xb.cms 1e9

* starting guesses for the operating point (not constraints)
.nodeset v(oa_p)=0.8 v(oa_n)=0.8 v(ob_p)=0.8 v(ob_n)=0.8 v(ina_p)=0.9 v(ina_n)=0.9 v(inb_p)=0.9 v(inb_n)=0.9
.option itl1=400
.control
set num_threads=1
op
* operating point: output CM error and least vds - vdsat of the signal path
let cme1 = 1000*((v(oa_p)+v(oa_n))/2 - v(vocm))
let cme2 = 1000*((v(ob_p)+v(ob_n))/2 - v(vocm))
let smin = 10
let mg = abs(@m.xa.xmnt.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xa.xmnt.msky130_fd_pr__nfet_01v8[vdsat])
if mg < smin
  let smin = mg
end
let mg = abs(@m.xa.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xa.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
if mg < smin
  let smin = mg
end
let mg = abs(@m.xa.xm2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xa.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
if mg < smin
  let smin = mg
end
let mg = abs(@m.xa.xmnsp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xa.xmnsp.msky130_fd_pr__nfet_01v8[vdsat])
if mg < smin
  let smin = mg
end
let mg = abs(@m.xa.xmnsn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xa.xmnsn.msky130_fd_pr__nfet_01v8[vdsat])
if mg < smin
  let smin = mg
end
let mg = abs(@m.xa.xmncp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xa.xmncp.msky130_fd_pr__nfet_01v8[vdsat])
if mg < smin
  let smin = mg
end
let mg = abs(@m.xa.xmncn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xa.xmncn.msky130_fd_pr__nfet_01v8[vdsat])
if mg < smin
  let smin = mg
end
let mg = abs(@m.xa.xmpsp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xa.xmpsp.msky130_fd_pr__pfet_01v8[vdsat])
if mg < smin
  let smin = mg
end
let mg = abs(@m.xa.xmpsn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xa.xmpsn.msky130_fd_pr__pfet_01v8[vdsat])
if mg < smin
  let smin = mg
end
let mg = abs(@m.xa.xmpcp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xa.xmpcp.msky130_fd_pr__pfet_01v8[vdsat])
if mg < smin
  let smin = mg
end
let mg = abs(@m.xa.xmpcn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xa.xmpcn.msky130_fd_pr__pfet_01v8[vdsat])
if mg < smin
  let smin = mg
end
let mg = abs(@m.xb.xmnt.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xb.xmnt.msky130_fd_pr__nfet_01v8[vdsat])
if mg < smin
  let smin = mg
end
let mg = abs(@m.xb.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xb.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
if mg < smin
  let smin = mg
end
let mg = abs(@m.xb.xm2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xb.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
if mg < smin
  let smin = mg
end
let mg = abs(@m.xb.xmnsp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xb.xmnsp.msky130_fd_pr__nfet_01v8[vdsat])
if mg < smin
  let smin = mg
end
let mg = abs(@m.xb.xmnsn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xb.xmnsn.msky130_fd_pr__nfet_01v8[vdsat])
if mg < smin
  let smin = mg
end
let mg = abs(@m.xb.xmncp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xb.xmncp.msky130_fd_pr__nfet_01v8[vdsat])
if mg < smin
  let smin = mg
end
let mg = abs(@m.xb.xmncn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xb.xmncn.msky130_fd_pr__nfet_01v8[vdsat])
if mg < smin
  let smin = mg
end
let mg = abs(@m.xb.xmpsp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xb.xmpsp.msky130_fd_pr__pfet_01v8[vdsat])
if mg < smin
  let smin = mg
end
let mg = abs(@m.xb.xmpsn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xb.xmpsn.msky130_fd_pr__pfet_01v8[vdsat])
if mg < smin
  let smin = mg
end
let mg = abs(@m.xb.xmpcp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xb.xmpcp.msky130_fd_pr__pfet_01v8[vdsat])
if mg < smin
  let smin = mg
end
let mg = abs(@m.xb.xmpcn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xb.xmpcn.msky130_fd_pr__pfet_01v8[vdsat])
if mg < smin
  let smin = mg
end
let sat_margin_mv = 1000*smin
let cm_err_mv = abs(cme1)
if abs(cme2) > cm_err_mv
  let cm_err_mv = abs(cme2)
end
echo "cm_err1_mv = $&cme1"
echo "cm_err2_mv = $&cme2"
echo "cm_err_mv = $&cm_err_mv"
echo "sat_margin_mv = $&sat_margin_mv"
* four AC runs: differential voltage and current injection, then common mode
alterparam vdm = 1
reset
ac dec 40 10k 2g
let dvo1 = v(oa_p) - v(oa_n)
let dvl1 = v(la_p) - v(la_n)
let dvi1 = v(ina_p) - v(ina_n)
let dvo2 = v(ob_p) - v(ob_n)
let dvl2 = v(lb_p) - v(lb_n)
let dvi2 = v(inb_p) - v(inb_n)
let tva = -dvo1/dvl1
let tvb = -dvo2/dvl2
* network transfer from the output (network side) to the OTA's input
let ba = dvi1/dvl1
let bb = dvi2/dvl2
alterparam vdm = 0
alterparam idm = 1
reset
ac dec 40 10k 2g
* current into the OTA pin (driver side) and into the network (load side)
let iaa = (0.5 + i(vtap)) - (-0.5 + i(vtan))
let iba = -i(vtap) + i(vtan)
let iab = (0.5 + i(vtbp)) - (-0.5 + i(vtbn))
let ibb = -i(vtbp) + i(vtbn)
let tia = iaa/iba
let tib = iab/ibb
alterparam idm = 0
alterparam vcmi = 1
reset
ac dec 40 10k 2g
let tvca = -v(xa.cms)/v(xa.cmc)
let tvcb = -v(xb.cms)/v(xb.cmc)
alterparam vcmi = 0
alterparam icmi = 1
reset
ac dec 40 10k 2g
let tica = (1 + i(vtac))/(-i(vtac))
let ticb = (1 + i(vtbc))/(-i(vtbc))
let td1 = (ac1.tva*ac2.tia - 1)/(ac1.tva + ac2.tia + 2)
let td2 = (ac1.tvb*ac2.tib - 1)/(ac1.tvb + ac2.tib + 2)
let tc1 = (ac3.tvca*tica - 1)/(ac3.tvca + tica + 2)
let tc2 = (ac3.tvcb*ticb - 1)/(ac3.tvcb + ticb + 2)
let td1db = db(td1)
let td2db = db(td2)
let tc1db = db(tc1)
let tc2db = db(tc2)
let td1ph = 180/pi*cph(td1)
let td2ph = 180/pi*cph(td2)
let tc1ph = 180/pi*cph(tc1)
let tc2ph = 180/pi*cph(tc2)
* OTA gain into its network: T / beta
let a1db = db(td1/ac1.ba)
let a2db = db(td2/ac1.bb)
meas ac fu1 when td1db=0 fall=1
meas ac fu2 when td2db=0 fall=1
meas ac fc1 when tc1db=0 fall=1
meas ac fc2 when tc2db=0 fall=1
meas ac ph1 find td1ph when td1db=0 fall=1
meas ac ph2 find td2ph when td2db=0 fall=1
meas ac phc1 find tc1ph when tc1db=0 fall=1
meas ac phc2 find tc2ph when tc2db=0 fall=1
meas ac gb1 when a1db=0 fall=1
meas ac gb2 when a2db=0 fall=1
meas ac t1dc find td1db at=10e3
meas ac t2dc find td2db at=10e3
meas ac c1dc find tc1db at=10e3
meas ac c2dc find tc2db at=10e3
let pm1_deg = 180 + ph1
let pm2_deg = 180 + ph2
let cm_pm1_deg = 180 + phc1
let cm_pm2_deg = 180 + phc2
let fu1_mhz = fu1/1e6
let fu2_mhz = fu2/1e6
let fc1_mhz = fc1/1e6
let fc2_mhz = fc2/1e6
let gbw1_mhz = gb1/1e6
let gbw2_mhz = gb2/1e6
let pm = pm1_deg
if pm2_deg < pm
  let pm = pm2_deg
end
let cmpm = cm_pm1_deg
if cm_pm2_deg < cmpm
  let cmpm = cm_pm2_deg
end
* void the margins when the operating point is off
if op1.cm_err_mv > 50
  echo "operating point off: output CM error above 50 mV; margins voided"
  let pm = 0
  let cmpm = 0
end
if op1.smin < 0
  echo "operating point off: a signal-path device out of saturation; margins voided"
  let pm = 0
  let cmpm = 0
end
echo "pm1_deg = $&pm1_deg"
echo "pm2_deg = $&pm2_deg"
echo "cm_pm1_deg = $&cm_pm1_deg"
echo "cm_pm2_deg = $&cm_pm2_deg"
echo "fu1_mhz = $&fu1_mhz"
echo "fu2_mhz = $&fu2_mhz"
echo "fc1_mhz = $&fc1_mhz"
echo "fc2_mhz = $&fc2_mhz"
echo "gbw1_mhz = $&gbw1_mhz"
echo "gbw2_mhz = $&gbw2_mhz"
echo "pm_deg = $&pm"
echo "cm_pm_deg = $&cmpm"
.endc
.end
