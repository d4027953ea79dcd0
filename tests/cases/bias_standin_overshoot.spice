* Test stand-in for the bias cell (not a design): IB1 passes 90 % early
* (1.9 us), overshoots to 13 uA and falls back into the 90-110 % band
* (11 uA) only at 4.9 us, 4.0 us after VDD reaches 90 %. After PD falls it
* rises to 9 uA in 1.0 us with no overshoot.
* Expected: start_ramp_us = 4.0 (not 1.0), start_pd_us = 1.0, start_us = 4.0.
.subckt bias VDD VSS PD VREFP VREFN IB1 IB2 VCM VOCM
I1 VDD IB1 PWL(0 0 0.9u 0 1.9u 9u 2.9u 13u 4.9u 11u 5.9u 10u 20u 10u 20.01u 0 30.005u 0 31.005u 9u 32u 10u)
I2 VDD IB2 10u
R1 VREFP VCM 25k
R2 VCM VREFN 25k
.ends bias
