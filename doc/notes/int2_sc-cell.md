# Second integrator switched capacitors

This text stood at the head of `cells/int2_sc.spice`; the cell now opens with its title only.

```
int2_sc: switched capacitors and switches of the second integrator (int2).
Ports:
  Y1P Y1N     int1's outputs (sampled in phase 1)
  D2P D2N     bottom plates of Cd2; driven by the dac (VCM in phase 1)
  VCM         0.9 V top-plate level in phase 1
  VOCM        0.8 V: Cs2's bottom-plate level in phase 2 (y1's common mode)
  SUMP SUMN   summing nodes: SUMP is ota2's INN (Ci2p to OUTP), SUMN is INP
  OUTP OUTN   ota2 outputs (y2)

Gains from design/gains.py (low-swing search): a2 = Cs2/Ci2 = 5/7 and
b2 = Cd2/Ci2 = 2/7 units of Cu2 = 100 fF (b2 = 2*a1*a2 exactly, with a1 = 1/5),
i.e. Cs2 = 0.5 pF, Cd2 = 0.2 pF, Ci2 = 0.7 pF per side; the least int2 units that
keep y2 within 0.2-0.4 V. Units are separate instances named XC<cap><side>_u<k>.
Unit: cap_mim_m3_1 w = l = 6.92 um -> 2 fF/um2 * (6.92+0.15)^2 = 0.100 pF.
Cs2 and Cd2 share their top plate T2x and its two switches.

Plate levels per phase (R3):
  plate        phase 1 (PH1, early PH1E)       phase 2 (PH2, early PH2E)
  S2P / S2N    Y1P / Y1N (y1 sampled)          VOCM
  D2P / D2N    VCM (from the dac)              dac: VREFP/VREFN if v=+1, VREFN/VREFP if v=-1
  T2P / T2N    VCM (opens first, PH1E)         SUMP / SUMN (opens first, PH2E)
  Ci2 plates   SUMP-OUTP, SUMN-OUTN always; shorted while RUN is low (reset)
Charge in phase 2: Cs2*y1 - Cd2*vref*v: y2 += (5/7)*y1 - (2/7)*v.
```
