* int2: second integrator, ota2 around int2_sc
* A level above the leaf cells, as int1, with no joining wires.
.subckt int2 Y1P Y1N D2P D2N VCM VOCM OUTP OUTN PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB RUN RUNB IB VDD VSS
XSC Y1P Y1N D2P D2N VCM VOCM SUMP SUMN OUTP OUTN PH1 PH1B PH2 PH2B PH1E PH1EB PH2E PH2EB RUN RUNB VDD VSS int2_sc
XOTA SUMN SUMP OUTP OUTN VOCM IB PH1 PH1B PH2 PH2B RUN VDD VSS ota2
.ends int2
