* int2_sc: capacitors and switches of the second integrator
*
* plate levels per phase (R3)
*   plate        phase 1 (PH1, early PH1E)       phase 2 (PH2, early PH2E)
*   S2P / S2N    Y1P / Y1N (y1 sampled)          VOCM
*   D2P / D2N    VCM (from the dac)              dac: VREFP/VREFN if v=+1, VREFN/VREFP if v=-1
*   T2P / T2N    VCM (opens first, PH1E)         SUMP / SUMN (opens first, PH2E)
*   Ci2 plates   SUMP-OUTP, SUMN-OUTN always; shorted while RUN is low (reset)
.subckt int2_sc Y1P Y1N D2P D2N VCM VOCM SUMP SUMN OUTP OUTN PH1 PH1B PH2 PH2B PH1E PH1EB PH2E PH2EB RUN RUNB VDD VSS
* Cs2 bottom plates: y1 in phase 1, VOCM in phase 2 (tg: tau ~ 0.3 ns into 0.5 pF).
XSINP Y1P S2P PH1 PH1B VDD VSS tg
XSINN Y1N S2N PH1 PH1B VDD VSS tg
XSOCP S2P VOCM PH2 PH2B VDD VSS tg
XSOCN S2N VOCM PH2 PH2B VDD VSS tg
* Shared top plates: VCM in phase 1 (early), summing nodes in phase 2 (early).
XSCMP T2P VCM PH1E PH1EB VDD VSS tg
XSCMN T2N VCM PH1E PH1EB VDD VSS tg
XSSUMP T2P SUMP PH2E PH2EB VDD VSS tg
XSSUMN T2N SUMN PH2E PH2EB VDD VSS tg
* Reset of Ci2 while RUN is low (R7).
XSRSTP SUMP OUTP RUNB RUN VDD VSS tg
XSRSTN SUMN OUTN RUNB RUN VDD VSS tg
* Cs2: 5 units a side (0.5 pF).
XCs2p_u1 T2P S2P sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCs2p_u2 T2P S2P sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCs2p_u3 T2P S2P sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCs2p_u4 T2P S2P sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCs2p_u5 T2P S2P sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCs2n_u1 T2N S2N sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCs2n_u2 T2N S2N sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCs2n_u3 T2N S2N sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCs2n_u4 T2N S2N sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCs2n_u5 T2N S2N sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
* Cd2: 2 units a side (0.2 pF).
XCd2p_u1 T2P D2P sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCd2p_u2 T2P D2P sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCd2n_u1 T2N D2N sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCd2n_u2 T2N D2N sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
* Ci2: 7 units a side (0.7 pF).
XCi2p_u1 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCi2p_u2 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCi2p_u3 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCi2p_u4 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCi2p_u5 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCi2p_u6 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCi2p_u7 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCi2n_u1 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCi2n_u2 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCi2n_u3 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCi2n_u4 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCi2n_u5 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCi2n_u6 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCi2n_u7 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
.ends int2_sc
