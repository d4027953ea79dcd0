* clkgen: two-phase non-overlapping clock generator
.subckt clkgen CLK PD PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB CKC VDD VSS


* ---- clkgen_ph: one phase's NOR3, delay taps and output drivers ---------------
* CI: the clock in this phase's sense (high in its phase); FB: the other phase's
* late output; outputs PHE, PHEB, PH, PHB and a small copy CKO of PH.
.subckt clkgen_ph CI FB PD PHE PHEB PH PHB CKO VDD VSS
* NOR3 (N = NOR of CI, FB, PD): high only when this phase's clock is high,
* the other phase is off and PD is low. Series PMOS at 2 um keep the rising
* edge near the falling one; the NOR's low threshold adds to the gap.
XNN1 N CI VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNN2 N FB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNN3 N PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNP1 NA CI VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNP2 NB FB NA VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNP3 N PD NB VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Non-overlap delay: a long-channel inverter (L = 3 um, about 1 ns at tt
* into the next gate; its delay tracks the drivers' across corners) and a
* strong inverter, so that the early tap E is a stiff node for both the true
* and the complement path (a weak E delayed the TG path, which loads it more).
XD1N X1 N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD1P X1 N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD2N E X1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD2P E X1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Early lead: the same pair from E to the late tap L; PHE leads PH by its
* delay (>= 0.5 ns at ff_cold).
XD3N X3 E VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD3P X3 E VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD4N L X3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD4P L X3 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Early outputs. True: pre-inverter then driver. Complement: always-on TG
* then driver (the TG's delay stands in for the pre-inverter's).
* Pre-inverter and TG: 0.5 um / 1.2 um, each drives one driver's gate (about
* 8 fF) with similar resistance. The TG's PMOS keeps L = 0.15 um: it is always
* on, with no voltage across it at rest, so it does not leak, and the shorter L
* keeps the complement path as fast as the true one at ss_cold.
XEAN EY E VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XEAP EY E VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.2 ad=0.348 as=0.348 pd=2.98 ps=2.98
XETN E VDD EZ VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XETP E VSS EZ VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
* Drivers for 0.3 pF (switch gates plus wire): NMOS 1.2 um, PMOS 5.5/0.2 um
* (for close rise and fall at ss_cold) give 10-90 % edges of about 1-1.5 ns
* at tt and under 2 ns at ss_cold.
XEDN PHE EY VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XEDP PHE EY VDD VDD sky130_fd_pr__pfet_01v8 w=5.5 l=0.2 ad=1.595 as=1.595 pd=11.58 ps=11.58
XEBN PHEB EZ VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XEBP PHEB EZ VDD VDD sky130_fd_pr__pfet_01v8 w=5.5 l=0.2 ad=1.595 as=1.595 pd=11.58 ps=11.58
* Late outputs: same structure on tap L.
XLAN LY L VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLAP LY L VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.2 ad=0.348 as=0.348 pd=2.98 ps=2.98
XLTN L VDD LZ VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLTP L VSS LZ VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XLDN PH LY VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XLDP PH LY VDD VDD sky130_fd_pr__pfet_01v8 w=5.5 l=0.2 ad=1.595 as=1.595 pd=11.58 ps=11.58
XLBN PHB LZ VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XLBP PHB LZ VDD VDD sky130_fd_pr__pfet_01v8 w=5.5 l=0.2 ad=1.595 as=1.595 pd=11.58 ps=11.58
* Comparator clock copy: minimum pre-inverter and a 0.5/1.2 um driver for
* about 20 fF, with a delay close to PH's.
XCAN CY L VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCAP CY L VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCDN CKO CY VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCDP CKO CY VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.2 ad=0.348 as=0.348 pd=2.98 ps=2.98
.ends clkgen_ph

* ---- input stage ---------------------------------------------------------------
* PDB = NOT PD (minimum inverter).
XPIN PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPIP PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* CA = NAND(CLK, PDB) = NOT CLK when running, static 1 in PD. 1 um devices:
* CLK sees about 4 fF behind its 100 ohm; CA drives NOR3 and CB inputs.
XKN1 CA CLK KA VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKN2 KA PDB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKP1 CA CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKP2 CA PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* CB = NOT CA = CLK AND NOT PD.
XKN3 CB CA VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XKP3 CB CA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- the two phases -------------------------------------------------------------
* Phase 1: NOR of CA (low while CLK is high), PH2 and PD.
X1 CA PH2 PD PH1E PH1EB PH1 PH1B CKC VDD VSS clkgen_ph
* Phase 2: NOR of CB (low while CLK is low), PH1 and PD. Its CKO copy is kept
* for symmetry of the taps' loads and drives only its own wire.
X2 CB PH1 PD PH2E PH2EB PH2 PH2B CK2N VDD VSS clkgen_ph

.ends clkgen
