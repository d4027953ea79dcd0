* bias, extracted by the project
.subckt bias VDD VSS PD VREFP VREFN IB1 IB2 VCM VOCM
.ends bias
