# The decimator's flow stopped at the floorplan under make -j

**Failure.** A clean-clone `.ci/run` of commit 38f0e9f ended with exit 2:
signoff/docsdm.toml read SIGNOFF FAIL with sinc3_route, sinc3_setup and
sinc3_hold giving no value. The sinc3_flow bench's flow log read "No rule to
make target .../2_1_floorplan.sdc, needed by .../2_floorplan.sdc" and then
"Waiting for unfinished jobs". Every other row passed, with the same figures as
run E.

**Cause.** `make test` ran `$(MAKE) -j2 pytest signoff`, so that pytest would run
beside the sign-off. The job flags of that make reach every process below it
through MAKEFLAGS, and the flow runner's `make finish` inherited them. The
stock flow's Makefile writes 2_1_floorplan.sdc as a side effect of the
floorplan step and has no rule of its own for it. Run serially, the step comes
first and the file exists. Under -j, make asks for the file before the step and
stops. Run E had pytest before the sign-off, with no -j, so it did not see this.

**Fix.** flow/run.tcl removes MAKEFLAGS, MFLAGS and MAKELEVEL from its own
environment before it calls the flow, so the flow always runs serially,
whatever make started it. With `MAKEFLAGS=-j2` set, `tclsh flow/run.tcl`
then ran to the end: 0 route violations, hold slack 0.092 ns at the fast
corner, 3.5 minutes.
