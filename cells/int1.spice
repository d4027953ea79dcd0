* int1: the first integrator, ota1 around int1_sc. A level above the leaf cells:
* decks .include it; it is not listed as a cell, so each leaf's own netlist (or
* layout, once drawn) is what is simulated.
* ota1's INN is the summing node SUMP whose Ci1 goes to OUTP, so OUTP - OUTN
* follows x: y1[n+1] = y1[n] + (1/5)*(x[n] - v[n]).
.subckt int1 XP XN S1P S1N VCM VOCM OUTP OUTN PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB RUN RUNB IB VDD VSS
XSC XP XN S1P S1N VCM SUMP SUMN OUTP OUTN PH1 PH1B PH1E PH1EB PH2E PH2EB RUN RUNB VDD VSS int1_sc
XOTA SUMN SUMP OUTP OUTN VOCM IB PH1 PH1B PH2 PH2B RUN VDD VSS ota1
.ends int1
