# cmp layout: the core mirrored to a few tens of aF

**Failure.** The first drawn comparator placed its devices mirror-symmetrically
but gave each net that crosses the middle a single track. It matched LVS and
passed both DRC decks, yet cmp_res on the extracted cell at tt stopped with
"Q did not resolve after CLK edge 3": the -1 mV evaluation after the +1 mV one
still set Q. cmp_ofs without mismatch (`signoff sim signoff/outside/outside.toml
cmp_ofs --corner tt --samples 0`) read vos_mv = -1.37 and hyst_mv = -3.00,
against 0 and 0.25 on the schematic.

**Cause.** The StrongARM's inner nodes carry only a few fF, so wiring that is
not mirror-symmetric moves the trip point. DN had 6.58 fF of wiring and DP
7.28 fF, INN had 0.68 fF to CK and INP 0.03 fF, and SM had 4.2 fF to VSS and
SP 2.0 fF. Each capacitor of the table, added alone to the extracted netlist
with all its wiring removed, moved the trip point of cmp_ofs at tt by:

| capacitor of 0.5 fF | CK to OP | DN to VSS | NT to DN | OM to VSS | OM to INP | SP to OP | CK to INN |
|---|---|---|---|---|---|---|---|
| trip point (mV) | -6.75 | +4.1 | +3.0 | +2.0 | +1.75 | -1.9 | +1.0 |

OM and OP, DN and DP therefore have to match to a few tens of aF for the 1 mV
of cmp_res.

**Fix.** layout/cmp.tcl draws the StrongARM and both buffer stages by hand,
mirrored about the middle, with each right-hand device's drain and source
exchanged. The input pair is four 2 um fingers a side, ABBA beside BAAB, with a
dummy at each end. A net that must cross the middle (DN and DP, INP and INN, OM
and OP) has a track on each side, its mirror net takes the same two tracks the
other way round, and the two twist at the middle, so every track carries the
mirror image of its left half on its right. VSS tracks shield the inputs from
OM and OP and these from CK, and a VDD track lies under the link to the logic.
The second buffer stages moved from the cell below the top (clock gate and SR
latch, drawn by `build` of layout/logic.tcl) into the mirrored core, because SM
and SP ran there beside Q, QB and CKN. What remains is in the twists: one net
of each pair crosses on its own bridge, DN and OM on metal3, INP on metal1 (off
OM's bridge, which had given INP 80 aF to OM). cmp_ofs at tt then read
vos_mv = 0.00 and hyst_mv = -0.25.

## Trip points at the bench's tolerance

At ngspice's default tolerance the decisions of an extracted cell alternate
over about 0.75 mV around the trip point, and cmp_ofs's hyst_mv moved between
-1.25 and +0.75 mV when unrelated wiring capacitors were removed. A scratch
deck (not in the project) with cmp_ofs's conditions set the previous decision
with a +-5 mV cycle before each test cycle and stepped the input by 0.05 mV.
With `reltol=1e-4` the drawn cell tripped cleanly at +0.175 mV after a 1 and
after a 0, and the schematic within 0.1 mV of zero. At the default tolerance
the schematic still tripped cleanly, but the extracted cell alternated over
0.6 mV even with all its wiring removed. A figure of cmp_ofs on an extracted
cell is therefore uncertain by some tenths of a millivolt, its hyst_mv most
of all.

## Figures of the drawn cell

The cell measures 26.0 x 38.7 um (1,008.7 um2 in the lvs check). In `signoff
run signoff/int1.toml --only drc,lvs,pex` both DRC decks found no violation,
LVS matched 35 devices and 8 ports, and the extracted wiring totals 149.8 fF.
From layout/extract.tcl, each net's wiring to all others:

| net | OM / OP | DN / DP | INP / INN | NT | CK |
|---|---|---|---|---|---|
| wiring (fF) | 11.49 / 11.45 | 7.19 / 7.14 | 3.20 / 3.11 | 7.54 | 14.08 |

cmp_res ran with `signoff sim signoff/docsdm.toml cmp_res --corner C` at tt,
ss_cold and ff_hot, the cell extracted, and on a scratch copy of
signoff/docsdm.toml without cmp's layout key for the schematic, which no
longer carries the 2 fF wire estimates on OM and OP (runs
build/signoff/h_cmp.cmp_res*):

| corner | t_res_ns extracted | t_res_ns schematic | idd_ua extracted | idd_ua schematic |
|---|---|---|---|---|
| tt | 2.150 | 1.092 | 0.844 | 0.453 |
| ss_cold | 4.033 | 1.788 | 0.734 | 0.389 |
| ff_hot | 1.487 | 0.769 | 0.998 | 0.549 |

The drawn cell takes about twice as long to resolve. OM and OP each carry
11.5 fF of wiring, 2.7 fF of it between them, where the schematic had an
estimate of 2 fF. The supply current nearly doubles, and CK alone carries
14.1 fF of wiring that is charged every cycle.

`make cmp-offset` (30 mismatch samples at tt, cell extracted) gave a sigma of
3.69 mV against the limit of 5 mV. The same run with `--schematic` gave
2.33 mV, and a scratch schematic whose pair and tail are written as the
extraction writes them (2 um fingers with mult and m) gave 2.67 mV. The kit's
Vth mismatch grows for narrow fingers. The rest comes with the extracted
netlist's wiring and junction areas, and no run split it between the two.
