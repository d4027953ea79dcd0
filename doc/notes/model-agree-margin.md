# model_agree: the figure turns on when the two loops part

**Failure.** The review asked for margin on model_agree (8.96 % at ss_hot and
8.91 % at ss_cold against the 10 % limit in run A). On agree_tr with dsm_core
and RQ from a source, the figure moved by more than that margin from one
change of the comparison to the next (table below), and the project's 5 %
goal (model_agree_goal) was met at no slow corner.

**Cause.** Errors of the comparison and of the model, a broken coef fit at
ss_cold, and one property of the figure.

1. Device bypass on agree_tr. Two runs of agree_tr at ss_hot on one netlist,
   with and without `.option bypass=0`, took different decisions from cycle 39
   on, and their peaks differed by 14.7 % (0.288 V against 0.251 V). With
   bypass, int1's per-cycle steps carried a constant of 0.18 mV and 0.14 mV rms
   of scatter, without it 1 uV and 6 uV. Side by side, the run without bypass
   took 22.2 minutes against 19.4 (19.0 CPU-minutes).
2. The sampled input. peak.py read x at PH1E's falling edge, where the opening
   switch kicks the input node by a few tenths of a mV after Cs1 holds its
   charge. Read 5 ns before the edge, as y1 is read, int1's steps fit
   a1 = 0.199910 (coef: 0.199900) with 5.8 uV of residual, against 0.199805
   and 17.2 uV at the edge.
3. The model. coef measures a1, b1, a2 and b2 as closed-loop steps on
   transistors, which hold the finite-gain factor g = 1/(1 + (1 + a)/A)
   already, and the model multiplied them by g again (a1 was 0.199844 in
   effect at ss_hot against 0.199935 in the transistor loop). It also compared
   y2 with the negative of the comparator's trip point and left out the
   comparator's hysteresis, which cmp_ofs reads as -4.0 mV at ff_hot.
4. coef at ss_cold. Its fit read a1 = 0.241, b1 = 0.190, a2 = 0.576 (21 % from
   exact) and 40 % in a second run. In its cycle 24 (y2 = -3.4 mV at the
   decision) Q stays low through phase 1 and rises as PH1 falls, so the DAC
   integrates +1 where coef.py reads -1. The model ran on that fit.
5. The figure. A peak over 256 cycles is one cycle's value. While both loops
   take the same decisions, the held y1 agrees within 0.4 mV, but y2
   integrates that error (a2 = 0.71 a cycle) and drifts by 12-20 mV over
   80-120 cycles, until one decision differs. From there on the two loops hold
   different, equally valid patterns, and their peaks differ by up to 13 %
   either way. An error of 1e-5 in a1 (coef's standard error is 1.6e-5) moves
   the first differing decision by about 100 cycles.
6. The first cycle. With RQ 10 ns after CLK's edge, RUN rises 2.9 ns after
   PH1E at ff_hot. peak.py counted cycles from the first phase 1 that started
   after RUN, so it left out a cycle that int1 integrates, and its y1 stood one
   cycle ahead of the model's.

**Fix.** agree_tr runs without device bypass and records y2. peak.py counts
cycles from the first phase 1 that ends after RUN and reads x, y1 and y2 5 ns
before PH1E falls. The model applies only OTA1's leak p and the change of g
with level (g/g0) to coef's coefficients and no g to int2, and decides +1
above the trip point offset - hysteresis/2 times the last decision (no last
decision before the first). params.py takes the hysteresis from cmp_ofs.
coef's wrong decision at ss_cold was a numerical jump of the comparator's latch
at the 5 ns step cap; coef now runs at a 1 ns cap and reads 0.099 % at ss_cold
(doc/notes/coef-latch-step.md). params.py takes coef's fit as it comes, so a
circuit fault that moves the coefficients (cd2_one_unit) reaches the model.

The attempts, each model run on the same transistor records (folders
build/signoff/h3.a1_CORNER, RQ at CLK edge 10; ss_cold on its broken fit):
agree_pct in %, the cycle where the loops part (the first differing decision
after cycle 3: a differing first decision is re-aligned by cycle 4), and
whether the first decision differs.

| model | tt | ss_hot | ss_cold |
|---|---|---|---|
| run A's model, x at the edge | 12.95, 39, first differs | 2.54, 39 | 9.39, 7, first differs |
| x read 5 ns before the edge | 7.25, 82, first differs | 11.80, 126 | 13.27, 7, first differs |
| and the trip point signed | 7.25, 82 | 11.80, 126, first differs | 13.27, 7 |
| and coef's coefficients without g | 7.23, 82 | 11.83, 126, first differs | 13.29, 7 |
| and cmp_ofs's hysteresis, none before the first decision | 7.23, 82 | 11.83, 126, first differs | 13.29, 7 |
| int1's offset from coef, -11.1 uV a cycle (rejected) | | 0.18, 90 | |

The offset attempt ran on the record without bypass of item 1 (RQ at edge 10,
an earlier clock generator netlist), where the model with x read before the
edge read 0.005 % and parted at cycle 90. The offset kept the cycle and the
figure rose to 0.18 %, with the held y1 up to 1.3 mV off before the loops
parted against 0.3 mV without it: coef's constant is not int1's offset in the
loop (1 uV there). The first decision after RUN is taken on y2 = 0 while int2's output dips or rises by a few mV as phase 1 starts: -1
at ss_hot and tt, +1 at ss_cold. Near y2 = 0 the latch in the loop also leans
against its previous decision by about 1 mV (decisions at +1.07 mV after a +1
and at -0.84 mV after a -1 went against the sign of y2), more than cmp_ofs
resolves at these corners. Neither moves the figure on these records: the
loops part where y2 has drifted by 10-20 mV.

The final runs, `signoff sim signoff/docsdm.toml model_agree` with RQ 10 ns
after CLK edge 16, from the model and agree_tr with ota1, int1_sc, bias, ota2,
int2_sc and dac extracted and clkgen, cmp and tg on their schematics. At
ff_cold the model was run again with params.py's hysteresis line (the figure
did not move), at ff_hot the sampling and the model (items 3 and 6), each on
the run's own record and characterisation.
CPU is the run's whole time (`time` on signoff sim), on a machine shared by
four jobs.

| corner | agree_pct | transistor peak | model peak | loops part | CPU | folder |
|---|---|---|---|---|---|---|
| tt | 1.29 | 0.2524 V (cycle 186) | 0.2556 V (149) | 15 | 29.4 min | build/signoff/h3.final_tt |
| ss_hot | 0.25 | 0.2503 V (166) | 0.2510 V (186) | 15 | 22.0 min | build/signoff/h3.final_ss_hot |
| ss_cold | none: params.py then refused coef's fit (40.4 % from exact) | | | | 6.2 min to the stop | build/signoff/h3.final_ss_cold |
| ff_cold | 6.53 | 0.2833 V (185) | 0.2648 V (179) | 42 | 40.4 min | build/signoff/h3.a1_ff_cold |
| ff_hot | 8.89 | 0.2962 V (178) | 0.2699 V (172) | 42 | 29.1 min | build/signoff/h3.a2_ff_hot |

**Open.** In these runs model_agree_goal is met at tt and ss_hot only, and
model_agree stopped at ss_cold on coef's fit, since mended. The figures are still chance: on the earlier
records (RQ at edge 10) the same model read 7.23 % at tt and 11.83 % at
ss_hot, and in the final runs the loops part by cycle 15 to 42, as y2 drifts
or a decision near y2 = 0 leans against the previous one. Keeping the loops in
step over all 288 cycles needs a1 - b1 to a few 1e-6: with the loop's own
coefficients, fitted from its record, they stay in step until cycle 194 at tt
and agree within 0.4 %. That needs a longer coef. The whole run's figures are in
the README (run E).

## How much of the figure is chance

The model alone shows the spread of the figure that two equally valid runs
give. The model at the design coefficients (tests/cases/model_params_example.txt)
ran 100 times on the -3 dBFS sine at fs/256, each with the sine's phase moved by
a random fraction of a sample (uniform in +-0.5 of a cycle), noise off, and the
peak of |y1| over cycles 32-287 taken as peak.py takes it. The peaks had a mean
of 0.268 V and a spread (one sigma) of 5.3 %, between 0.235 and 0.295 V; they
fall into a few clusters, as whole patterns of decisions change. Of all pairs of
these runs, 20.5 % differ by more than 10 % and 53 % by more than 5 %. A 1.5 kHz
sine with its crest in the middle of the window gave a spread of 4.0 % with
7.6 % of pairs more than 10 % apart, and a DC input at -3 dBFS 4.8 % with 14 %,
so no input in the band takes the spread away. The transistor record is one such run, so even a model that predicts the
mean peak exactly fails the 10 % limit on some records, and the 5 % goal on
about half of them.

On the extracted assembly (run G) model_agree read 4.01 % at tt, 4.44 % at
ss_cold, 0.23 % at ss_hot, 2.66 % at ff_cold and 1.18 % at ff_hot, and so met
model_agree_goal at every corner. That is one draw. The row is kept as the
specification writes it; comparing the transistor peak with the spread of the
model's peaks, or taking both over longer records, would be a change of the
row for its owner to decide.
