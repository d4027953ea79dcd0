* ota1: folded-cascode OTA of the first integrator
.subckt ota1 INP INN OUTP OUTN VOCM IB PH1 PH1B PH2 PH2B RUN VDD VSS

* ---- bias ----
* IB diode: 4 units of 4/1, 2.5 uA a unit at tt
XMN0 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=4 m=4
* vbp: 5 uA into a PMOS source unit, diode-connected through its cascode
XMNB1 vbp IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2
* cascode replica at the main cascodes' density
XMPBC1 vbp vbpc pb1 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=2 m=2
* PMOS source unit 6/3 at 5 uA, as in the core
XMPB1 pb1 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
* vbpc: 5 uA through 80 kohm sets the PMOS sources' vsd to 0.40 V (vdsat 0.24-0.31 V)
XMNB2 vbpc IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2
XRP VDD rp VSS sky130_fd_pr__res_high_po w=0.35 l=80
XMPB2 vbpc vbpc rp VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=2 m=2
* vbnc: 5 uA over 80 kohm sets the NMOS sinks' vds to 0.40 V (vdsat 0.23-0.31 V)
XMPB3 pb3 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPBC3 vbnc vbpc pb3 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=2 m=2
XMNB3 vbnc vbnc rn VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2
XRN rn VSS VSS sky130_fd_pr__res_high_po w=0.35 l=80
* vbcm: balanced sink gate, a source unit less a tail unit into a cascoded sink unit
XMPB4 pb4 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPBC4 vbcm vbpc pb4 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=2 m=2
* tail replica 3.9/1, not 4/1: its drain sits at vbcm (0.79 V) against the tail's
* 0.41 V, and at L = 1 um that adds 5 %, which put the output CM 6.6-7.1 mV high;
* at 3.8/1 the drawn assembly's CM sat 9 mV low at ff_hot
XMNTR vbcm IB VSS VSS sky130_fd_pr__nfet_01v8 w=3.9 l=1 ad=1.131 as=1.131 pd=8.38 ps=8.38
XMNCR vbcm vbnc sr VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNSR sr vbcm VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- core ----
* tail: 16 units, 40 uA at tt
XMNT tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=16 m=16
* input pair: LVT for the 0.9 V input CM at 1.62 V; 480 um2 each for 1/f and offset;
* weak inversion at 20 uA; its gate capacitance lowers the sampled thermal noise
XM1 fn INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=240 l=2 ad=69.6 as=69.6 pd=480.58 ps=480.58
XM2 fp INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=240 l=2 ad=69.6 as=69.6 pd=480.58 ps=480.58
* PMOS sources: 8 units of 6/3, 40 uA, so either side can take the whole tail while slewing;
* L = 3 um keeps gm low (noise) and the area up (1/f)
XMPSP fp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=8 m=8
XMPSN fn vbp VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=8 m=8
* PMOS cascodes: 8 units of 3/0.5; short L keeps the folding pole far above the crossover
XMPCP OUTP vbpc fp VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=8 m=8
XMPCN OUTN vbpc fn VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=8 m=8
* NMOS cascodes: 8 units of 2/0.5, vdsat about 0.08 V
XMNCP OUTP vbnc sp VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=8 m=8
XMNCN OUTN vbnc sn VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=8 m=8
* NMOS sinks: 8 units of 2/6, 20 uA, gates on the CMFB control cmc;
* long and narrow for a low gm (noise) and a large area (1/f)
XMNSP sp cmc VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=8 m=8
XMNSN sn cmc VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=8 m=8

* ---- RUN inverter ----
XMINVN runb RUN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMINVP runb RUN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ---- CMFB capacitors: 98 fF MIM, bottom plate on the output side ----
XCCP cms OUTP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCCN cms OUTN sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCRP crpt crpb sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCRN crnt crnb sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* ---- CMFB switches: minimum LVT transmission gates ----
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
* RUN low: outputs held at VOCM, twice as wide (they carry the core's CM imbalance)
XSRDN OUTP runb VOCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSRDP OUTP RUN VOCM VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSREN OUTN runb VOCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSREP OUTN RUN VOCM VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends ota1
