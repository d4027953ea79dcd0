# ota1: output common mode 9 mV low at ff_hot in the drawn assembly

**Failure.** Run G, the first whole run with the assembly dsm_core extracted,
read cm_at_run = 47.46 cycles at ff_hot against 32: OTA1's output CM stayed
between -5 and -17 mV from VOCM to the end of the window (about -9 mV on
average, 13.8 mV at worst over the last 8 cycles), while the other corners
read 3.4-5.5 cycles. In run F, the same cells with only the leaves extracted
and the joining wires estimated, OTA1's CM sat about 2.5 mV below VOCM at
ff_hot. The shift was largest at ff_hot (-6.5 mV), smaller at tt (-2 mV) and
ss_hot (-1.5 mV).

**Cause.** Not taken apart. OTA1's tail replica sets where its switched-capacitor
CMFB puts the output CM (doc/notes/ota1-cm-replica.md), and with 3.8/1 it had
left the CM 2-7 mV from VOCM, with the sign changing over the corners. The
assembly adds about 50 fF to each output over the estimate (92 and 102 fF of
wiring on Y1P and Y1N) and couples the DAC's plate lines into the outputs
unevenly (S1P to Y1N 7.4 fF, S1N to Y1P 2.0 fF, from build/own/dsm_core.spice).
Either moves the charge that the CMFB balances each cycle, and the shift grew
where OTA1's gain is lowest.

**Fix.** The replica is 3.9/1 (cells/ota1.spice and layout/ota1.tcl), which
raises OTA1's CM by about 4 mV at every corner. The wake bench on the whole
extracted dsm with 3.9/1 and with 3.95/1 (`signoff sim signoff/docsdm.toml wake`
on copies of the project, the cells rebuilt and LVS clean):

| replica | cm_cycles, worst | OTA1's CM against VOCM over the last 8 checks: ff_hot | ss_cold | tt |
|---|---|---|---|---|
| 3.8/1 (run G) | 47.46 (ff_hot) | -13.8 to -7.0 mV | -0.4 to +0.9 mV | -3.3 to -0.9 mV |
| 3.9/1 | 5.46 (ff_hot) | -4.9 to +1.5 mV | +3.4 to +5.2 mV | +1.3 to +2.6 mV |
| 3.95/1 | 4.43 (ss_cold) | -1.2 to +3.4 mV | +4.6 to +7.1 mV | +5.0 to +6.5 mV |

3.9/1 centres the CM best over the corners and was kept. The replica now
corrects what the wiring of the assembly does, so a change of the assembly's
output wiring needs the wake bench at every corner again.
