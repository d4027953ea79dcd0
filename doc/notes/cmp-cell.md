# Comparator: how it works

This text stood at the head of `cells/cmp.spice`; the cell now opens with its title only.

```
cmp: StrongARM latch comparator with a NAND SR latch, the 1-bit quantizer of docsdm.
Ports: INP INN CLK RUN Q QB VDD VSS

CLK (clkgen's CKC) high evaluates, low precharges. Q = 1 when INP > INN at the
rising CLK edge, held by the SR latch until the next evaluation.
RUN low: the internal clock CK = CLK AND RUN stays low, so the StrongARM stays
precharged (OM = OP = 1), and the SR latch is set (Q = 1, QB = 0) through the
third input of the Q gate.
Inputs at common mode 0.8 V (OTA2 output), differential up to +-0.4 V.
No static current: every path from VDD is cut by CK or by a CMOS gate.
Every PMOS has L >= 0.2 um: an off pfet_01v8 at L = 0.15 um leaks about
57 nA per um at ff, 85 C, and this block leaked 0.33 uA with RUN low.

Internal nodes: CKN = NAND(CLK, RUN), CK = NOT CKN (tail and precharge clock);
NT tail node; DN, DP input-pair drains; OM, OP latch outputs (precharged high);
SNB, RNB buffered copies of OM, OP (two inverters) into the SR latch.
INP > INN pulls DN, then OM, down first: OM low sets Q, OP low resets it.
```
