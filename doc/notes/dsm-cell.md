# Modulator top level

This text stood at the head of `cells/dsm.spice`; the cell now opens with its title only.

```
dsm: docsdm's modulator, the top level. Included by decks (with int1.spice and
int2.spice); every block below it is a listed leaf cell.
Ports: VDD VSS, INP INN (differential input, CM 0.9 V), VREFP VREFN (1.15 V and
0.65 V, full scale +-0.5 V differential), CLK (2.56 MHz), PD (high = power-down),
BS (1-bit stream, 1 for v = +1, buffered for 1 pF), RUN (high = conversion valid).
Inner nets that benches probe: Y1P Y1N (y1), Y2P Y2N (y2), Q (v), IB1 IB2, VCM VOCM.
```
