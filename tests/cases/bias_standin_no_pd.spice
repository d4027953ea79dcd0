* Test stand-in for the bias cell (not a design): IB1 ignores PD and stays at
* 10 uA. benches/startup.sp must fail: its second part would time nothing.
.subckt bias VDD VSS PD VREFP VREFN IB1 IB2 VCM VOCM
I1 VDD IB1 PWL(0 0 0.9u 0 2.9u 9u 3.9u 10u)
I2 VDD IB2 10u
R1 VREFP VCM 25k
R2 VCM VREFN 25k
.ends bias
