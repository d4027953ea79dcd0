# dsm_core layout: the comparator's inputs shorted by fixed taps

**Failure.** After a rebuild of cmp, LVS of dsm_core against a copy of its
schematic without the wire estimates reported one MIM unit, one nfet_01v8_lvt
and one pfet_01v8_lvt fewer in the layout ("parallel ones as one"). The own
extraction showed both CMFB capacitors of ota2 from cms to Y2P, so Y2P and Y2N
were one net.

**Cause.** The columns that bring Y2P and Y2N up to the comparator's input
tracks were placed at fixed offsets (-2.2 and +2.2 um) from the cell's origin.
The new cmp crosses its input tracks at its lower middle, and the via for Y2N
then landed on a stretch of INP's metal2. A search for metal that tests only
Magic's metal types also misses metal under a via: Magic keeps such an area
as a contact type, so the bias cell's VREFP tap, which lies under a via1,
showed no metal2 at all.

**Fix.** `way_down` in layout/dsm_core.tcl looks for each input along the
unbroken metal2 of its own track, nearest the label, for a point where the
via pad stays on that track, no other metal2 lies within 0.35 um above or
below, and a column to the cell's lower edge is clear of the cell's metal3
and of the other input's column. It tries both inputs in either order and
fails the build when it finds no pair; the bias cell's references come down
the same way. Every emptiness test counts a metal's
contacts as that metal (metal3 with via2 and via3). The next build matched its
schematic copy (401 devices, 11 ports) and Magic's full DRC found no error.
