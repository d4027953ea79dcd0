* int1_sc: switched capacitors and switches of the first integrator (int1).
* Ports:
*   XP XN       differential input x (through the bench's 1 kohm source)
*   S1P S1N     bottom plates of Cs1; driven by the dac in phase 2
*   VCM         0.9 V sampling common mode (bias string)
*   SUMP SUMN   summing nodes: SUMP is ota1's INN (Ci1p to OUTP), SUMN is INP
*   OUTP OUTN   ota1 outputs (y1)
*   PH1 PH1B PH1E PH1EB PH2E PH2EB RUN RUNB  clocks and reset from clkgen
*
* Gains from design/gains.py (low-swing search): a1 = b1 = Cs1/Ci1 = 2/10 units
* of Cu1 = 0.5 pF, i.e. Cs1 = 1 pF (kT/C budget) and Ci1 = 5 pF per side; Cs1 is
* also the DAC capacitor, so a1 = b1 by construction. Both counts are even so the
* array has one common centroid. Units are separate instances (one mismatch draw
* each), named XC<cap><side>_u<k> for the --check of gains.py.
* Unit: cap_mim_m3_1 w = l = 15.66 um -> 2 fF/um2 * (15.66+0.15)^2 = 0.500 pF.
* Plates: c0 (top, capm) faces the summing node, c1 (bottom, metal3) the driven
* side (input, dac, OTA output), so the larger bottom parasitic is never on a
* virtual ground.
*
* Plate levels per phase (R3):
*   plate        phase 1 (PH1, early PH1E)       phase 2 (PH2, early PH2E)
*   S1P / S1N    XP / XN  (input sampled)        dac: VREFP/VREFN if v=+1, VREFN/VREFP if v=-1
*   T1P / T1N    VCM (opens first, PH1E)         SUMP / SUMN (opens first, PH2E)
*   Ci1 plates   SUMP-OUTP, SUMN-OUTN always; shorted while RUN is low (reset)
* Charge in phase 2: Cs1*(x - vref*v) moves onto Ci1: y1 += (1/5)*(x - v).
*
* Switches: cells/tg.spice (4/0.15 LVT NMOS, 8/0.35 LVT PMOS), about 0.4-0.6 kohm;
* with Cs1 = 1 pF, tau <= 0.6 ns, so 0.01 % in < 10 ns, far inside each phase.
.subckt int1_sc XP XN S1P S1N VCM SUMP SUMN OUTP OUTN PH1 PH1B PH1E PH1EB PH2E PH2EB RUN RUNB VDD VSS
* Bottom-plate sampling switches (late phase 1).
XSINP XP S1P PH1 PH1B VDD VSS tg
XSINN XN S1N PH1 PH1B VDD VSS tg
* Top plates to VCM in phase 1: early, so they open before the input switches.
XSCMP T1P VCM PH1E PH1EB VDD VSS tg
XSCMN T1N VCM PH1E PH1EB VDD VSS tg
* Top plates to the summing nodes in phase 2: early, they open before the dac.
XSSUMP T1P SUMP PH2E PH2EB VDD VSS tg
XSSUMN T1N SUMN PH2E PH2EB VDD VSS tg
* Reset of Ci1 while RUN is low (R7): output shorted to its summing node.
XSRSTP SUMP OUTP RUNB RUN VDD VSS tg
XSRSTN SUMN OUTN RUNB RUN VDD VSS tg
* Cs1: 2 units a side (1 pF), top plate T1x, bottom plate S1x.
XCs1p_u1 T1P S1P sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCs1p_u2 T1P S1P sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCs1n_u1 T1N S1N sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCs1n_u2 T1N S1N sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
* Ci1: 10 units a side (5 pF), top plate on the summing node, bottom on the output.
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
* Wire loads (estimate, until the array is drawn): 15 fF on each top-plate
* and summing node, 25 fF on each output and bottom-plate run.
CWT1P T1P VSS 15f
CWT1N T1N VSS 15f
CWSUMP SUMP VSS 15f
CWSUMN SUMN VSS 15f
CWS1P S1P VSS 25f
CWS1N S1N VSS 25f
CWOUTP OUTP VSS 25f
CWOUTN OUTN VSS 25f
.ends int1_sc
