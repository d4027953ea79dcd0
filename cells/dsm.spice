* dsm: docsdm modulator top level
.subckt dsm VDD VSS INP INN VREFP VREFN CLK PD BS RUN
XCORE VDD VSS INP INN VREFP VREFN CLK PD RQ BS RUN dsm_core
XWAKE CLK PD RQ VDD VSS wake
.ends dsm
