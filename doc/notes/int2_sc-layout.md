# int2_sc layout: wiring in proportion to the unit counts

int2_sc is drawn by `layout/int2_sc.tcl`, with its ten transmission gates drawn
by `tg_switch` in `layout/sc.tcl`. Its loop check, b2/(2 a1 a2) = 1, reduces to
Cd2/Cs2 = 2/5 in charge. Cs2 and Cd2 share the top plate T2P, so any wiring
capacitance between T2P and S2P adds to Cs2 and any between T2P and D2P adds to
Cd2. The two must stay in the ratio of the unit counts. The wiring keeps the
two kinds of net apart in the way that int1_sc-parallel-wiring.md describes for
int1_sc.

The wire estimates of the schematic left cells/int2_sc.spice, because LVS
refuses ideal elements and the extraction replaces what lies inside the cell.
Those on the nets that int2_sc shares with ota2 and the dac (SUMx, OUTx, D2x)
moved to cells/int2.spice with their values. Those on T2x and S2x, which stay
inside the cell, were dropped.

## Arrangement

The 28 units (6.92 um square, 0.1 pF) fill four rows of seven inside a ring of
26 dummy units. Each dummy has its plates shorted to VSS. From the bottom up,
the rows hold:

| row | units |
|---|---|
| 1 | Ci2p Ci2n Ci2p Ci2n Ci2p Ci2n Ci2p |
| 2 | Cs2p Cs2n Cd2p Cs2p Cd2n Cs2n Cs2p |
| 3 | Cs2n Cs2p Cd2n Cs2n Cd2p Cs2p Cs2n |
| 4 | Ci2n Ci2p Ci2n Ci2p Ci2n Ci2p Ci2n |

With odd counts, and with an even number of rows, no capacitor's centroid can
lie exactly in the middle. Every capacitor is centred in x. The script prints
each centroid's offset from the array centre (grid 10.0 x 14.1 um):

| capacitor | units | dy (um) |
|---|---|---|
| Cs2p / Cs2n | 5 | -1.73 / +1.73 |
| Cd2p / Cd2n | 2 | 0 / 0 |
| Ci2p / Ci2n | 7 | -3.25 / +3.25 |

The wiring follows these rules:

- Top plates (T2P, T2N, SUMP, SUMN) reach their tracks on one side of a row, and
  bottom plates (S2P, S2N, D2P, D2N, OUTP, OUTN) on the other. So every channel
  holds tracks of one kind, between two VSS shield tracks. No stub crosses a
  track of the other kind.
- The channel between rows 2 and 3 holds a set of bottom-plate tracks for each
  row. With a single set, stubs from both rows would meet in one column.
- A VSS line in metal4 runs between every two columns. It separates each unit's
  bottom-plate strip from the next unit's top plate.
- The spines run SUMP, T2P, VSS, S2P, D2P and OUTP from the array outwards
  (mirrored for N). The junction rows under the array run SUMP, T2P, VCM, VSS,
  VOCM, S2P and OUTP from the top down.
- The switches are ordered so that neighbouring lines carry one net, or VCM and
  VOCM.
- A spare slot separates OUTP from OUTN in the two output channels. Within each
  pair of nets, each net has a shield track beside it equally often.

## Figures

The cell measures 104.44 x 111.86 um (11,683 um2 in the lvs check), and the
array itself 88.78 x 79.42 um. On a scratch configuration of kind analog
(`signoff run ... --only drc,lvs,pex`, tg listed without layout), both DRC decks
found no violation and LVS matched 48 devices and 22 ports. The extracted wiring
totals 761 fF.

Wiring in parallel with each capacitor, from `layout/extract.tcl`:

| pair | P side | N side | per unit (P / N) |
|---|---|---|---|
| T2x-S2x (Cs2, 5 units) | 24.33 fF | 24.32 fF | 4.865 / 4.863 fF |
| T2x-D2x (Cd2, 2 units) | 9.82 fF | 9.81 fF | 4.909 / 4.906 fF |
| SUMx-OUTx (Ci2, 7 units) | 36.75 fF | 36.70 fF | 5.250 / 5.243 fF |

About 4.9 fF of each unit's share is the unit itself, the metal4 plate over the
metal3 plate that Magic counts as wiring. Cd2's units carry 0.044 fF more than
Cs2's, which moves Cd2/Cs2 by +0.04 %. Every other coupling between a top-plate
net and a bottom-plate net is under 0.32 fF (OUTP-T2P is the largest). Ci2's
units carry 0.38 fF more than Cs2's, which lowers a2 and b2 alike and leaves
their ratio unchanged.

Each loop-coefficient run below is `signoff sim ... --corner tt` on a scratch
copy of signoff/docsdm.toml. The schematic column uses `--schematic`. The other
column uses the project's own extraction of ota2 and int2_sc. Every other block
is simulated from its schematic in both.

| figure | schematic | ota2 and int2_sc extracted |
|---|---|---|
| coef a1 / b1 | 0.20004 / 0.19972 | 0.19981 / 0.19961 |
| coef a2 / b2 | 0.71463 / 0.28569 | 0.71121 / 0.28436 |
| coef b1/a1 | 0.99840 | 0.99903 |
| coef b2/(2 a1 a2) | 0.99924 | 1.00050 |
| coef_err_pct (limit 0.5 %) | 0.160 % | 0.097 % |
| int1_step settle_ns (limit 150 ns) | 53.04 ns | 53.71 ns |
| int1_step settle_ph1_ns | 24.51 ns | 25.22 ns |

Both columns come from one version of the decks. a2 and b2 both fall by about
0.48 %, of which Ci2's extra 0.38 fF a unit accounts for 0.36 %. From the
extraction alone, b2/(2 a1 a2) should move by +0.04 %, but it moved by +0.13 %.
b1/a1, which involves only int1's schematic cells in both columns, moved by
+0.06 %. This suggests a scatter of that order between runs, whose source was
not traced. In an earlier pair of
runs, on the decks from before the dac's wire estimates moved into them,
coef_err_pct read 0.091 % on the schematic and 0.138 % extracted.

int1_step's settling figure is sensitive to small steps near the end of its
window. The band is 0.1 % of the 0.2 V step, that is 0.2 mV. An earlier
extracted run read 103.9 ns, on the first build of int2_sc and a deck that still
held the dac's wire estimates in the dac cell. In that run y1 jumped by 0.17 mV
at the CLK edge, 2.7 ns before the window closes, so the final value moved by
most of the band. With the same netlists and the estimates moved into the deck,
the run read 56.4 ns.
