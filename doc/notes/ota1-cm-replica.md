# ota1: output common mode 10-12 mV above VOCM after RUN

**Failure.** Once the wake bench ran 56 cycles past RUN (it stopped 15.5
cycles after RUN before, so cm_at_run could not read above 15.5), OTA1's
output CM stayed more than 10 mV above VOCM to the end, and cm_at_run read
55.5 cycles against 32. Over the last 8 checked cycles OTA1 was 10.98 mV off at
tt and 12.19 mV at ss_cold, OTA2 4.15 and 4.57 mV (`signoff sim
signoff/docsdm.toml wake`, runs h2.wake_tt and h2.wake_ss_cold; ota1, ota2,
int1_sc, int2_sc, bias, dac, clkgen and wake from their layouts, cmp from its
schematic).

**Cause.** In the switched-capacitor CMFB the output CM settles where the sink
gate cmc needs to be, offset by VOCM - vbcm. Any error of the replica that
makes vbcm goes straight to the output CM. In an operating point of ota1 with
the CMFB's DC relation forced (cms = CM - VOCM + vbcm, the same as in
ota1_ac), the output CM sits 6.62 mV above VOCM at tt, 6.90 at ss_cold, 6.64 at
ss_hot, 6.67 at ff_cold and 7.13 at ff_hot (schematic, bias cell included).
ota1_ac on the extracted cell reads 6.59 mV at tt. The replica's tail unit
XMNTR has its drain at vbcm (0.79 V) where the core's tail sits at 0.41 V, so
at L = 1 um it takes about 5 % more current per unit than the tail. The
replica sink then carries less than its share and vbcm comes out low. The rest
of the error (about 4-5 mV) comes with the clocked CMFB (charge injection and
the CM steps of phase 1) and was not taken apart.

**Fix.** XMNTR is 3.8/1 in place of 4/1 (cells/ota1.spice and
layout/ota1.tcl). The forced-CMFB operating point then reads -0.23 mV at tt,
1.60 at ss_cold, -1.78 at ss_hot, 1.29 at ff_cold and -1.97 at ff_hot. The
drawn cell passes DRC, LVS and pex in `signoff run signoff/int1.toml --only
lvs,drc,pex` (run h2.int1_lvs). The wake bench on the fixed cell (runs h2.wake2_tt and
h2.wake2_ss_cold, same netlists otherwise):

| corner | OTA1 steady CM error | OTA2 | cm_cycles | CM kick after RUN |
|---|---|---|---|---|
| tt, 4/1 | 10.98 mV | 4.15 mV | 55.46 | 114.8 mV |
| tt, 3.8/1 | 2.30 mV | 4.25 mV | 3.46 | 73.1 mV |
| ss_cold, 4/1 | 12.19 mV | 4.57 mV | 55.43 | 114.1 mV |
| ss_cold, 3.8/1 | 6.95 mV | 4.70 mV | 4.43 | 81.5 mV |

The same mismatch also pushed current into the VOCM tap through the reset
switches that hold the outputs before RUN. Half a cycle before RUN, VOCM read
36.1 mV above its 0.8 V design value at tt and 36.0 mV at ss_cold with 4/1,
and 16.7 and 22.3 mV with 3.8/1. VCM, on the same string, read 25.3 and
24.4 mV high with 4/1, and 11.4 and 14.4 mV with 3.8/1.
