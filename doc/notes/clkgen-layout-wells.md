# clkgen layout: n-wells of neighbouring instances too close

**Failure.** The first LVS-clean build of layout/clkgen.tcl failed the drc
check of a scratch configuration (`signoff run ... --only drc,lvs,pex`).
KLayout found 7 errors of nwell.2a (n-well spacing under 1.27 um), and Magic's
full rules found 7 of the same rule.

**Cause.** The script draws clkgen_dff and clkgen_ph once each and places them
as instances in rows, 0.8 um apart like the device islands. Each cell closes
its own n-well about its PMOS row, so the wells of two neighbours in a row
stood 0.8 um apart.

**Fix.** Where two instances of one cell stand side by side, the top cell
paints n-well across the gap between them, so each row of instances has one
continuous well, as in a row of standard cells. Both DRC decks then found no
error, and LVS matched (296 devices, 15 ports).

## How the cell is drawn

The script reads the sizes and nets of every device from cells/clkgen.spice
and places them by the row lists at its head. Each cell has rows of devices
from the kit's generators, with an NMOS row over a p-tap strip and a PMOS row
over an n-tap strip, and a channel of metal2 tracks under and over each row.
Nets whose extents do not meet share a track. A net that leaves its channel
runs on a vertical metal3 wire near its terminals, and in clkgen_dff and
clkgen_ph every port runs down to the cell's bottom edge in this way. The top
cell uses metal3 spines left of its rows for every net that reaches an
instance or the capacitor, because those bring their terminals down on metal3
through the same channels.

The instances keep the schematic's names (X1, X2, XS1, XS2, XB0 to XB4, XBR),
so an inner net of the extracted netlist has the same name as in the schematic
(`xdut.x1.e`, `xdut.xb0.mb`). POR is labelled for benches/clkgen_por.sp.

## Figures of the drawn cell

The cell measures 127.5 x 124.0 um (15,816 um2 in the lvs check). clkgen_dff
measures 22.4 x 17.6 um and clkgen_ph 38.3 x 22.5 um. The extracted wiring
totals 1700 fF (pex check), with 13.1 fF on PH1, 21.8 fF on PH2 and 6 to 7 fF
on each of the other six phase outputs. PH2 is longer because it runs from X2
back to X1's NOR input.

Both benches ran at tt with `signoff sim` on signoff/docsdm.toml (schematic,
without the former 5 fF wire estimates on the phase outputs) and on a copy of
it that gives clkgen `extracted = "build/own/{cell}.spice"` from
layout/extract.tcl (extracted).

| figure | schematic | extracted |
|---|---|---|
| clkgen_phase run_cycles (three releases of PD) | 32, 32, 32 | 32, 32, 32 |
| clkgen_phase nonoverlap_ns | 2.443 | 3.412 |
| clkgen_phase early_ns | 1.239 | 2.752 |
| clkgen_phase bskew_ns | 0.165 | 0.212 |
| clkgen_phase tedge_max_ns / tedge_min_ns | 1.112 / 0.904 | 1.153 / 0.968 |
| clkgen_phase ckc_gap_ns | 2.855 | 3.892 |
| clkgen_phase idd_ua | 12.70 | 14.69 |
| clkgen_phase ipd_ua | 0.055 | 0.382 |
| clkgen_por por_us | 17.45 | 18.00 |
| clkgen_por run_early / run_cycles_por | 0 / 32 | 0 / 32 |

The early lead and the gap grow because the two long-channel inverters of each
phase (XD1 with L = 3 um, XD3 with L = 2 um) now drive their wiring as well as
the next gate. XD3's output carries 7.6 fF of wiring beside about 5 fF of gate
(estimated from the gate areas), so the early lead more than doubles. In
power-down the clock keeps toggling CLKN (36 fF of wiring) and the clock nodes
of the two synchronising flip-flops (13 fF each), which raises ipd_ua by 0.33
uA.

clkgen_phase also ran once at ss_cold, where the upper limit of the gap
matters. It gave nonoverlap_ns = 4.732 and early_ns = 4.566 extracted, against
3.404 and 1.940 on the schematic, with run_cycles 32, 32, 32 in both.
