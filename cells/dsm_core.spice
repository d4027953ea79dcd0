* dsm_core: the modulator without its wake logic
.subckt dsm_core VDD VSS INP INN VREFP VREFN CLK PD RQ BS RUN
XBIAS VDD VSS PD VREFP VREFN IB1 IB2 VCM VOCM bias
XCLK CLK PD PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB CKC VDD VSS clkgen
XI1 INP INN S1P S1N VCM VOCM Y1P Y1N PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB RUN RUNB IB1 VDD VSS int1
XI2 Y1P Y1N D2P D2N VCM VOCM Y2P Y2N PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB RUN RUNB IB2 VDD VSS int2
XCMP Y2P Y2N CKC RUN Q QB VDD VSS cmp
XDAC Q QB PH1 PH1B PH2 PH2B VREFP VREFN VCM S1P S1N D2P D2N VDD VSS dac

* RUN's drivers: RUNB = NOT RQ and RUN = NOT RQB, 1/2 um each for the
* integrators' reset and hold switches, the comparator and the decimator (tens of fF)
XOI1N RQB RQ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOI1P RQB RQ VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XORN RUN RQB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XORP RUN RQB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOBN RUNB RQ VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOBP RUNB RQ VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Bitstream buffer for 1 pF: a small inverter (light load on Q, which also drives
* the dac's decode) and a 4x one; 3/6 um gives ~2 ns edges into 1 pF at ss_cold.
XB1N QBUF Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XB1P QBUF Q VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XB2N BS QBUF VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XB2P BS QBUF VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends dsm_core
