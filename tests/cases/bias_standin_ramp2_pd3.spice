* Test stand-in for the bias cell (not a design): IB1 rises linearly and
* reaches 90 % of its 10 uA final value exactly 2.0 us after VDD reaches 90 %
* (0.9 us in benches/startup.sp) and 3.0 us after PD's 50 % fall (30.005 us).
* Expected: start_ramp_us = 2.0, start_pd_us = 3.0, start_us = 3.0, ib1_ua = 10.
.subckt bias VDD VSS PD VREFP VREFN IB1 IB2 VCM VOCM
I1 VDD IB1 PWL(0 0 0.9u 0 2.9u 9u 3.9u 10u 20u 10u 20.01u 0 30.005u 0 33.005u 9u 34u 10u)
I2 VDD IB2 10u
R1 VREFP VCM 25k
R2 VCM VREFN 25k
R3 VOCM VREFN 15k
R4 VCM VOCM 10k
.ends bias
