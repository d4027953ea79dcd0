* ota2: folded-cascode OTA of the second integrator
.subckt ota2 INP INN OUTP OUTN VOCM IB PH1 PH1B PH2 PH2B RUN VDD VSS

* ---- bias ----
* IB diode: 8 units of 2/1 (1.25 uA a unit at tt)
XMN0 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=8 m=8
* vbp: 1.25 uA (1 unit) into a PMOS source unit, diode-connected through its cascode
XMNB1 vbp IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cascode replica at the main cascodes' density (1.25 uA a unit)
XMPBC1 vbp vbpc pb1 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
* PMOS source unit 6/1 at 1.25 uA
XMPB1 pb1 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* vbpc: 1.25 uA through 245 kohm (0.31 V, the PMOS sources' vsd) and a cascode replica diode
XMNB2 vbpc IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRP VDD rp VSS sky130_fd_pr__res_high_po w=0.35 l=245
XMPB2 vbpc vbpc rp VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
* vbnc: 1.25 uA into an NMOS cascode replica diode over 220 kohm (0.28 V, the sinks' vds)
XMPB3 pb3 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPBC3 vbnc vbpc pb3 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNB3 vbnc vbnc rn VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRN rn VSS VSS sky130_fd_pr__res_high_po w=0.35 l=220
* vbcm: balanced sink gate: 2 PMOS source units (2.5 uA) less a tail unit (1.25 uA)
* into a sink unit diode-connected through an NMOS cascode unit
XMPB4 pb4 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=2 m=2
XMPBC4 vbcm vbpc pb4 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=2 m=2
XMNTR vbcm IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNCR vbcm vbnc sr VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNSR sr vbcm VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- core ----
* tail: 16 units, 20 uA at tt
XMNT tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=16 m=16
* input pair: LVT for the 0.9 V input CM; 15/0.5 at 10 uA, gm about 0.2 mS;
* Cgs about 50 fF against Cs2 + Cd2 = 0.7 pF
XM1 fn INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM2 fp INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
* PMOS sources: 16 units, 20 uA = half the tail + the 10 uA cascode branch
XMPSP fp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=16 m=16
XMPSN fn vbp VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=16 m=16
* PMOS cascodes: 8 units of 3/0.5 at 10 uA
XMPCP OUTP vbpc fp VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=8 m=8
XMPCN OUTN vbpc fn VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=8 m=8
* NMOS cascodes: 8 units of 2/0.5 at 10 uA
XMNCP OUTP vbnc sp VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=8 m=8
XMNCN OUTN vbnc sn VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=8 m=8
* NMOS sinks: 8 units, 10 uA, gate = CMFB control cmc (nominal vbcm)
XMNSP sp cmc VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=8 m=8
XMNSN sn cmc VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=8 m=8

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
* RUN low: outputs held at VOCM
XSRDN OUTP runb VOCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSRDP OUTP RUN VOCM VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSREN OUTN runb VOCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSREP OUTN RUN VOCM VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends ota2
