# clkgen and wake layout: n-wells of neighbouring instances too close

**Failure.** The first LVS-clean build of the clock generator's layout (then one
cell with the wake logic) failed the drc check of a scratch configuration
(`signoff run ... --only drc,lvs,pex`). KLayout found 7 errors of nwell.2a
(n-well spacing under 1.27 um), and Magic's full rules found 7 of the same rule.

**Cause.** The script draws each cell below the top (the flip-flop, the phase
generator) once and places it as instances in rows, 0.8 um apart like the
device islands. Each cell closes its own n-well about its PMOS row, so the
wells of two neighbours in a row stood 0.8 um apart.

**Fix.** Where two instances of one cell stand side by side, the top cell
paints n-well across the gap between them, so each row of instances has one
continuous well, as in a row of standard cells. Both DRC decks then found no
error, and LVS matched.

## How the cells are drawn

`layout/clkgen.tcl` draws clkgen and `layout/wake.tcl` draws wake. Each gives
only its row lists and the inner nets that decks probe, and calls `draw_logic`
in `layout/logic.tcl`, which reads the sizes and nets of every device from the
cell's schematic and places them by those rows. Each cell has rows of devices
from the kit's generators, with an NMOS row over a p-tap strip and a PMOS row
over an n-tap strip, and a channel of metal2 tracks under and over each row.
Nets whose extents do not meet share a track. A net that leaves its channel
runs on a vertical metal3 wire near its terminals, and in the cells below the
top (clkgen_ph, wake_dff) every port runs down to the cell's bottom edge in
this way. The top cell uses metal3 spines left of its rows for every net that
reaches an instance or the capacitor, because those bring their terminals down
on metal3 through the same channels.

The instances keep the schematic's names (X1 and X2 in clkgen; XS1, XS2, XB0 to
XB4 and XBR in wake), so an inner net of the extracted netlist has the same
name as in the schematic (`xclk.x1.e`, `xwake.xb0.mb`). POR is labelled in wake
for benches/clkgen_por.sp.

## Figures of the drawn cells

| cell | size | area (lvs check) | wiring (pex check) | below the top |
|---|---|---|---|---|
| clkgen | 83.3 x 44.7 um | 3,725 um2 | 428 fF | clkgen_ph 38.3 x 22.5 um |
| wake | 127.7 x 93.8 um | 11,978 um2 | 1243 fF | wake_dff 22.4 x 17.6 um |

The figures come from `signoff run` on a scratch configuration of clkgen and
wake with `--only drc,lvs,pex` (2026-12-21), where DRC, LVS and extraction
passed for both. Together the two cells take about the area of the former
single cell (15,816 um2).

## Bench figures on the extracted cells

clkgen_phase and clkgen_por instantiate clkgen and wake side by side (XCLK and
XWAKE), with 10 fF on RQ for the gates of dsm_core's two RUN drivers. They ran
with `signoff sim signoff/docsdm.toml clkgen_phase clkgen_por --corner
tt,ff_cold` on 2026-12-21, both cells extracted by layout/extract.tcl (runs
build/signoff/h1.docsdm, and build/signoff/h1.docsdm.por for clkgen_por with
the bench's last-fall measure of POR).

| figure | tt | ff_cold | limit |
|---|---|---|---|
| run_cycles (three releases of PD) | 32, 32, 32 | 32, 32, 32 | 32 |
| nonoverlap_ns | 3.404 | 2.279 | 1 to 10 |
| early_ns | 2.741 | 1.795 | 0.5 or more |
| bskew_ns | 0.237 | 0.163 | - |
| tedge_max_ns / tedge_min_ns | 1.174 / 0.971 | 0.926 / 0.716 | - |
| ckc_gap_ns | 3.851 | 2.617 | - |
| idd_ua | 14.54 | 15.97 | - |
| ipd_ua | 0.385 | 0.428 | - |
| por_us | 17.97 | 13.80 | - |
| run_early / run_cycles_por | 0 / 32 | 0 / 32 | 0 / - |

The phase figures at tt are within 0.01 ns of those of the former single cell
extracted (3.412 and 2.752 ns). idd_ua no longer holds RUN's drivers, which
moved to dsm_core.

On the schematics at tt (`--schematic`, run build/signoff/h1.schematic) the same
benches gave nonoverlap_ns = 2.443, early_ns = 1.239, idd_ua = 12.70,
ipd_ua = 0.055, por_us = 17.40, and 32 cycles in every count. The wiring of
the long-channel inverters' outputs lengthens both delays, and in power-down
the clock keeps charging the wiring of CLKN and of the synchronising
flip-flops' clock nodes, which raises ipd_ua.
