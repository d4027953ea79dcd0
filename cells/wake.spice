* wake: power-on reset, PD synchroniser, wake counter and RUN's flip-flop
.subckt wake CLK PD RQ VDD VSS

* ---- wake_dff: rising-edge D flip-flop with asynchronous reset (R high, RB low:
* Q = 0). Static master-slave with transmission gates. In reset the master's
* NAND forces MB = 1 and the slave's NOR forces Q = 0, so the slave node S is 1
* either way (TG3 passes MB = 1, TG4 passes QN = 1) and Q stays 0 when the
* reset ends, whatever the clock level.
* Ports: D C R RB Q QN (QN = NOT Q, the slave's feedback inverter). Minimum-size
* devices: each node drives one or two gates at 2.56 MHz or slower.
.subckt wake_dff D C R RB Q QN VDD VSS
* local clock complement
XCIN CB C VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCIP CB C VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* master input TG, open while C is low
XT1N D CB A VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT1P D C A VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* master NAND2: MB = NAND(A, RB)
XM1N MB A MX VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2N MX RB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1P MB A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2P MB RB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* master feedback inverter and TG, closed while C is high. The two TGs overlap
* only for the local inverter's delay; L = 0.5 um keeps the feedback weak there.
XF1N FA MB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XF1P FA MB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT2N FA C A VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT2P FA CB A VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* slave input TG, open while C is high
XT3N MB C S VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT3P MB CB S VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* slave NOR2: Q = NOR(S, R)
XS1N Q S VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2N Q R VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS1P SX S VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XS2P Q R SX VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* slave feedback inverter (its output is QN) and TG, closed while C is low.
* QN also clocks the next counter bit, so this inverter is not weakened.
XF2N QN Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XF2P QN Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XT4N QN CB S VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT4P QN C S VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends wake_dff

* ---- power-on reset ---------------------------------------------------------------
* Long PMOS chain, gates at VSS: 5 x W/L = 0.42/8 um, about 0.9 Mohm each at
* tt; five, not more, so that the reset ends
* soon enough for the 32 wake cycles to follow within the 48 us bench.
XR0 VDD VSS PR1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR1 PR1 VSS PR2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR2 PR2 VSS PR3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR3 PR3 VSS PR4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR4 PR4 VSS PN VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 2 pF MIM, 32 x 32 um (about 2 fF/um2), top plate on PN.
XCP PN VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32
* Schmitt inverter on PN (6 devices): SB high while PN is low. The feedback
* pair moves the upper threshold towards VDD, so a slow PN gives one clean edge.
XSP1 SPA PN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSP2 SB PN SPA VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSP3 SPA SB VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN1 SB PN SNA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN2 SNA PN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN3 SNA SB VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* POR = SB buffered (two minimum inverters)
XSI1N PORB SB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSI1P PORB SB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSI2N POR PORB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSI2P POR PORB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ---- counter reset: RST = PD OR POR, RSTB its complement -------------------------
XRN1 RS0 PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRN2 RS0 POR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRP1 RX PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRP2 RS0 POR RX VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* RST and RSTB: 0.5/1 um inverters
XRIN RST RS0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRIP RST RS0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRBN RSTB RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRBP RSTB RST VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- release of PD, synchronised to CLK ----------------------------------------
* PD (or POR) resets both stages. The first rising CLK edge after the release
* sets PS1 and the next falling edge sets PS2, so the counter leaves reset while
* CLK is low, wherever in the cycle PD fell. That first edge counts as one: the
* counter starts at 1 and RUN rises on the 32nd rising edge after PD falls.
XSYN CLKN CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSYP CLKN CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XS1 VDD CLK RST RSTB PS1 PS1N VDD VSS wake_dff
XS2 PS1 CLKN RST RSTB PS2 PS2N VDD VSS wake_dff
* counter reset RC = NOT PS2 and RCB, 0.5/1 um for the 12 reset gates
XRCN RC PS2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRCP RC PS2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRDN RCB RC VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRDP RCB RC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- wake counter ------------------------------------------------------------------
* counter clock CC = NOR(CAS, RQ) = CLK AND PS2 AND NOT RUN
XCSN1 CAS CLK CSX VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCSN2 CSX PS2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCSP1 CAS CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCSP2 CAS PS2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCCN1 CC CAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCCN2 CC RQ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCCP1 CCX CAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCCP2 CC RQ CCX VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* toggle flip-flops (D = QN), ripple up-counter
* Bit 1 is clocked by Q0 rising, not QN0, which makes bit 0 count inverted: the
* reset state reads 1, and bit 4 falls on the 31st count.
XB0 QN0 CC RC RCB Q0 QN0 VDD VSS wake_dff
XB1 QN1 Q0 RC RCB Q1 QN1 VDD VSS wake_dff
XB2 QN2 QN1 RC RCB Q2 QN2 VDD VSS wake_dff
XB3 QN3 QN2 RC RCB Q3 QN3 VDD VSS wake_dff
XB4 QN4 QN3 RC RCB Q4 QN4 VDD VSS wake_dff
* RUN flip-flop, clocked when bit 4 falls
XBR VDD QN4 RC RCB RQ RQN VDD VSS wake_dff

.ends wake
