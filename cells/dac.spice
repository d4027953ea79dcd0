* dac: 1-bit reference DAC
*
* plate levels (the DAC's switches only; off leaves the plate to the integrator)
*   plate | phase 1 (PH1)  | phase 2, D = 1 | phase 2, D = 0
*   S1P   | off (int1: INP)| VREFP          | VREFN
*   S1N   | off (int1: INN)| VREFN          | VREFP
*   D2P   | VCM            | VREFP          | VREFN
*   D2N   | VCM            | VREFN          | VREFP
.subckt dac D DB PH1 PH1B PH2 PH2B VREFP VREFN VCM S1P S1N D2P D2N VDD VSS
*
* --- Decode. NAND2: series NMOS 2 um (two in series match a 1 um inverter's
* pull-down), PMOS 2 um each; it drives four PMOS switch gates (about 0.12 pF).
XNA1 ENPB PH2 NA1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNA2 NA1 D VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPA1 ENPB PH2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPA2 ENPB D VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB1 ENNB PH2 NB1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB2 NB1 DB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB1 ENNB PH2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB2 ENNB DB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* NOR2: series PMOS 4 um (the slow stack, two in series, about 2.5x an NMOS
* for equal rise and fall), NMOS 1 um each; it drives four NMOS switch gates.
XPC1 NC1 PH2B VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPC2 ENP DB NC1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNC1 ENP PH2B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNC2 ENP DB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD1 ND1 PH2B VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPD2 ENN D ND1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XND1 ENN PH2B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND2 ENN D VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
*
* --- Switches: one tg each (about 400 ohm worst at ss_cold: tau = 0.4 ns with
* 1 pF, so 0.01 % (9.2 tau) needs about 4 ns of the 40 ns allowed; with the
* decode's delay and the switch's turn-on, benches/dac_levels.sp reads
* 13.2 ns at ss_cold and 13.7 ns at ss_hot on the schematic; a second tg
* would only add charge injection).
* Phase 2, D = 1: S1P and D2P to VREFP, S1N and D2N to VREFN.
XT1 VREFP S1P ENP ENPB VDD VSS tg
XT2 VREFN S1N ENP ENPB VDD VSS tg
XT3 VREFP D2P ENP ENPB VDD VSS tg
XT4 VREFN D2N ENP ENPB VDD VSS tg
* Phase 2, D = 0: S1P and D2P to VREFN, S1N and D2N to VREFP.
XT5 VREFN S1P ENN ENNB VDD VSS tg
XT6 VREFP S1N ENN ENNB VDD VSS tg
XT7 VREFN D2P ENN ENNB VDD VSS tg
XT8 VREFP D2N ENN ENNB VDD VSS tg
* Phase 1: D2P and D2N to VCM (Cd2's defined phase-1 level).
XT9 VCM D2P PH1 PH1B VDD VSS tg
XT10 VCM D2N PH1 PH1B VDD VSS tg
.ends dac
