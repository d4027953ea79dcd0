* int1_sc: capacitors and switches of the first integrator
*
* plate levels per phase (R3)
*   plate        phase 1 (PH1, early PH1E)   phase 2 (PH2, early PH2E)
*   S1P / S1N    XP / XN, input sampled      dac: VREFP/VREFN for v = +1, swapped for v = -1
*   T1P / T1N    VCM, opens first (PH1E)     SUMP / SUMN, opens first (PH2E)
*   Ci1          SUMP-OUTP and SUMN-OUTN always, shorted while RUN is low
.subckt int1_sc XP XN S1P S1N VCM SUMP SUMN OUTP OUTN PH1 PH1B PH1E PH1EB PH2E PH2EB RUN RUNB VDD VSS
* input sampling onto the bottom plates, late phase 1
XSINP XP S1P PH1 PH1B VDD VSS tg
XSINN XN S1N PH1 PH1B VDD VSS tg
* top plates to VCM, early phase 1 (open before the input switches)
XSCMP T1P VCM PH1E PH1EB VDD VSS tg
XSCMN T1N VCM PH1E PH1EB VDD VSS tg
* top plates to the summing nodes, early phase 2 (open before the dac)
XSSUMP T1P SUMP PH2E PH2EB VDD VSS tg
XSSUMN T1N SUMN PH2E PH2EB VDD VSS tg
* Ci1 reset while RUN is low
XSRSTP SUMP OUTP RUNB RUN VDD VSS tg
XSRSTN SUMN OUTN RUNB RUN VDD VSS tg
* Cs1: 2 units of 0.5 pF a side (kT/C), one mismatch draw each; 15.66 um square is 0.500 pF
XCs1p_u1 T1P S1P sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCs1p_u2 T1P S1P sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCs1n_u1 T1N S1N sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCs1n_u2 T1N S1N sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
* Ci1: 10 units a side, a1 = b1 = 2/10; top plate (capm) on the summing node
XCi1p_u1 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCi1p_u2 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCi1p_u3 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCi1p_u4 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCi1p_u5 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCi1p_u6 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCi1p_u7 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCi1p_u8 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCi1p_u9 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCi1p_u10 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCi1n_u1 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCi1n_u2 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCi1n_u3 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCi1n_u4 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCi1n_u5 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCi1n_u6 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCi1n_u7 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCi1n_u8 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCi1n_u9 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCi1n_u10 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
.ends int1_sc
