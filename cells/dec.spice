* dec: the decimator with its supply header and output isolation
.subckt dec VDD VSS PD CLK RUN BS DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7
+ DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15 DVALID
* A level above the leaf cells: decks include it and it is never listed. The
* gate netlist sinc3 (build/gates/sinc3.spice, made from rtl/sinc3.sv by
* make gates) is a listed cell on the switched supply VDDD.

* ---- dec_iso: OUT = IN AND RUN, on the always-on VDD. While RUN is low the
* series NMOS is off and the RUN PMOS holds the NAND high, so an input that
* floats with VDDD draws no crowbar current and OUT is driven low.
* Minimum devices: OUT drives a few fF (a standard-cell input and its wire) and
* changes once a word; 0.42/0.15 um holds it within 1 mV of VSS against 0.2 uA
* of leakage. HVT PMOS, as the kit's cells: while RUN is low the NAND's off
* NMOS pair is a stack and the output PMOS stands alone across VDD (about 80 pA
* a gate at ff_hot with IN at mid-rail); a pfet_01v8 of 0.15 um would leak
* tens of nA there.
.subckt dec_iso IN RUN OUT VDD VSS
* NAND2 (IN, RUN), RUN's NMOS at VSS
XNA NB IN NX VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNR NX RUN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPA NB IN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPR NB RUN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* output inverter
XNO OUT NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPO OUT NB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends dec_iso

* Header (R12): HVT PMOS, off in PD (gate at VDD), so the decimator's leakage
* is one off device's. 20/0.15: converting at ss_cold the decimator draws
* 3.4 uA on average and VDDD dips 95 mV at the clock edges (make dec-supply),
* against about 300 ns of setup slack; its own cells' capacitance and the decap
* below serve the edges.
XHP VDDD PD VDD VDD sky130_fd_pr__pfet_01v8_hvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
* VDDD decap: NMOS gate capacitance, 4 x 10/10 um (about 3.5 pF at tt).
XDC1 VSS VDDD VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XDC2 VSS VDDD VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XDC3 VSS VDDD VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XDC4 VSS VDDD VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XS3 CLK RUN BS Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10
+ Q11 Q12 Q13 Q14 Q15 QV VDDD VSS sinc3

* Output isolation on RUN, not PD: after PD falls the flip-flops hold their
* power-up state until the first CLK edge with VDDD up, and RUN stays low for
* the 32 edges after that (wake), which reset them. RUN's driver in dsm_core
* takes the 34 gates, about 30 fF.
XI0 Q0 RUN DOUT0 VDD VSS dec_iso
XI1 Q1 RUN DOUT1 VDD VSS dec_iso
XI2 Q2 RUN DOUT2 VDD VSS dec_iso
XI3 Q3 RUN DOUT3 VDD VSS dec_iso
XI4 Q4 RUN DOUT4 VDD VSS dec_iso
XI5 Q5 RUN DOUT5 VDD VSS dec_iso
XI6 Q6 RUN DOUT6 VDD VSS dec_iso
XI7 Q7 RUN DOUT7 VDD VSS dec_iso
XI8 Q8 RUN DOUT8 VDD VSS dec_iso
XI9 Q9 RUN DOUT9 VDD VSS dec_iso
XI10 Q10 RUN DOUT10 VDD VSS dec_iso
XI11 Q11 RUN DOUT11 VDD VSS dec_iso
XI12 Q12 RUN DOUT12 VDD VSS dec_iso
XI13 Q13 RUN DOUT13 VDD VSS dec_iso
XI14 Q14 RUN DOUT14 VDD VSS dec_iso
XI15 Q15 RUN DOUT15 VDD VSS dec_iso
XIV QV RUN DVALID VDD VSS dec_iso
.ends dec
