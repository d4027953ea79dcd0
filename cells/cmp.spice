* cmp: StrongARM comparator with SR latch
.subckt cmp INP INN CLK RUN Q QB VDD VSS

* ---- internal clock: CK = CLK AND RUN -------------------------------------
* NAND2: minimum-ish devices; it drives only the CK inverter (about 10 fF).
XGN1 CKN CLK GN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGN2 GN RUN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGP1 CKN CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGP2 CKN RUN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* CK inverter: drives the 4 um tail and four 1 um precharge gates (about 15 fF)
* with a sub-0.3 ns edge, so the evaluation starts sharply.
XIN1 CK CKN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIP1 CK CKN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- StrongARM -------------------------------------------------------------
* Tail switch: W = 4 um at minimum L gives the pair a fast, full Vgs start
* (tail node near VSS) even at ss_cold, 1.62 V, with the input CM at 0.8 V.
* Drawn as two 2 um fingers, one each side of the pair.
XMT NT CK VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Input pair, separate instances for separate mismatch draws. W*L = 3.2 um2:
* the kit's Vth mismatch (3.36 mV um per device) gives 3.36*sqrt(2)/sqrt(3.2)
* = 2.7 mV sigma for the pair, leaving room for the latch's share within 5 mV
* (a 24-instance mismatch run gave 2.9 mV, see benches/cmp_ofs.sp). About
* 25 fF of gate a side loads OTA2's output. Drawn as four 2 um fingers a
* side, ABBA beside BAAB, so both devices share one centroid.
XM1 DN INP NT VSS sky130_fd_pr__nfet_01v8 w=8 l=0.4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2 DP INN NT VSS sky130_fd_pr__nfet_01v8 w=8 l=0.4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Cross-coupled NMOS: W = 2 um, a quarter of the pair, so their mismatch,
* referred to the input, stays a minor part; minimum L for regeneration speed.
XM3 OM OP DN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 OP OM DP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Cross-coupled PMOS: W = 2 um, pulls the winning side back to VDD and holds
* the decision while CK is high; L = 0.3 um trims their Vth spread.
XM5 OM OP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6 OP OM VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Precharge switches on the outputs and on the pair's drains (the latter
* removes the memory of the previous decision): 1/0.2 um restores them in well
* under the 190 ns low half-cycle.
XP1 OM CK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2 OP CK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP3 DN CK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP4 DP CK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- buffers between the latch outputs and the SR latch ------------------
* Two inverters a side. Each first inverter's output sits at the same level
* in every precharge, so the load on OM and OP does not depend on the last
* decision; a NAND gate straight on OM/OP couples its output's state back
* through its gate-drain capacitance and gave more than 1 mV of hysteresis
* (doc/notes/cmp-hysteresis.md). Minimum first stage: about 2 fF on OM, OP.
XAN1 SM OM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAP1 SM OM VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XAN2 SP OP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAP2 SP OP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* Second stage: 1 um / 2 um, drives one NAND input (about 4 fF) quickly.
XBN3 SNB SM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBP3 SNB SM VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBN4 RNB SP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBP4 RNB SP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- NAND SR latch -----------------------------------------------------------
* SNB (= OM, buffered) low sets, RNB (= OP, buffered) low resets.
* Q = NAND3(SNB, QB, RUN): SNB low (INP > INN) or RUN low sets Q.
* NMOS 1.5 um (three in series), PMOS 1 um: drives a few fF of DAC decode plus
* the top level's buffer in well under 1 ns.
XQN1 Q SNB QA VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XQN2 QA QB QC VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XQN3 QC RUN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XQP1 Q SNB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQP2 Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQP3 Q RUN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* QB = NAND2(RNB, Q): RNB low (INN > INP) resets. Same pull-down strength as
* the Q gate (two NMOS in series at 1 um against three at 1.5 um).
XBN1 QB RNB BA VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBN2 BA Q VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBP1 QB RNB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBP2 QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends cmp
