# dac layout: metal1 slivers on the decode's PMOS

**Failure.** The first LVS-clean build of layout/dac.tcl failed the drc check of
a scratch configuration (`signoff run ... --only drc`). KLayout found 12 of
m1.1 (metal1 narrower than 0.14 um) and Magic 6 of met1.1, all along the top
of the decode's PMOS, under the VDD rail.

**Cause.** The script put every PMOS source and drain strip 0.32 um from the
gate's centre, which holds for the switches' L = 0.35 um only. On the decode's
PMOS (L = 0.15 um) the generator's strips lie 0.22 um from the centre, so the
metal1 that the script ran from each VDD strip up to the rail overlapped the
strip by part of its width and left slivers beside it. LVS still matched,
because the offset pads and runs touched the strips.

**Fix.** The strip offset is taken from each device's gate length
(L / 2 + 0.145 um), for the NMOS and the PMOS alike. Both decks then found no
error.
