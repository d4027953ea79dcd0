# Run budget: what a modulator cycle and the whole sign-off cost

**Failure.** The whole `make test` must fit CI's 120 minutes on a 2-core
machine, which a later session may get. The plan asks for at most 0.7 s of CPU a
modulator cycle alone and a clean-clone CI run pinned to two cores within
100 minutes. The first landing spent 200-280 core-minutes, most of it in
mod_dc's 15 runs of about 200 cycles, and it has grown since: the drawn ota1
is simulated from its extracted netlist, where every finger is a device (184
MOSFET instances against 59 lines in the schematic), clkgen_phase counts three
wakes, and the noise, offset and int1 benches are new.

**Cause.** Device evaluation dominates. In a 48-cycle mod_dc at tt with
`rusage all`, 211 of about 250 s went to loading the matrix (61,500 Newton
iterations over 14,070 time points, 22 % of them rejected), and 35 s to
factoring and solving it.

**Attempts.** Each was run at tt with the same netlist twice, one run with the
change and one without, side by side under the same load, so the ratios hold
even where the machine was busy.

| attempt | bench | effect | kept |
|---|---|---|---|
| KLU (`.option klu`) | mod_dc, 60 cycles | 6 min 24 s to 5 min 04 s of CPU, the same bitstream | yes, in interface.sp |
| device bypass (`bypass=1`) with KLU | mod_dc, 45 cycles | matrix load 211 s to 146 s at equal iteration counts; 200-cycle mod_dc gives the same mean (0.50048 FS at dcin 0.5); int1_step settle_ns 66.908 against 66.885 ns | yes, in interface.sp |
| trtol 10 | mod_dc, 45 cycles; int1_step | 13 % fewer time points, but settle_ns moved from 57.37 to 54.46 ns | no |
| KLU and bypass in ota1_dc (reltol 1e-6) | ota1_dc | slower (over 8 min against 4 min 08 s) | no |
| ota1_dc at a 5 ns step cap and trtol 30 | ota1_dc | 52,600 to 30,600 time points, gain_min_db equal to 0.0001 dB (76.3056 dB) | yes |
| clkgen_phase: wake counts at 2 ns steps, phase timing in a short 0.5 ns run | clkgen_phase | 7 min 46 s to 2 min 57 s, figures within 0.03 ns of the single fine run | yes |

**Result.** A 200-cycle mod_dc at tt with nothing else running (`signoff sim
signoff/docsdm.toml mod_dc --corner tt --at dcin=0 -j 1`, extracted ota1 and
int1_sc) took 856 s of CPU, 4.27 s a modulator cycle, six times the plan's
0.7 s. A `.ci/run` on a clean clone, on 8 cores and not pinned, with the
extracted ota1 in every docsdm bench, spent 35 minutes on pytest, the layouts,
ota1_dc's 65 runs and int1_step. The first eight mod_dc runs then ran 25 minutes
each without finishing, and the run was stopped after 62 minutes, since it was on
course for more than CI's 120 minutes, and signoff/docsdm.toml went back to the
schematic (signoff/pending, docsdm-layout-keys). At 4.27 s a cycle, mod_dc's 3,000 cycles alone need about
210 core-minutes, so the run pinned to two cores would take well over CI's
120 minutes, and it was not made. The next levers are the integration rule
(the first cut's 1.26 s a cycle was measured with the trapezoidal rule, before
Gear and the extracted core) and fewer device instances in the drawn input pair.

The target of 0.7 s a cycle is not reached, and the pinned two-core CI run was
not made, so `run-budget` stays in signoff/pending with these figures. Note that
coverage was not cut to save time: every row keeps its corners and samples.
