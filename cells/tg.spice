* tg: LVT transmission gate
.subckt tg A B EN ENB VDD VSS
* NMOS half: LVT for headroom at 1.15 V and 1.62 V; minimum L for charge
* injection; W = 4 um gives about 600 ohm alone at Vgs = 0.9 V, ss_cold.
XMN A EN B VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* PMOS half: LVT needs L >= 0.35 um; W = 8 um roughly matches the NMOS
* conductance at 1.15 V (mobility ratio near 2, longer L offset by Vth).
XMP A ENB B VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends tg
