* int2: second integrator, ota2 around int2_sc
.subckt int2 Y1P Y1N D2P D2N VCM VOCM OUTP OUTN PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB RUN RUNB IB VDD VSS
XSC Y1P Y1N D2P D2N VCM VOCM SUMP SUMN OUTP OUTN PH1 PH1B PH2 PH2B PH1E PH1EB PH2E PH2EB RUN RUNB VDD VSS int2_sc
XOTA SUMN SUMP OUTP OUTN VOCM IB PH1 PH1B PH2 PH2B RUN VDD VSS ota2

* joining wires between int2_sc, ota2 and the dac (estimates)
CWSUMP SUMP VSS 10f
CWSUMN SUMN VSS 10f
CWOUTP OUTP VSS 15f
CWOUTN OUTN VSS 15f
CWD2P D2P VSS 15f
CWD2N D2N VSS 15f
.ends int2
