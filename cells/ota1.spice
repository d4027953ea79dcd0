* ota1: fully differential folded-cascode OTA of the first integrator, with
* switched-capacitor common-mode feedback.
* Ports: INP INN OUTP OUTN VOCM IB PH1 PH1B PH2 PH2B RUN VDD VSS
* OUTP rises with INP; the integrator puts Ci between INN and OUTP and between
* INP and OUTN.
*
* Bias: the bias block sources 10 uA (tt; about 0.6x at ss_cold to 1.6x at
* ff_hot) into IB, a diode-connected NMOS. Every current is a ratio of it, in
* units of the same width so that the ratios hold at every corner:
*   tail 40 uA (16 units), each NMOS sink 20 uA (8 units), each PMOS source
*   40 uA (8 units), four bias branches of 5 uA. With IB at 0 the OTA draws
*   nothing (power-down).
* Headroom (1.62 V, outputs 0.8 +- 0.2 V per side): the cascode gates are a
* cascode replica's gate-source voltage plus 5 uA through a high-resistance
* poly resistor, so each current source keeps vds = I*R (0.26 V PMOS, 0.24 V
* NMOS at 10 uA): with the constant-gm bias, I*R tracks the sources' vdsat.
*
* Common-mode feedback (Castello type): sense capacitors Cc from each output
* to cms; refresh capacitors Cr that sit between VOCM and vbcm in phase 2 and
* across Cc (output to cms) in phase 1. vbcm is a replica of the balanced sink
* gate: a PMOS source unit (5 uA) less a tail unit (2.5 uA) into a cascoded
* diode of one sink unit, so the output CM settles at VOCM within the replica's
* match. Plate levels: Cc: output (0.6..1.0 V) / cms (~0.68 V) in both phases;
* Cr: VOCM / vbcm in phase 2, output / cms in phase 1. Cc = Cr = 98 fF per
* side: the CM error falls by half each cycle.
*
* RUN low (reset and power-down): the sink gates (cmc) are switched from cms
* to vbcm, cms is held at vbcm, and both outputs are held at VOCM. So Cc holds
* the balanced charge (VOCM - vbcm) and the sinks sit at their nominal bias;
* when RUN rises the loop starts from the balanced state. The switch from cms
* to cmc is closed while RUN is high.
*
* Switches: LVT transmission gates of minimum size (charge on 98 fF; they
* settle in a few ns); the output reset gates are twice as wide.
.subckt ota1 INP INN OUTP OUTN VOCM IB PH1 PH1B PH2 PH2B RUN VDD VSS

* ---- bias ----
* IB diode: 4 units of 4/1 (2.5 uA a unit at tt); L = 1 um for ro and matching
XMN0 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=4 m=4
* vbp: 5 uA (2 units) into a PMOS source unit, diode-connected through its cascode
XMNB1 vbp IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2
* cascode replica at the main cascodes' density (2.5 uA a unit): source vds as the main sources'
XMPBC1 vbp vbpc pb1 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=2 m=2
* PMOS source unit 12/1 at 5 uA: vdsat about 0.13-0.17 V
XMPB1 pb1 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* vbpc: 5 uA through 52 kohm (0.26 V, the PMOS sources' vsd) and a cascode replica diode
XMNB2 vbpc IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2
XRP VDD rp VSS sky130_fd_pr__res_high_po w=0.35 l=52
XMPB2 vbpc vbpc rp VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=2 m=2
* vbnc: 5 uA from a cascoded PMOS source unit into an NMOS cascode replica diode over 47 kohm (0.24 V, the sinks' vds)
XMPB3 pb3 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPBC3 vbnc vbpc pb3 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=2 m=2
XMNB3 vbnc vbnc rn VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2
XRN rn VSS VSS sky130_fd_pr__res_high_po w=0.35 l=47
* vbcm: balanced sink gate. PMOS source unit (5 uA) less a tail unit (2.5 uA) into
* a sink unit diode-connected through an NMOS cascode unit (both as in the core)
XMPB4 pb4 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPBC4 vbcm vbpc pb4 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=2 m=2
XMNTR vbcm IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNCR vbcm vbnc sr VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNSR sr vbcm VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- core ----
* tail: 16 units, 40 uA at tt (24 uA at 0.6x IB: slew 12 uA per side)
XMNT tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=16 m=16
* input pair: LVT for the 0.9 V input CM at 1.62 V; 30/0.5 at 20 uA is near weak
* inversion (gm about 0.4 mS); 15 um2 a device for 1/f; Cgs about 0.1 pF against Cs1 = 1 pF
XM1 fn INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
XM2 fp INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
* PMOS sources: 8 units, 40 uA = half the tail + the 20 uA cascode branch (so either side can take the whole tail while slewing)
XMPSP fp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 mult=8 m=8
XMPSN fn vbp VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 mult=8 m=8
* PMOS cascodes: 8 units of 3/0.5 at 20 uA; short L keeps the folding pole far above the crossover
XMPCP OUTP vbpc fp VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=8 m=8
XMPCN OUTN vbpc fn VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=8 m=8
* NMOS cascodes: 8 units of 2/0.5 at 20 uA, vdsat about 0.08 V
XMNCP OUTP vbnc sp VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=8 m=8
XMNCN OUTN vbnc sn VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=8 m=8
* NMOS sinks: 8 units, 20 uA, gate = CMFB control cmc (nominal vbcm)
XMNSP sp cmc VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=8 m=8
XMNSN sn cmc VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=8 m=8

* ---- RUN inverter (static, no current when idle) ----
XMINVN runb RUN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMINVP runb RUN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ---- CMFB capacitors: 7 x 7 um MIM, 98 fF each (bottom plate on the output side) ----
XCCP cms OUTP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCCN cms OUTN sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCRP crpt crpb sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCRN crnt crnb sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* ---- CMFB switches: minimum LVT transmission gates (N 0.42/0.15, P 0.84/0.35) ----
* phase 1: Cr across Cc (output to cms)
XS1AN crpb PH1 OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS1AP crpb PH1B OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XS1BN crpt PH1 cms VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS1BP crpt PH1B cms VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XS1CN crnb PH1 OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS1CP crnb PH1B OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XS1DN crnt PH1 cms VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS1DP crnt PH1B cms VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* phase 2: Cr refreshed between VOCM and vbcm
XS2AN crpb PH2 VOCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2AP crpb PH2B VOCM VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XS2BN crpt PH2 vbcm VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2BP crpt PH2B vbcm VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XS2CN crnb PH2 VOCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2CP crnb PH2B VOCM VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XS2DN crnt PH2 vbcm VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2DP crnt PH2B vbcm VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* RUN high: sink gates on the sense node; RUN low: sink gates and sense node on vbcm
XSRAN cms RUN cmc VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSRAP cms runb cmc VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSRBN vbcm runb cmc VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSRBP vbcm RUN cmc VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSRCN vbcm runb cms VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSRCP vbcm RUN cms VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* RUN low: outputs held at VOCM (carry the core's CM imbalance, a few uA)
XSRDN OUTP runb VOCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSRDP OUTP RUN VOCM VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSREN OUTN runb VOCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSREP OUTN RUN VOCM VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends ota1
