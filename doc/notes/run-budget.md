# Run budget (R10): what a modulator cycle and the whole sign-off cost

Measured on this machine (8 cores), schematic netlists, 2026-12-20.

| run | what | wall time | cost a modulator cycle |
|---|---|---|---|
| `signoff sim ... mod_sine --corner tt`, alone, trapezoidal rule | about 330 cycles | 410 s | 1.26 s a cycle on one core |
| whole `signoff run`, Gear rule, 8 runs side by side | mod_dc, 15 runs of about 200 cycles | 553 s a run on average (673 s worst) | 2.7 s a cycle under full load |
| same run | mod_sine, about 330 cycles | 662 s | 2.0 s a cycle under full load |
| first whole `signoff run` (trapezoidal, before the coef and wake rows) | everything | 20.5 min wall, 124.5 core-minutes | - |
| second whole `signoff run` (Gear, faults included) | everything | 30.5 min wall, 203.7 core-minutes | - |
| `.ci/run` on a clean clone, first | pytest, gains, the whole `signoff run` | 30.7 min wall, 200 core-minutes | - |
| `.ci/run` on a clean clone, second (same circuits and rows; only the tests' ngspice runner changed) | the same | 42.5 min wall, 280 core-minutes | - |

Per bench in the second whole run (wall seconds summed over its runs, each on one
core with seven others busy): mod_dc 8288 (15 runs), ota1_dc 2245 (65 runs with the
60 mismatch samples), mod_sine 662, int1_step 549, clkgen_por 528, clkgen_phase
284, coef 153 (and once more for the fault), cmp_res 93, pd 86, ota1_ac 9,
ota2_ac 10, startup 5.

The plan's 1.5 s a cycle holds for one run alone (1.26 s); eight at once slow each
other to 2-2.7 s a cycle. The whole run took 200-204 core-minutes in three runs
and 280 in a fourth with the same content, so it does not reliably stay inside
the plan's 240 core-minutes, nor inside CI's aim of 30 minutes (30.5-42.5 min on
8 cores; CI's hard limit is 120). mod_dc is most of it (15 runs of about 200
cycles). The Gear rule's cost alone was not measured apart from the load. This
stands in signoff/pending (run-budget).
