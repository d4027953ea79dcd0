* bias: constant-gm current reference and VCM/VOCM string
.subckt bias VDD VSS PD VREFP VREFN IB1 IB2 VCM VOCM
*
* --- Power-down logic: PDB = not PD, static CMOS, no current in either state;
* minimum sizes, it drives the gates of XMPPD and the string switch (about 70 fF).
XMPI PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNI PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
*
* --- Core NMOS: 4/2 units; L = 2 um for matching and low output conductance,
* W/L = 2 puts 2.5 uA in moderate inversion (Vgs about 0.65 V at tt, 0.70 V
* at ss_cold). MN2 is K = 4 separate units (one mismatch draw each).
XMN1 NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2A PG NG NR VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2B PG NG NR VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2C PG NG NR VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2D PG NG NR VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* RB: about 24.5 kohm (325 ohm/sq, 1.41 um wide for accuracy) sets 2.5 uA a
* branch at tt (IB1 = 9.96 uA); it drops about 60 mV.
XRB NR VSS VSS sky130_fd_pr__res_high_po w=1.41 l=105
* --- Core PMOS mirror: LVT, since pfet_01v8 needs Vsg of about 1.1-1.25 V at
* these currents, which with the NMOS Vgs leaves nothing at 1.62 V; LVT 4/4
* needs about 0.8-0.9 V. L = 4 um for output resistance (the IB compliance
* above); W/L = 1 keeps the units out of weak inversion for matching.
XMP3 NG PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP4 PG PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
*
* --- Outputs: four units of the mirror each (10 uA at tt), separate instances.
XMO1A IB1 PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1B IB1 PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1C IB1 PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1D IB1 PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO2A IB2 PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO2B IB2 PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO2C IB2 PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO2D IB2 PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
*
* --- Start-up.
* Weak pull-up of X: two 0.55/20 pfet_01v8 in series, gate PD (on unless
* powered down): about 0.2 uA, far below what XMSD sinks once NG is up.
* (0.42/20 has a negative Pclm in the ss model and stops ngspice.)
XMSP1 XS PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
XMSP2 X PD XS VDD sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
* Detector: 2/1 on NG sinks a few uA when the core runs (same Vgs as MN1),
* so X sits within tens of mV of VSS.
XMSD X NG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* X held low in power-down (the pull-up is off then too).
XMSX X PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Injector: 1/1 from PG to NG; with Vgs near VDD it starts the core in under
* 1 us; off (Vgs < 0) once X is low.
XMSI PG X NG VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
*
* --- Power-down switches: minimum length, 1 um; they only hold gates.
XMPPD PG PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNPD NG PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
*
* --- Reference string: ten equal units (separate instances, equal head
* resistances, so the taps are exact ratios), res_high_po 1.41 x 20.5 um,
* about 5.0 kohm each; the body is the substrate.
XRS1 VREFP S1 VSS sky130_fd_pr__res_high_po w=1.41 l=20.5
XRS2 S1 S2 VSS sky130_fd_pr__res_high_po w=1.41 l=20.5
XRS3 S2 S3 VSS sky130_fd_pr__res_high_po w=1.41 l=20.5
XRS4 S3 S4 VSS sky130_fd_pr__res_high_po w=1.41 l=20.5
XRS5 S4 VCM VSS sky130_fd_pr__res_high_po w=1.41 l=20.5
XRS6 VCM S6 VSS sky130_fd_pr__res_high_po w=1.41 l=20.5
XRS7 S6 VOCM VSS sky130_fd_pr__res_high_po w=1.41 l=20.5
XRS8 VOCM S8 VSS sky130_fd_pr__res_high_po w=1.41 l=20.5
XRS9 S8 S9 VSS sky130_fd_pr__res_high_po w=1.41 l=20.5
XRS10 S9 S10 VSS sky130_fd_pr__res_high_po w=1.41 l=20.5
* String switch at the VREFN end, off in PD: the string then carries no
* current and every tap sits at VREFP through it, held, not floating, for the
* CMFB and DAC switches. An NMOS there has Vgs = VDD - 0.65 V; at the VREFP end
* an NMOS would have 0.47 V at 1.62 V, and a PMOS 1.15 V, near a pfet_01v8's
* threshold at ss_cold.
* LVT against the 0.65 V source bias; 8 x 5/0.15 um, about 100 ohm at ss_hot,
* puts VCM and VOCM 0.4 and 0.5 mV above their ratios (0.2 mV at tt).
XMSW S10 PDB VREFN VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=8 m=8
* Tap decoupling: 0.5 pF MIM each (16 x 16 um), see the header for the kick.
XCCM VCM VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCOCM VOCM VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
.ends bias
