# dsm_core layout: vias over the leaves, grounded tracks and plates

**Failure.** The first LVS-clean build of dsm_core gave 74 errors in Magic's
full DRC (a script of `drc check` and `drc listall why` on build/gds/dsm_core.gds):

| rule | errors | where |
|---|---|---|
| "This layer can't abut or partially overlap between subcells" | 36 | clkgen's output tracks |
| Metal4 minimum area (met4.4a) | 60 | via3 pads of the grounded plates and of the VSS pins under the row |
| Metal3 minimum area (met3.6) | 5 | shielded crossings just above a track |

**Cause.** The columns from clkgen's outputs started with a new via2 at each
label, which lies 0.05 um from the via2 that clkgen already has on that
track, so the two contacts overlapped in part across the hierarchy. The
channel procedure kept one height for each net, so of the four VSS tracks
under the row only the last was drawn, and the via3s that should have landed
on the other three stood alone. Where a shielded crossing ended 0.1 um above
the track that it served, the metal3 between its via2 and the via3 on the
track was 0.2 um² in area.

**Fix.** A column from a logic cell's track now starts at the via2 that the
cell has on it within 1 um of the label (`track_via`), and adds a via only
where there is none. Supply nets keep every strap height, and each supply pin
runs to its nearest strap. The crossings change layer 0.75 um from the guard
tracks, which leaves 0.33 um of metal3 spacing to the plate and at least
0.26 um² of metal3 at each end. Magic's full DRC then found no error, and the
drc check (KLayout's deck and Magic's rules) passed on dsm_core.
