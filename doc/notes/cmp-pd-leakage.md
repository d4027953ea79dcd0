# cmp: 0.33 uA of leakage with RUN low at ff, 85 C

Seen in: an operating point of the comparator alone (RUN low, CLK low, inputs
at 0.8 V) at ff, 1.98 V, 85 C (schematic, plain ngspice run): 0.33 uA from
VDD, against an analog power-down budget of 0.5 uA for the whole modulator.

Cause: the same as clkgen-pd-leakage.md. The PMOS of the NAND gates, the
buffers and the clock inverter had L = 0.15 um; those that are off with the
supply across them (QB's gate with QB low, the buffers' PMOS with their
outputs low) leak about 57 nA per um at that corner.

Fix: every PMOS in cmp at L >= 0.2 um (the latch PMOS were already 0.3 um).
The same operating point now gives 0.9 nA. Speed cost: t_res_ns at tt went
from 0.99 to 1.16 (cmp_res.sp), against a 20 ns budget at ss_cold (1.93).
