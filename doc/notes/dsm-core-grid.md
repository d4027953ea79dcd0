# dsm_core layout: Magic's units change while the leaves are read

**Failure.** The first build of dsm_core ran without an error but printed
"CIF file read warning: CIF style sky130(): units rescaled by factor of 5 / 1"
while it read build/gds/int1_sc.gds. Every shape that the script drew after
the reads would have been placed at a fifth of its size.

**Cause.** `internal_grid` (layout/draw.tcl) reads Magic's units once, and `g`
converts um with that figure. int1_sc.gds holds coordinates on a finer grid
than Magic's internal one, so Magic rescales its internal units when it reads
that file. The figure that `internal_grid` had read is then stale.

**Fix.** layout/dsm_core.tcl calls `internal_grid` again after the last
`gds read` and draws nothing at the top level before that. The drivers' cell,
drawn first, is rescaled by Magic with the rest of the database. The build
that followed placed every instance and wire where the script put it, and
Magic's full DRC and the lvs check were clean.
