* pd_standin: known-answer stand-in for the pd bench's measurements.
* Not a design: ideal sources in place of dsm and dec. PD (benches/pd.sp)
* falls at tpd = 6.5*tclk - 25 ns, RUN at trun = 7.5*tclk + 10 ns.
*   dsm draws idd from VDD, irefp out of VREFP and irefn into VREFN, each from
*   its own ideal source; RUN and BS are held low.
*   dec holds VDDD at vddd_level; every output is driven to 0 V through rout,
*   except DOUT3 (d3_level, through rout3) and DVALID (dv_level, through
*   rout). DVALID also pulses to glitch_level for 100 ns from glitch_at.
.param idd = 400n
.param irefp = 30n
.param irefn = 20n
.param vddd_level = 30m
.param rout = 10k
.param rout3 = 10k
.param d3_level = 0
.param dv_level = 0
.param glitch_level = 0
.param glitch_at = {7*tclk}
.subckt dsm VDD VSS INP INN VREFP VREFN CLK PD BS RUN
IDD VDD VSS {idd}
IRP VREFP VSS {irefp}
IRN 0 VREFN {irefn}
RRUN RUN VSS 1k
RBS BS VSS 1k
.ends dsm
.subckt dec VDD VSS PD CLK RUN BS DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7
+ DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15 DVALID
VVDDD vddd 0 {vddd_level}
R0 DOUT0 VSS {rout}
R1 DOUT1 VSS {rout}
R2 DOUT2 VSS {rout}
V3 q3 0 {d3_level}
R3 DOUT3 q3 {rout3}
R4 DOUT4 VSS {rout}
R5 DOUT5 VSS {rout}
R6 DOUT6 VSS {rout}
R7 DOUT7 VSS {rout}
R8 DOUT8 VSS {rout}
R9 DOUT9 VSS {rout}
R10 DOUT10 VSS {rout}
R11 DOUT11 VSS {rout}
R12 DOUT12 VSS {rout}
R13 DOUT13 VSS {rout}
R14 DOUT14 VSS {rout}
R15 DOUT15 VSS {rout}
VV qv 0 PWL(0 {dv_level} {glitch_at} {dv_level} {glitch_at + 1n} {glitch_level}
+ {glitch_at + 100n} {glitch_level} {glitch_at + 101n} {dv_level})
RV DVALID qv {rout}
.ends dec
