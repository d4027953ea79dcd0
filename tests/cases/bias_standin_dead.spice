* Test stand-in for the bias cell (not a design): a reference stuck in its
* zero-current state. benches/startup.sp must fail (no figures, non-zero exit).
.subckt bias VDD VSS PD VREFP VREFN IB1 IB2 VCM VOCM
I1 VDD IB1 0
I2 VDD IB2 0
R1 VREFP VCM 25k
R2 VCM VREFN 25k
.ends bias
