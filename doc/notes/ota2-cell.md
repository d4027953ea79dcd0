# OTA2: how it works

This text stood at the head of `cells/ota2.spice`; the cell now opens with its title only.

```
ota2: fully differential folded-cascode OTA of the second integrator, with
switched-capacitor common-mode feedback. Same topology, bias scheme, CMFB and
RUN behaviour as ota1 (see cells/ota1.spice for how each part works), at half
the core current: int2's load is Ci2 = 1 pF in series with Cs2 + Cd2 = 0.7 pF,
the comparator's input (20 fF) and the CMFB.
Ports: INP INN OUTP OUTN VOCM IB PH1 PH1B PH2 PH2B RUN VDD VSS
OUTP rises with INP; the integrator puts Ci between INN and OUTP and between
INP and OUTN.

Bias: 10 uA from the bias block into IB (a diode of 8 units, 1.25 uA a unit);
tail 20 uA, each NMOS sink 10 uA, each PMOS source 20 uA, three bias branches
of 1.25 uA and the vbcm replica branch of 2.5 uA: 46 uA from VDD plus IB
(56 uA at tt). With IB at 0 the OTA draws nothing (power-down).
Headroom: cascode gates = cascode replica diode + 1.25 uA through a
high-resistance poly resistor (0.31 V PMOS, 0.28 V NMOS at 10 uA).
CMFB: Cc = Cr = 98 fF per side; plate levels: Cc: output / cms in both phases;
Cr: VOCM / vbcm in phase 2, output / cms in phase 1.
RUN low (reset and power-down): sink gates and cms held at vbcm, outputs held
at VOCM, so Cc holds the balanced charge and the loop starts from it when RUN
rises.
```
