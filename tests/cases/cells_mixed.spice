* The cells of bench int1_step
* bias, extracted by the project
* bias
.subckt bias VDD VSS PD VREFP VREFN IB1 IB2 VCM VOCM
.ends bias
* clkgen
.subckt clkgen_ph CI FB PD PHE PHEB PH PHB CKO VDD VSS
.ends clkgen_ph
.subckt clkgen CLK PD PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB CKC VDD VSS
* Phase 1: NOR of CA
.ends clkgen
* ota1, extracted by the project
* ota1
.subckt ota1 INP INN OUTP OUTN VOCM IB PH1 PH1B PH2 PH2B RUN VDD VSS
.ends ota1
