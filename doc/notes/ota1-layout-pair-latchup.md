# ota1 layout: input pair too tall for its tap

**Failure.** The first build of layout/ota1.tcl with the resized ota1 (input
pair 240/2, sinks 8 x 2/6, sources 8 x 6/3) matched in LVS, but the drc check
of `signoff run signoff/int1.toml --only drawn` failed in Magic's full rules:
29 errors of "N-diff distance to P-tap must be < 15.0um (LU.2)", all along the
top edge of the input pair.

**Cause.** The pair was drawn as one row of three ABBA quads, 24 fingers of
20 um. The script gives each row a tap strip below it only, under the row's
track channel. The channel under the pair holds four tracks (VSS, tail, fn and
fp), so the top of a 20 um finger lay about 24 um from the p-tap.

**Fix.** The pair is split over two rows of 24 fingers of 10 um, each with its
own tap strip, so no diffusion lies more than about 14 um from a p-tap. The
second row mirrors the first (BAAB quads), so the pair is common-centroid in
both directions. Both DRC decks then found no error and LVS matched (72
devices, 35 nets).

The sinks, 16 fingers of 6 um, were split the same way into two mirrored rows
of 8 to keep the cell near the width of the pair. The tail and the two inputs
run on metal3 straps over the middle of the pair instead of spines at the
cell's edge, so their tracks span the pair only. This brought INP and INN from
83 to 72 fF each. The folding nodes fn and fp were kept off adjacent tracks,
with tail or VDD between them, so their coupling fell from 27 to 10 fF.

## Figures of the drawn cell

The cell measures 88.9 x 171.6 um (15,259 um2). Every figure below comes from
the extracted ota1 and int1_sc, with `signoff sim` on signoff/int1.toml
(ota1_dc with `--samples 0`, int1_step) or signoff/docsdm.toml (ota1_noise).
The wiring capacitances, each net's total to every other net, come from
`signoff extract signoff/int1.toml ota1`.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| ota1 wiring_fF, whole cell | 1263 | | |
| OUTP / OUTN wiring (fF) | 69.0 / 72.6 | | |
| INP / INN wiring (fF) | 71.8 / 72.4 | | |
| ota1_dc gain_min_db | 76.8 | not run | not run |
| int1_step settle_ns, phase 2 / phase 1 | 64.8 / 32.5 | 115.2 / 66.5 | not run |
| ota1_noise thermal_uv / flicker_uv | 7.15 / 4.95 | not run | 8.19 / 4.97 |

At ss_cold int1 settles in 115.2 ns against its 120 ns design value (97.2 ns on
the schematic). The drawn ota1 does not cause the slowdown: the same bench with
ota1 simulated from its schematic and int1_sc extracted read 118.3 ns.
