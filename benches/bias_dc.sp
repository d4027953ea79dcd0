bias_dc: currents, reference taps, tap kicks and power-down of the bias cell
* Supply ramps 0 -> vdd in 1 us with PD low (the run starts from the trivial
* operating point; every figure comes from the transient).
*  15 us  IB1 (into the OTA's IB diode, nfet_01v8_lvt 4/1), IB2 (into a source
*         at 0.5 V, the low end of the IB node), VDD and reference currents,
*         VCM and VOCM.
*  16 us  one-sided kick on VCM: 0.2 pF MIM driven by a 0.25 V step (Cd2's plate
*         moving from VREFP to VCM with no partner); settle to 0.1 mV.
*  17 us  the same kick on VOCM.
*  18 us  the IB2 source steps to 0.8 V (the high end): IB2 read at 19 us.
*  20 us  PD rises; at 35 us the VDD current (leakage) and the references'
*         current (the string's switch open) are read.
* Prints ib1_ua, ib2_lo_ua, ib2_hi_ua, ib_comp_pct (IB2 change from 0.5 to
* 0.8 V), idd_ua (all of VDD, outputs included), icore_ua (idd less IB1 and
* IB2), iref_ua, vcm_v, vocm_v, vcm_kick_mv, vcm_settle_ns, vocm_kick_mv,
* vocm_settle_ns, ipd_na (VDD in power-down), ib1_pd_na, iref_pd_ua.
.option num_threads=1
.option reltol=1e-6 vntol=1e-8 abstol=1e-13

VDD vdd 0 PWL(0 0 1u {vdd})
VREFP vrefp_s 0 1.15
RVREFP vrefp_s vrefp 20
VREFN vrefn_s 0 0.65
RVREFN vrefn_s vrefn 20
VPD pd_s 0 PWL(0 0 20u 0 20.01u {vdd})
RPD pd_s pd 100

XDUT vdd 0 pd vrefp vrefn ib1 ib2 vcm vocm bias
VM1 ib1 ib1_d 0
XL1 ib1_d ib1_d 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
VM2 ib2 0 PWL(0 0 1u 0.5 18u 0.5 18.01u 0.8)

* kick sources: 0.25 V steps in 1 ns through 0.2 pF MIM capacitors
VKC kc 0 PWL(0 0 16u 0 16.001u 0.25)
XKC kc vcm sky130_fd_pr__cap_mim_m3_1 w=10 l=10
VKO ko 0 PWL(0 0 17u 0 17.001u 0.25)
XKO ko vocm sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.tran 2n 35u
.control
save v(vcm) v(vocm) i(vm1) i(vm2) i(vdd) i(vrefp)
run
meas tran ib1_a avg i(vm1) from=14.5u to=15u
meas tran ib2_a avg i(vm2) from=14.5u to=15u
meas tran ib2_b avg i(vm2) from=18.5u to=19u
meas tran idd_a avg i(vdd) from=14.5u to=15u
meas tran iref_a avg i(vrefp) from=14.5u to=15u
meas tran vcm_a avg v(vcm) from=14.5u to=15u
meas tran vocm_a avg v(vocm) from=14.5u to=15u
meas tran vcm_pk max v(vcm) from=16u to=16.2u
meas tran vocm_pk max v(vocm) from=17u to=17.2u
let thc = vcm_a + 1e-4
let tho = vocm_a + 1e-4
meas tran t_c when v(vcm)=$&thc cross=last from=16u to=16.6u
meas tran t_o when v(vocm)=$&tho cross=last from=17u to=17.6u
meas tran idd_pd avg i(vdd) from=34.5u to=35u
meas tran ib1_pd avg i(vm1) from=34.5u to=35u
meas tran iref_pd avg i(vrefp) from=34.5u to=35u
let ib1_ua = ib1_a*1e6
let ib2_lo_ua = ib2_a*1e6
let ib2_hi_ua = ib2_b*1e6
let ib_comp_pct = 100*(ib2_b - ib2_a)/ib2_a
let idd_ua = -idd_a*1e6
let icore_ua = idd_ua - ib1_ua - ib2_lo_ua
let iref_ua = -iref_a*1e6
let vcm_v = vcm_a
let vocm_v = vocm_a
let vcm_kick_mv = (vcm_pk - vcm_a)*1e3
let vocm_kick_mv = (vocm_pk - vocm_a)*1e3
let vcm_settle_ns = (t_c - 16u)*1e9
let vocm_settle_ns = (t_o - 17u)*1e9
let ipd_na = -idd_pd*1e9
let ib1_pd_na = ib1_pd*1e9
let iref_pd_ua = -iref_pd*1e6
echo "ib1_ua = $&ib1_ua"
echo "ib2_lo_ua = $&ib2_lo_ua"
echo "ib2_hi_ua = $&ib2_hi_ua"
echo "ib_comp_pct = $&ib_comp_pct"
echo "idd_ua = $&idd_ua"
echo "icore_ua = $&icore_ua"
echo "iref_ua = $&iref_ua"
echo "vcm_v = $&vcm_v"
echo "vocm_v = $&vocm_v"
echo "vcm_kick_mv = $&vcm_kick_mv"
echo "vcm_settle_ns = $&vcm_settle_ns"
echo "vocm_kick_mv = $&vocm_kick_mv"
echo "vocm_settle_ns = $&vocm_settle_ns"
echo "ipd_na = $&ipd_na"
echo "ib1_pd_na = $&ib1_pd_na"
echo "iref_pd_ua = $&iref_pd_ua"
.endc
.end
