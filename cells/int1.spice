* int1: first integrator, ota1 around int1_sc
* A level above the leaf cells: decks include it and it is never listed, so each
* leaf's own netlist (or its extracted layout) is simulated. It has no joining
* wires: the drawn assembly dsm_core carries them in its extraction. SUMP,
* ota1's INN, has Ci1 to OUTP, so OUTP - OUTN follows x.
.subckt int1 XP XN S1P S1N VCM VOCM OUTP OUTN PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB RUN RUNB IB VDD VSS
XSC XP XN S1P S1N VCM SUMP SUMN OUTP OUTN PH1 PH1B PH1E PH1EB PH2E PH2EB RUN RUNB VDD VSS int1_sc
XOTA SUMN SUMP OUTP OUTN VOCM IB PH1 PH1B PH2 PH2B RUN VDD VSS ota1
.ends int1
