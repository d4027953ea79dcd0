# coef: the comparator's decision jumped at the end of phase 1

**Failure.** With ota2, int2_sc, dac, clkgen and wake extracted as well as ota1,
int1_sc and bias, coef at ss_cold read coef_err_pct = 40.4 % (a1 0.263, b1
0.157, a2 0.317, b2 0.155; `signoff sim signoff/docsdm.toml coef --corner
ss_cold`, 2026-12-21). The model's characterisation at ss_cold takes its
coefficients from this bench, so sndr and model_agree at ss_cold rested on it.
With any one of clkgen, dac or int2_sc with ota2 simulated from its schematic,
the same bench read 0.06-0.11 %.

**Cause.** In five of 31 cycles, each with y2 between -7 and -22 mV, Q fell at
the start of phase 1 as it should and rose again at its end, so the dac fed
back +1 where coef.py, which reads Q at the end of phase 1, took -1. A record of
the comparator's nodes shows the StrongARM's outputs swapping in a single 0.7
ns time step while its clock, CK, was still high and its inputs moved by 2 mV:
a latched StrongARM can't do that, so the jump is numerical. Newton's
iteration lands in the latch's other stable state when the step before the
clock edge is long.

**Fix.** coef caps its time step at 1 ns (`.tran {tstep} {tstop} 0 1n`). At
ss_cold the comparator then holds every decision to the end of phase 1 (0 of
31 cycles change) and coef_err_pct reads 0.099 %, at 1.6 times the CPU time of
the 5 ns cap. `.option reltol=1e-4` also removed the jumps but moved
coef_err_pct to 0.239 % and took 2.4 times as long.

The modulator decks keep the 5 ns cap. In the 14 mod_dc and mod_dc_whole
records of the dsm/dsm_core comparison (every corner at dcin 0, some at 0.5),
no edge of BS comes within 30 ns after a falling CLK edge, where such a jump
would show, so none of them had one. agree_tr records no comparator output,
so it was not checked there.
