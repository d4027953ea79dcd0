# ota1 layout: short-gate switches shorted to their own terminals

**Failure.** The first build of layout/ota1.tcl failed LVS with "the ports OUTP
and VOCM are shorted" (`signoff extract`). A flat Magic extraction of
build/gds/ota1.gds with the script's labels showed every CMFB switch with its
gate on one of its own terminals (VOCM, cms or vbcm), and the nets crpb, crpt,
crnb and crnt gone.

**Cause.** The script lets two switches that share a terminal share a diffusion,
so such islands had two fingers. For a gate shorter than 0.26 um (`min_allc`) the
kit's MOS generator puts every other poly contact at the bottom of the device,
whatever `botc` says. The script runs each source and drain strip down from the
diffusion on metal1 into the track channel below the row, and those strips ran
over the bottom gate contacts.

**Fix.** An island whose gate is under 0.26 um long holds one finger, so that its
only poly contact is on top. LVS then matched (59 devices, 13 ports).
