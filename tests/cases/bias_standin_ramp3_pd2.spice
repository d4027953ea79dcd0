* Test stand-in for the bias cell (not a design): the other order of
* bias_standin_ramp2_pd3: 90 % is reached 3.0 us after VDD reaches 90 % and
* 2.0 us after PD falls.
* Expected: start_ramp_us = 3.0, start_pd_us = 2.0, start_us = 3.0, ib1_ua = 10.
.subckt bias VDD VSS PD VREFP VREFN IB1 IB2 VCM VOCM
I1 VDD IB1 PWL(0 0 0.9u 0 3.9u 9u 4.9u 10u 20u 10u 20.01u 0 30.005u 0 32.005u 9u 33u 10u)
I2 VDD IB2 10u
R1 VREFP VCM 25k
R2 VCM VREFN 25k
.ends bias
