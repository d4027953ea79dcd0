# int1_sc: wiring in parallel with Cs1 and Ci1

**Failure.** When the extracted int1_sc replaced its schematic, coef_exact read
0.656 % at tt against a limit of 0.5 %. The fit gave a1 = 0.20116,
b1 = 0.20186, b1/a1 = 1.0035 and b2/(2 a1 a2) = 0.9934. The schematic gave
0.113 % in the same set of runs, with a1 = 0.19974 and b1 = 0.19951. Both
figures come from `signoff sim ... coef --corner tt`. The extracted run used a
scratch copy of signoff/docsdm.toml in which int1_sc has its layout key.

**Cause.** A top-plate net (T1P, SUMP) is at VCM at the end of both phases. A
bottom-plate net (S1P, OUTP) is switched or driven. So every capacitance between
the two adds to Cs1 or Ci1, while capacitance from either plate to a fixed node
moves no charge. The first layout's extraction (`signoff extract
signoff/int1.toml int1_sc`) gave these figures on the P side:

- 67.7 fF between T1P and S1P, which is 33.5 fF for each unit of Cs1 once the
  coupling to S1N is taken off
- 287.3 fF between SUMP and OUTP, which is 28.3 fF for each unit of Ci1 once the
  couplings to the other side are taken off

About 23 fF of each unit's share is the unit itself. Magic counts the metal4
plate over the metal3 plate as wiring, on top of the kit's MIM model. That part
is the same on every unit, so it cancels in the ratio. The rest came from the
routing. In each channel the T1P track ran 0.4 um from the S1P track, and the
SUMP track ran beside the OUTP track. The metal4 spines of both pairs ran 0.6 um
apart down the side of the array. Each unit's bottom-plate strip also faced its
neighbour's top plate, which gave 6.2 fF between SUMN and OUTP and 5.2 fF
between SUMP and OUTN. In the end Cs1 carried 5.2 fF more per unit than Ci1. From
the extracted capacitances alone, a1 was 0.98 % high on the P side and 0.88 %
high on the N side. b1 showed this in full (+1.2 %), and a1 showed about half of
it.

**Fix.** `layout/int1_sc.tcl` keeps the two groups of nets apart, with grounded
metal between them:

- Top plates are taken down to the channel below their unit, and bottom plates
  up to the channel above. Each channel holds, from the bottom up, the
  bottom-plate tracks (OUTP, OUTN, S1P, S1N), a grounded track, the top-plate
  tracks (T1P, T1N, SUMP, SUMN) and a second grounded track beside the next
  row's bottom plates. A stub crosses only tracks of its own group.
- The spines run S1P, OUTP, shield, SUMP and T1P from the outside in. The
  junction rows under the array run T1P, SUMP, shield, OUTP, S1P, XP and VCM from
  the top down. In this order no spine crosses a junction track of the other
  group.
- A grounded metal4 line runs between every two columns, between each unit's
  strip and the next unit's top plate.
- The row pitch is 26.0 um (24.8 um before), so that the ten tracks keep
  1.34 um from every capm (capm.11). The cell grows to 169.0 x 177.1 um.
- T1P and T1N are labelled on their junction tracks.

After the change, every unit of either capacitor carries the same 22.8 fF.
What remains is 0.08 fF (P) and 0.17 fF (N) between Cs1's wiring and a fifth of
Ci1's, against 0.5 fF for 0.05 % of Cs1.

| figure | first layout | this layout |
|---|---|---|
| T1P-S1P, per unit of Cs1 (P / N) | 33.5 / 32.6 fF | 22.8 / 22.8 fF |
| SUMP-OUTP, per unit of Ci1 (P / N) | 28.3 / 27.9 fF | 22.8 / 22.7 fF |
| a1 in charge, from the extraction (P / N) | +0.98 / +0.88 % | +0.008 / +0.016 % |
| coef a1 / b1 at tt | 0.20116 / 0.20186 | 0.19965 / 0.19985 |
| coef b1/a1, b2/(2 a1 a2) | 1.0035, 0.9934 | 1.0010, 1.0008 |
| coef_err_pct at tt | 0.656 % | 0.102 % |

Each figure comes from `signoff extract` of the drawn cell or from `signoff sim`
of coef at tt with the extracted int1_sc and every other block as a schematic.
`layout/extract.tcl` gives the same capacitances, pair by pair. On the new layout
the int1_sc cell had no violation in DRC, and LVS matched 40 devices and
19 ports. int1_step on the extracted ota1 and int1_sc settled in 67.0 ns at tt and
118.2 ns at ss_cold, against 64.8 ns and 115.2 ns before and a limit of 150 ns. The remaining offset of b1/a1 from the
schematic's 0.9989 does not come from capacitance in parallel with either
capacitor. Its source was not traced.
