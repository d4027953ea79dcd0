# ota1 layout: via1 overlap and MIM spacing

**Failure.** The first LVS-clean build failed the drc check of a scratch
configuration (`signoff run ... --only drc`). Magic found 1,584 errors of
"Metal1 overlap of Via1 < 0.03 um in one direction" and 131 of "MiM cap spacing
to unrelated metal3 < 1.34 um" (capm.11). KLayout found capm.2b_a (metal3 within
1.2 um of a bottom plate), and m3.1, m3.4 and m3.6 on the top-plate landings.

**Cause.** The generator's source and drain strips are 0.23 um wide, narrower
than a 0.26 um via1, so the via's corners had no metal1 beyond them. The
capacitors stood 0.8 um apart, so each capm was 1 um from the next bottom plate.
Each top plate came down on metal4 to a via3 landing 0.8 um below its bottom
plate. That island's extent did not include the landing, so the landing was
placed across the first metal2 track of the channel below.

**Fix.** Each via1 gets a metal1 pad of 0.26 x 0.32 um. The capacitors stand
2 um apart. The top-plate landing sits 1.8 um below the bottom plate, and an
island's extent includes the shapes that the script adds to it. Both decks then
found no error.
