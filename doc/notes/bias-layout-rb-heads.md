# bias layout: folded RB with open heads

**Failure.** The first build of layout/bias.tcl failed LVS (`signoff extract`
on a scratch configuration): "port VSS lacks 1 res_high_po end", with two
layout nets that held one resistor end each and nothing else, and NR left on
the sources of MN2 alone.

**Cause.** RB is drawn as one res_high_po_1p41 folded into five legs by the
kit's generator (`snake 1`). In that mode the generator leaves both heads on
local interconnect, with no mcon and no metal1, unlike a straight unit. The
script placed its own metal1 from the bounding box of the `li` layer, but
Magic holds a head as `xpolycontact`, so that box was empty and the metal1
landed at the cell's origin. The track stubs then ended on bare poly contacts.

**Fix.** The script paints mcon and metal1 on both heads inside RB's own cell,
with the same margins as the generator uses on a straight unit, and takes the
head positions from the cell's extent. LVS then matched (37 devices, 9 ports),
and both DRC decks found no error.

Magic's extraction reads a folded leg 0.625 um shorter at each bend, so each
leg is drawn (105 + 4 x 0.625) / 5 = 21.5 um long. The extracted RB is
104.98 um long against 105 um in cells/bias.spice.

## Figures of the drawn cell

The cell measures 56.5 x 103.1 um (5,829 um2 in the lvs check). The extracted
wiring totals 428 fF. Both benches ran at tt with `signoff sim` on
signoff/docsdm.toml, once as it stands (schematic) and once with a layout key
for bias (extracted). ota1_dc ran at tt on signoff/int1.toml as it stands (bias
from its schematic) and with a layout key for bias, with ota1 extracted in both.

| figure | bias schematic | bias extracted |
|---|---|---|
| bias_dc ib1_ua | 9.963 | 9.965 |
| bias_dc ib2_lo_ua / ib2_hi_ua | 9.981 / 9.928 | 9.983 / 9.930 |
| bias_dc idd_ua (icore_ua) | 25.24 (5.30) | 25.25 (5.30) |
| bias_dc vcm_v / vocm_v | 0.9000 / 0.8001 | 0.9000 / 0.8001 |
| bias_dc vcm_kick_mv / vcm_settle_ns | 63.9 / 84.4 | 60.8 / 88.0 |
| bias_dc vocm_kick_mv / vocm_settle_ns | 63.0 / 80.7 | 59.8 / 84.1 |
| bias_dc ipd_na / ib1_pd_na | 0.374 / 0.029 | 0.392 / 0.073 |
| startup start_ramp_us / start_pd_us | 0.583 / 0.641 | 0.658 / 0.801 |
| ota1_dc gain_min_db | 76.832 | 76.831 |

The wiring slows the start after power-down by 0.16 us, far inside the
bias_start limit. The wiring of VCM and VOCM adds capacitance to the taps, so a
kick is smaller and settles a little later.

In the extracted startup run, the power-down guard of benches/startup.sp read
13 nA of IB1 (1 nA on the schematic). The same deck with `reltol=1e-6
abstol=1e-13` read 0.18 nA, with start times within 6 ns of those above, so
the larger figure comes from the deck's default tolerance on a 10 uA branch,
not from a leak.
