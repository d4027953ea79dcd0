startup: start-up of the bias cell after a supply ramp and after power-down
* Part 1: VDD ramps 0 -> vdd in 1 us with PD low; the delay runs from VDD
*         reaching 90 % to IB1 settling within 10 % of its part-1 final value.
* Part 2: PD high from 20 us to 30 us (the reference must fall to leakage),
*         then PD falls; the delay runs from PD's 50 % fall to IB1 settling
*         within 10 % of its part-2 final value.
* "Settling within 10 %" is the last entry into the 90-110 % band, so a
* slow tail or an overshoot is caught, not only the first 90 % crossing.
* Loads: IB1 and IB2 each into the OTA's IB diode (nfet_01v8_lvt 4/1,
* gate = drain), through 0 V ammeters. References as in benches/interface.sp.
* Prints start_ramp_us, start_pd_us, start_us (the later) and ib1_ua.
* The run starts at VDD = 0, so its operating point is the trivial one.
.option num_threads=1
* tight tolerances: at the default ones IB1's decay in power-down read 110 nA
* at ss_cold on the extracted bias, 0.6 nA with these (doc/notes/startup-pd-tolerance.md)
.option reltol=1e-6 abstol=1e-13

VDD vdd 0 PWL(0 0 1u {vdd})
VREFP vrefp_s 0 1.15
RVREFP vrefp_s vrefp 20
VREFN vrefn_s 0 0.65
RVREFN vrefn_s vrefn 20
VPD pd_s 0 PWL(0 0 20u 0 20.01u {vdd} 30u {vdd} 30.01u 0)
RPD pd_s pd 100

XDUT vdd 0 pd vrefp vrefn ib1 ib2 vcm vocm bias
VM1 ib1 ib1_d 0
XL1 ib1_d ib1_d 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
VM2 ib2 ib2_d 0
XL2 ib2_d ib2_d 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.tran 5n 45u
.control
save v(vdd) v(pd) i(vm1)
run
* events (the supply's final value is read from the run)
meas tran vdd_fin find v(vdd) at=10u
let vdd90 = 0.9*vdd_fin
let vddhalf = 0.5*vdd_fin
meas tran t_vdd90 when v(vdd)=$&vdd90 rise=1
meas tran t_pdfall when v(pd)=$&vddhalf fall=1 td=25u
* final currents of each part
meas tran i_fin1 avg i(vm1) from=18u to=19.5u
meas tran i_pdoff max i(vm1) from=25u to=29.9u
meas tran i_fin2 avg i(vm1) from=43u to=44.5u
* the later of the last entries into the 90-110 % band, part 1
let lo1 = 0.9*i_fin1
let hi1 = 1.1*i_fin1
meas tran t_lo1 when i(vm1)=$&lo1 cross=last from=0 to=19.5u
meas tran pk1 max i(vm1) from=0 to=19.5u
let t_in1 = t_lo1
if pk1 > hi1
  meas tran t_hi1 when i(vm1)=$&hi1 cross=last from=0 to=19.5u
  if t_hi1 > t_in1
    let t_in1 = t_hi1
  end
end
* part 2
let lo2 = 0.9*i_fin2
let hi2 = 1.1*i_fin2
meas tran t_lo2 when i(vm1)=$&lo2 cross=last from=30u to=44.5u
meas tran pk2 max i(vm1) from=30u to=44.5u
let t_in2 = t_lo2
if pk2 > hi2
  meas tran t_hi2 when i(vm1)=$&hi2 cross=last from=30u to=44.5u
  if t_hi2 > t_in2
    let t_in2 = t_hi2
  end
end
* The reference must have started in both parts, or the delays mean nothing.
if i_fin1 < 1e-6
  echo "error: the reference did not start after the supply ramp"
  quit 1
end
if i_fin2 < 1e-6
  echo "error: the reference did not start after power-down"
  quit 1
end
* Power-down must have cut IB1 to below 1 % of its final value, or the
* second part measures nothing: the figures are then not printed.
if i_pdoff > 0.01*i_fin2
  echo "error: IB1 in power-down is not off"
  quit 1
end
let start_ramp_us = (t_in1 - t_vdd90)*1e6
let start_pd_us = (t_in2 - t_pdfall)*1e6
let start_us = start_ramp_us
if start_pd_us > start_ramp_us
  let start_us = start_pd_us
end
let ib1_ua = i_fin2*1e6
echo "start_ramp_us = $&start_ramp_us"
echo "start_pd_us = $&start_pd_us"
echo "start_us = $&start_us"
echo "ib1_ua = $&ib1_ua"
.endc
.end
