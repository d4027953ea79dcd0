# Whole-modulator run time: the print step was the largest step

**Failure.** The first whole-modulator run (mod_dc at tt, about 200 cycles) took
10 minutes, 3 s a cycle, twice the plan's budget of 1.5 s a cycle (R10).

**Cause.** `.tran 0.5n ...`: without a fourth argument ngspice caps its internal
step at the print step, so every 390 ns cycle took at least 780 steps although
nothing moves between the clock edges.

**Fix.** `tstep = 5n` in benches/interface.sp. Run at tt with the first cuts of
the blocks (ota2 and dac then still stand-ins in a scratch deck, not in the
project): a 77-cycle window took 145 s at 1 ns and 74 s at 5 ns, and the held
values of y1 and y2 at each phase 1 agreed within 0.1 mV (the two runs' RUN
edges fell one clock cycle apart; the comparison is aligned on RUN). The cost a
cycle with every block on transistors is recorded in doc/notes/run-budget.md.
