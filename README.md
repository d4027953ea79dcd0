# docsdm

docsdm is a second-order switched-capacitor delta-sigma modulator (Boser-Wooley,
1-bit) with a sinc3 decimator by 128, for the digital diagnostics monitor of an
optical transceiver on SKY130. It digitizes laser bias, received optical power and
supply over a 10 kHz band (fs = 2.56 MHz, OSR = 128, words at 20 kS/s), from a
1.62-1.98 V supply at -40 to 85 C, with a full scale of +-0.5 V differential set
by the references VREFP and VREFN. The specification asks for at least 74 dB SNDR
at the slow corner down to 1.62 V.

```
 INP,INN ──►┌──────┐ y1 ┌──────┐ y2 ┌─────┐ v  ┌────┐        BS ──► sinc3 ÷128 ──► DOUT[15:0], DVALID
            │ int1 ├───►│ int2 ├───►│ cmp ├─┬─►│ SR ├─► buf ─┘     (not built yet)
 VREFP,N ──►│ a1=b1│    │a2,b2 │    │S-ARM│ │  └────┘
            └──▲───┘    └──▲───┘    └──▲──┘ │
               └──── dac ◄─┴───────────────┘  (1-bit reference DAC on Cs1 and Cd2)
 CLK ──► clkgen: PH1, PH2, early PH1E/PH2E, complements, comparator clock; wake counter → RUN
 PD  ──► bias: IB1, IB2 (constant-gm, start-up), VCM and VOCM from the references
```

The loop has two delaying integrators with 1-bit feedback to both, STF = z^-2 and
NTF = (1 - z^-1)^2 exactly. Its gains come from a low-swing search
(`design/gains.py`): the least first-integrator swing that keeps the second within
0.2-0.4 V, on unit-capacitor ratios. The search picks a1 = b1 = 1/5 (Cs1 = 2,
Ci1 = 10 units of 0.5 pF) and a2 = 5/7, b2 = 2/7 (Cs2 = 5, Cd2 = 2, Ci2 = 7 units of
100 fF), for peak swings of 0.30 V and 0.39 V differential, where the textbook
a = b = 0.5 gives 0.76 V and 0.68 V, beyond the +-0.4 V in which the OTAs are
linear at 1.62 V. `python3 design/gains.py --check` reads the unit counts from
the netlists and fails unless both transfers are exactly the targets.

## Results

From the whole sign-off run that `.ci/run` made on a clean clone of this landing
(`signoff run signoff/docsdm.toml`, 2026-12-20: SIGNOFF OPEN, 30.7 minutes on 8
cores). Every figure comes from the transistor-level schematic (SPICE of
`cells/` with estimated wire loads): nothing is extracted yet and the model is
not built, so no figure comes from either.

| row | figure | limit | corners | worst (where) | from | status |
|---|---|---|---|---|---|---|
| ota1_gain | ota1_dc.gain_min_db | >= 60 dB | all five | 68.21 dB (ss_hot) | schematic (spec: extracted) | met on the schematic; extraction pending |
| ota1_gain_mc | ota1_dc.gain_min_db, 30 seeds | >= 54 dB | ss_cold, ss_hot | 64.94 dB (ss_cold, seed 6) | schematic | met |
| int1_settle | int1_step.settle_ns | <= 150 ns | all five | 87.9 ns (ss_cold; phase 2 87.9, phase 1 30.6) | schematic (spec: extracted) | met on the schematic; extraction pending |
| dc_transfer | mod_dc.err_pctfs, dcin -0.5, 0, 0.5 | <= 2 % FS | all five | 0.048 % FS | schematic | met |
| main_tt | mod_sine.gain_err_pctfs | <= 2 % FS | tt | 0.111 % FS | schematic | met |
| idd | mod_sine.idd_ma | <= 0.6 mA | tt | 0.177 mA | schematic | met |
| ota1_pm, ota1_cm_pm | ota1_ac.pm_deg, cm_pm_deg | >= 45 deg | all five | 82.2 deg, 90.0 deg (ff_cold) | schematic | met |
| ota2_pm, ota2_cm_pm | ota2_ac.pm_deg, cm_pm_deg | >= 45 deg | all five | 64.8 deg (ss_cold), 71.3 deg (tt) | schematic | met |
| bias_start | startup.start_us | <= 10 us | all five | 0.91 us (ss_cold) | schematic | met |
| ipd_stretch (stretch) | pd.ipd_ua at 85 C | <= 1 uA | all five | 0.273 uA (ff), decimator not included | schematic | met, stretch |
| sndr, sndr_stretch | sndr.sndr_db | >= 74 dB (80) | ss_cold, ss_hot | - | model | not built: pending |
| model_agree | model_agree.agree_pct | <= 10 % | all five | - | model | not built: pending |
| sinc3_bench, sinc3_reset, sinc3_route, sinc3_setup, sinc3_hold | sinc3_* | 0 / >= 0 | tt | - | logic | not built: pending |
| coef_exact (project) | coef.coef_err_pct | <= 0.5 % | tt | 0.085 % | schematic | met |
| power_on_reset (project) | clkgen_por.run_early | 0 | all five | 0 | schematic | met |
| wake_cycles (project) | clkgen_phase.run_cycles | 32 | all five | 32 | schematic | met |
| nonoverlap, early_edge (project) | clkgen_phase | 1-10 ns; >= 0.5 ns | all five | 1.67 ns, 0.82 ns (ff_cold) | schematic | met |
| cmp_resolve (project) | cmp_res.t_res_ns | <= 20 ns | all five | 1.93 ns (ss_cold) | schematic | met |
| cm_at_run (project) | wake.cm_cycles | <= 32 cycles | all five | 3.5 cycles (ss_cold), after a 56 mV kick when the reset opens | schematic | met |

The planted fault `cd2_no_phase1_level` (Cd2 without its phase-1 level, review
R3) turns coef_exact from met to failed (66.4 % in a `signoff sim` of the patched
copy at tt): caught in the same run. `make run` remakes `doc/mod_sine_tt.png`
(benches/plot_run.py) from its mod_sine run at tt.

## Set-up

Two commands do all the set-up on a fresh machine with the project's tools:

    make run     # the main job at typical: -3 dBFS sine and three DC inputs, PNG of y1, y2, bits
    make test    # pytest, the gain check, and `signoff run` on each configuration

The project needs `signoff`, the sign-off tool installed on this machine (`signoff
help`), and ngspice with the SKY130 kit under $PDK_ROOT. `make test` ends with
`signoff run signoff/docsdm.toml`; only a last line of SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`
with its reason; CI prints that list. `.ci/run` installs the Python packages and
calls `make test`.

## Layout of the project

- `cells/` one block a file (hand-written SPICE): `bias`, `ota1`, `ota2`, `tg`,
  `int1_sc`, `int2_sc`, `dac`, `cmp`, `clkgen` (leaf cells of the sign-off), and
  the levels above them, `int1`, `int2`, `dsm`, which decks include.
- `benches/` ngspice decks, `interface.sp` (the conditions every modulator deck
  shares) and the measurement scripts (`bitstream.py`, `settle.py`, `coef.py`).
- `design/gains.py` the low-swing gain search and the exact-transfer check.
- `signoff/` the locked limits (a copy), the configuration and the open items.
- `tests/` pytest for the measurement code and the gain check; `tests/faults/`
  planted faults.
- `doc/` the review table (`review.md`), design notes (`notes/`) and plots.
