ota1_ac: OTA1 differential and common-mode loop margins in both phases
* Two copies of int1, each with its own bias cell, dac and int2 sampling
* network, clocks held: XA in phase 1 and XB in phase 2, RUN high. ota2's
* summing nodes and outputs are held at VCM and VOCM: in either phase an open
* switch parts them from int1's output, so they do not touch OTA1's loops.
* Loop gain by Tian's double injection, T = (Tv*Ti - 1)/(Tv + Ti + 2): the
* differential loop broken at the OTA's output pins (o driver side, l network
* side), the common-mode loop inside ota1 between cms (driver) and cmc (load).
* Bench-only DC paths are 1e9 H inductors (a short at DC, above 6e12 ohm from
* 1 kHz up): across each Ci1 with the clocked level VCM - VOCM (0.1 V), and from
* the outputs' common mode to cms with the clocked CMFB level. 1 Tohm resistors
* lose to switch leakage at 85 C.
.option num_threads=1
.param vdm = 0 idm = 0 vcmi = 0 icmi = 0

VDD vdd 0 {vdd}
VSS vss 0 0
VREFP vrefp_s 0 1.15
RVREFP vrefp_s vrefp 20
VREFN vrefn_s 0 0.65
RVREFN vrefn_s vrefn 20
VPD pd 0 0

* ---------------- phase 1 (XA) ----------------
XBA vdd vss pd vrefp vrefn iba ib2a vcma vocma bias
XDIB2A ib2a ib2a vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
RXAP vcma xa_p 1k
RXAN vcma xa_n 1k
XSCA xa_p xa_n s1a_p s1a_n vcma suma_p suma_n la_p la_n vdd vss vdd vss vss vdd vdd vss vdd vss int1_sc
XA suma_n suma_p oa_p oa_n vocma iba vdd vss vss vdd vdd vdd vss ota1
XDA vdd vss vdd vss vss vdd vrefp vrefn vcma s1a_p s1a_n d2a_p d2a_n vdd vss dac
XS2A la_p la_n d2a_p d2a_n vcma vocma vcma vcma vocma vocma vdd vss vss vdd vdd vss vss vdd vdd vss vdd vss int2_sc
* Tian sources, differential and common mode
VTAP la_p oa_p DC 0 AC {vdm/2}
VTAN la_n oa_n DC 0 AC {vdm/2} 180
ITAP 0 oa_p DC 0 AC {idm/2}
ITAN 0 oa_n DC 0 AC {idm/2} 180
VTAC xa.cmc xa.cms DC 0 AC {vcmi}
ITAC 0 xa.cms DC 0 AC {icmi}
* bench DC paths
LDAP suma_p qa_p 1e9
VDAP qa_p la_p 0.1
LDAN suma_n qa_n 1e9
VDAN qa_n la_n 0.1
BCA qca 0 V=(v(oa_p)+v(oa_n))/2 - v(vocma) + v(xa.vbcm)
LCA qca xa.cms 1e9

* ---------------- phase 2 (XB) ----------------
XBB vdd vss pd vrefp vrefn ibb ib2b vcmb vocmb bias
XDIB2B ib2b ib2b vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
RXBP vcmb xb_p 1k
RXBN vcmb xb_n 1k
XSCB xb_p xb_n s1b_p s1b_n vcmb sumb_p sumb_n lb_p lb_n vss vdd vss vdd vdd vss vdd vss vdd vss int1_sc
XB sumb_n sumb_p ob_p ob_n vocmb ibb vss vdd vdd vss vdd vdd vss ota1
XDB vdd vss vss vdd vdd vss vrefp vrefn vcmb s1b_p s1b_n d2b_p d2b_n vdd vss dac
XS2B lb_p lb_n d2b_p d2b_n vcmb vocmb vcmb vcmb vocmb vocmb vss vdd vdd vss vss vdd vdd vss vdd vss vdd vss int2_sc
VTBP lb_p ob_p DC 0 AC {vdm/2}
VTBN lb_n ob_n DC 0 AC {vdm/2} 180
ITBP 0 ob_p DC 0 AC {idm/2}
ITBN 0 ob_n DC 0 AC {idm/2} 180
VTBC xb.cmc xb.cms DC 0 AC {vcmi}
ITBC 0 xb.cms DC 0 AC {icmi}
LDBP sumb_p qb_p 1e9
VDBP qb_p lb_p 0.1
LDBN sumb_n qb_n 1e9
VDBN qb_n lb_n 0.1
BCB qcb 0 V=(v(ob_p)+v(ob_n))/2 - v(vocmb) + v(xb.vbcm)
LCB qcb xb.cms 1e9

* starting guesses for the operating point (not constraints)
.nodeset v(oa_p)=0.8 v(oa_n)=0.8 v(ob_p)=0.8 v(ob_n)=0.8 v(suma_p)=0.9 v(suma_n)=0.9 v(sumb_p)=0.9 v(sumb_n)=0.9
.option itl1=400
.control
set num_threads=1
op

* operating point: output CM error and the least drain-source voltage of the
* signal path, from node voltages of the labelled inner nets
let cme1 = 1000*((v(oa_p)+v(oa_n))/2 - v(vocma))
let cme2 = 1000*((v(ob_p)+v(ob_n))/2 - v(vocmb))
let vdsa = vector(11)
let vdsa[0] = v(vdd) - v(xa.fp)
let vdsa[1] = v(vdd) - v(xa.fn)
let vdsa[2] = v(xa.fp) - v(oa_p)
let vdsa[3] = v(xa.fn) - v(oa_n)
let vdsa[4] = v(oa_p) - v(xa.sp)
let vdsa[5] = v(oa_n) - v(xa.sn)
let vdsa[6] = v(xa.sp)
let vdsa[7] = v(xa.sn)
let vdsa[8] = v(xa.tail)
let vdsa[9] = v(xa.fp) - v(xa.tail)
let vdsa[10] = v(xa.fn) - v(xa.tail)
let vdsb = vector(11)
let vdsb[0] = v(vdd) - v(xb.fp)
let vdsb[1] = v(vdd) - v(xb.fn)
let vdsb[2] = v(xb.fp) - v(ob_p)
let vdsb[3] = v(xb.fn) - v(ob_n)
let vdsb[4] = v(ob_p) - v(xb.sp)
let vdsb[5] = v(ob_n) - v(xb.sn)
let vdsb[6] = v(xb.sp)
let vdsb[7] = v(xb.sn)
let vdsb[8] = v(xb.tail)
let vdsb[9] = v(xb.fp) - v(xb.tail)
let vdsb[10] = v(xb.fn) - v(xb.tail)
let vds_min_mv = 1000*vecmin(vdsa)
if 1000*vecmin(vdsb) < vds_min_mv
  let vds_min_mv = 1000*vecmin(vdsb)
end
let cm_err_mv = abs(cme1)
if abs(cme2) > cm_err_mv
  let cm_err_mv = abs(cme2)
end
echo "cm_err1_mv = $&cme1"
echo "cm_err2_mv = $&cme2"
echo "cm_err_mv = $&cm_err_mv"
echo "vds_min_mv = $&vds_min_mv"
* four AC runs: differential voltage and current injection, then common mode
alterparam vdm = 1
reset
ac dec 40 1k 2g
let dvo1 = v(oa_p) - v(oa_n)
let dvl1 = v(la_p) - v(la_n)
let dvi1 = v(suma_n) - v(suma_p)
let dvo2 = v(ob_p) - v(ob_n)
let dvl2 = v(lb_p) - v(lb_n)
let dvi2 = v(sumb_n) - v(sumb_p)
let tva = -dvo1/dvl1
let tvb = -dvo2/dvl2
* network transfer from the output (network side) to the OTA's input
let ba = dvi1/dvl1
let bb = dvi2/dvl2
alterparam vdm = 0
alterparam idm = 1
reset
ac dec 40 1k 2g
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
ac dec 40 1k 2g
let tvca = -v(xa.cms)/v(xa.cmc)
let tvcb = -v(xb.cms)/v(xb.cmc)
alterparam vcmi = 0
alterparam icmi = 1
reset
ac dec 40 1k 2g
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
meas ac a01 find a1db at=1e3
meas ac a02 find a2db at=1e3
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
let a0_min_db = 60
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
* an OTA out of saturation loses its gain: 1 kHz lies below the dominant pole
if a01 < a0_min_db or a02 < a0_min_db
  echo "operating point off: OTA gain at 1 kHz below its design value; margins voided"
  let pm = 0
  let cmpm = 0
end
if op1.vds_min_mv < 100
  echo "operating point off: a signal-path device with under 100 mV across it; margins voided"
  let pm = 0
  let cmpm = 0
end
echo "a0_1_db = $&a01"
echo "a0_2_db = $&a02"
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
