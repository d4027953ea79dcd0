# Crossed corners

The five locked corners pair slow transistors with low supply and fast
transistors with high supply, and they move the passives with the transistors.
Each block's shortest bench was run once more at the crossings that the
specification's ranges allow. These runs are outside CI, and none of them
failed.

| corner | process | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| ss_cold_hv | ss | 1.98 V | -40 C | high |
| ff_hot_lv | ff | 1.62 V | 85 C | low |
| ff_cold_lv | ff | 1.62 V | -40 C | low |
| ss_rc_low | ss | 1.62 V | 85 C | low |
| ff_rc_high | ff | 1.98 V | -40 C | high |

The corners are defined in `signoff/outside/outside.toml`, and `make crossed`
repeats the runs. Every figure below comes from the schematic (`--schematic
--samples 0`), with ota1 at its resized noise sizes. The runs were
`signoff sim signoff/outside/outside.toml bias_dc startup ota2_ac dac_levels
cmp_res clkgen_phase` and `... ota1_ac ota1_noise ota1_dc int1_step --schematic`,
at the five corners above, on 2026-12-20.

| figure, bench | ss_cold_hv | ff_hot_lv | ff_cold_lv | ss_rc_low | ff_rc_high | limit or budget |
|---|---|---|---|---|---|---|
| IB1 (uA), bias_dc | 7.39 | 13.35 | 9.82 | 13.47 | 7.39 | 0.6x to 1.6x of 10 |
| start (us), startup | 0.52 | 0.71 | 0.75 | 0.77 | 0.50 | 10 |
| OTA1 gain (dB), ota1_dc | 76.6 | 65.7 | 76.6 | 65.7 | 81.8 | 60 |
| OTA1 PM (deg), ota1_ac | 74.5 | 74.1 | 74.0 | 75.0 | 74.7 | 45 |
| OTA1 CM PM (deg), ota1_ac | 92.3 | 94.4 | 93.9 | 93.8 | 91.8 | 45 |
| OTA1 thermal (uV), ota1_noise | 6.39 | 7.99 | 6.09 | 7.38 | 6.50 | 9 |
| OTA1 1/f (uV), ota1_noise | 5.15 | 4.69 | 4.46 | 4.60 | 5.20 | 9 |
| int1 settling (ns), int1_step | 76.7 | 54.8 | 48.6 | 48.9 | 75.4 | 150 |
| OTA2 PM (deg), ota2_ac | 77.7 | 74.9 | 74.3 | 69.1 | 76.1 | 45 |
| OTA2 CM PM (deg), ota2_ac | 70.6 | 73.3 | 72.5 | 72.7 | 72.4 | 45 |
| Cs1 plate settling (ns), dac_levels | 9.6 | 8.0 | 7.0 | 11.0 | 4.7 | 40 |
| Cd2 plate settling (ns), dac_levels | 103.3 | 74.8 | 57.5 | 60.5 | 78.8 | 195 (one phase) |
| resolve 1 mV (ns), cmp_res | 1.43 | 1.09 | 1.28 | 1.55 | 0.89 | 20 |
| non-overlap (ns), clkgen_phase | 2.17 | 2.61 | 2.55 | 3.53 | 1.67 | 1 to 10 |
| early lead (ns), clkgen_phase | 1.10 | 1.52 | 1.59 | 1.93 | 0.77 | 0.5 |
| wake cycles, clkgen_phase | 32 | 32 | 32 | 32 | 32 | 32 |
| clkgen power-down (uA), clkgen_phase | 0.058 | 0.055 | 0.048 | 0.050 | 0.060 | - |

Note that OTA1's gain is lowest where fast or slow transistors meet low
resistors at 85 C (65.7 dB at ff_hot_lv and ss_rc_low). The low resistors raise
the bias current, and the heat lowers the output resistance. It is lower than at
any locked corner (70.0 dB at ss_hot) but keeps 5.7 dB above the 60 dB limit.
No block needed a change, so no crossed corner became a row.

## Clock generator and wake, extracted (2026-12-21)

After the wake logic left the clock generator, clkgen_phase and clkgen_por ran
again at the five crossed corners with both cells extracted by
layout/extract.tcl (the benches hold no other cell). The runs
were `signoff sim signoff/outside/outside.toml clkgen_phase clkgen_por
--corner ss_cold_hv,ff_hot_lv,ff_cold_lv,ss_rc_low,ff_rc_high` into
build/signoff/h1.crossed, and clkgen_por again into build/signoff/h1.crossed.por
after the fix below.

| figure, bench | ss_cold_hv | ff_hot_lv | ff_cold_lv | ss_rc_low | ff_rc_high | limit |
|---|---|---|---|---|---|---|
| wake cycles (three releases), clkgen_phase | 32, 32, 32 | 32, 32, 32 | 32, 32, 32 | 32, 32, 32 | 32, 32, 32 | 32 |
| non-overlap (ns), clkgen_phase | 2.993 | 3.707 | 3.419 | 5.001 | 2.279 | 1 to 10 |
| early lead (ns), clkgen_phase | 2.202 | 3.316 | 3.554 | 4.116 | 1.795 | 0.5 |
| supply while running (uA), clkgen_phase | 15.94 | 13.16 | 12.96 | 13.08 | 15.95 | - |
| power-down (uA), clkgen_phase | 0.426 | 0.352 | 0.345 | 0.349 | 0.428 | - |
| end of power-on reset (us), clkgen_por | 16.88 | 18.63 | 20.21 | 21.97 | 15.15 | - |
| RUN early, clkgen_por | 0 | 0 | 0 | 0 | 0 | 0 |
| cycles from reset to RUN, clkgen_por | 32 | 32 | 32 | 32 | 32 | - |

Every row held. The first clkgen_por run at ff_cold_lv read the end of the
reset at 5.08 us (VDD 0.82 V) and 64 cycles to RUN. This was a fault of the
bench, not of the cell: POR, following VDD through the measuring level during
the ramp, dipped back across it. The bench now takes POR's last fall
(doc/notes/clkgen-por-ramp-dip.md), and the table holds the second run. The
figures of ff_rc_high equal those of the locked corner ff_cold in the phase
bench, because the extracted wiring capacitance does not move with the
corner's cap setting and clkgen has no resistor.

## Comparator drawn, bias with its string switch (2026-12-21)

After the comparator was drawn and the bias cell got the switch that opens
its VCM/VOCM string in power-down, cmp_res, startup and bias_dc ran again at
the five crossed corners with both cells extracted by layout/extract.tcl (the
benches hold no other drawn cell). The runs were `signoff sim
signoff/outside/outside.toml cmp_res startup bias_dc --corner
ss_cold_hv,ff_hot_lv,ff_cold_lv,ss_rc_low,ff_rc_high` into
build/signoff/g.crossed.

| figure, bench | ss_cold_hv | ff_hot_lv | ff_cold_lv | ss_rc_low | ff_rc_high | limit |
|---|---|---|---|---|---|---|
| resolve 1 mV (ns), cmp_res | 2.84 | 1.97 | 2.50 | 2.86 | 1.73 | 20 |
| start (us), startup | 0.66 | 0.88 | 0.97 | 0.98 | 0.62 | 10 |
| IB1 (uA), bias_dc | 7.39 | 13.35 | 9.82 | 13.48 | 7.39 | 0.6x to 1.6x of 10 |
| VCM / VOCM (V), bias_dc | 0.900 / 0.800 | 0.900 / 0.800 | 0.900 / 0.800 | 0.900 / 0.801 | 0.900 / 0.800 | 0.9 / 0.8 |
| reference current in power-down (pA), bias_dc | 9.5 | 27.1 | 9.5 | 27.5 | 9.5 | - |
| supply current in power-down (nA), bias_dc | 0.05 | 33.3 | 0.06 | 1.11 | 0.11 | - |

Every row held. The drawn comparator resolves 1.2 to 1.9 times slower than
its schematic did at these corners (the wiring on its inner nodes), still
within a tenth of the limit. The string switch takes the current from the
references in power-down from 9-11 uA to tens of pA.

The wake bench ran at the five crossed corners on the whole extracted dsm
(the assembly dsm_core and wake), with OTA1's tail replica at 3.9/1
(doc/notes/ota1-cm-assembly.md): `signoff sim signoff/outside/outside.toml wake
--corner ss_cold_hv,ff_hot_lv,ff_cold_lv,ss_rc_low,ff_rc_high` on a copy of the
project with the cells and decks of commit 9ed2495, 2026-12-21.

| figure, wake bench | ss_cold_hv | ff_hot_lv | ff_cold_lv | ss_rc_low | ff_rc_high | limit |
|---|---|---|---|---|---|---|
| CMs settled after RUN (cycles), cm_at_run | 4.45 | 3.45 | 3.45 | 3.44 | 3.46 | 32 |
| OTA1 / OTA2 steady CM error (mV) | 4.45 / 3.70 | 4.33 / 2.98 | 5.26 / 3.90 | 2.69 / 3.86 | 3.22 / 2.37 | 10 (the bench's band) |
| levels ready before RUN (cycles after PD falls) | 5.43 | 6.43 | 6.43 | 7.43 | 4.43 | - |
| VOCM above its design value before RUN (mV) | 32.7 | 22.6 | 28.3 | 27.7 | 28.2 | - |

Every row held.
