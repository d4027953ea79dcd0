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
With `reltol=1e-4` the drawn cell tripped at +0.175 mV after a 1 and after a
0, and the schematic at +0.05 mV, both cleanly. At the default tolerance the
schematic still tripped cleanly, but the extracted cell alternated over
0.6 mV even with all its wiring removed. A hyst_mv of cmp_ofs on an extracted
cell is therefore at the bench's numerical resolution.
