* The cells of bench ota1_dc
* ota1, extracted by the project
* ota1
.subckt ota1 INP INN OUTP OUTN VOCM IB PH1 PH1B PH2 PH2B RUN VDD VSS
.ends ota1
* bias, extracted by the project
* bias
.subckt bias VDD VSS PD VREFP VREFN IB1 IB2 VCM VOCM
.ends bias
