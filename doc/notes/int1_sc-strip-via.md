# int1_sc layout: via1 enclosure on the switch strips

**Failure.** The first DRC run of int1_sc (`signoff run` with `--only
drc,lvs,pex` on a scratch configuration of kind analog) was clean in KLayout's
deck, but Magic's full rules gave 256 errors of one kind:
"Metal1 overlap of Via1 < 0.03um in one direction (via.5a - via.4a)". They
were at the 32 via1s that take the switches' sources and drains up to metal2.

**Cause.** The generators draw each source and drain as a metal1 strip 0.23 um
wide, while Magic's smallest via1 is 0.26 um. The strip runs past the via along
its length, but it does not cover the via's full width there. So in neither
direction does metal1 extend 0.03 um beyond the via on both sides.

**Fix.** Every strip via gets a metal1 patch as wide as the via and 0.06 um
longer at each end (the jog procedure of `layout/draw.tcl`, which int1_sc draws
through `layout/sc.tcl`). On the NMOS strips, whose gap is
0.21 um, 0.195 um of metal1 space remains. On the rerun, Magic's full rules
found no errors and KLayout's deck reported no items. LVS matched uniquely, with
40 devices and 19 ports.
