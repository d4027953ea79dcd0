# ota1: resize for 1/f and sampled thermal noise

**Failure.** The first cut of ota1 read 17.4-19.3 uV of 1/f noise over
10 Hz-10 kHz and 8.3-16.0 uV of sampled thermal noise, input-referred, against
a budget of 9 uV for each at every corner (benches/ota1_noise.sp, schematic,
table below). The 1/f figure was about twice its budget. The thermal figure
missed as well at four of the five corners, worst at ff_hot.

**Cause.** The 1/f noise came mostly from the NMOS sinks (60 % of it at 10 Hz),
then the input pair (25 %) and the PMOS sources (15 %). The sinks and sources ran
at a gm/Id near that of the input pair (gm 0.39 and 0.55 mS against 0.41 mS at
tt), so they added their own noise nearly one for one and, with 32 and 96 um2 a
side, their 1/f density was high.

The sampled thermal noise is the OTA's white density integrated over its closed
loop, referred to its input. That comes to about 2kT*gamma*NF/C, where NF is
(input pair plus loads) over the input pair alone and C = Cs1 + Cp + Cout/beta
(Cp the OTA's input capacitance, Cout its own output load, beta the feedback
factor). It does not depend on the input pair's gm. The first cut had NF = 3.1
and C about 1.4 pF, so the loop (ota1_ac's phase-2 crossover 51 MHz at tt) was much faster
than int1 needed, and noisier.

**Fix.** The loads' gm was lowered and their area raised, and the input pair's
area and gate capacitance were raised. Currents, unit counts and the bias scheme
are unchanged. Each replica of a source or sink unit in the bias branches follows
its unit.

| device | first cut | now |
|---|---|---|
| XM1, XM2 (input pair, LVT) | 30/0.5 | 240/2 |
| XMNSP, XMNSN (sinks), unit | 8 x 4/1 | 8 x 2/6 |
| XMNSR (sink replica) | 4/1 | 2/6 |
| XMPSP, XMPSN (sources), unit | 8 x 12/1 | 8 x 6/3 |
| XMPB1, XMPB3, XMPB4 (source replicas) | 12/1 | 6/3 |
| XRP, XRN (cascode-gate resistors) | l = 52, 47 (0.26, 0.24 V) | l = 80, 80 (0.40 V) |

The resistors give the longer loads the vds that their higher vdsat
(0.23-0.31 V) needs. After the resize, 1/f comes mostly from the loads (sources
42 %, sinks 38 %, input pair 20 % at ff_hot) and NF is about 1.8.

| corner | thermal_uv before | after | flicker_uv before | after | white_nv after | corner_khz after |
|---|---|---|---|---|---|---|
| tt | 12.76 | 7.33 | 18.31 | 4.88 | 13.71 | 28.3 |
| ss_cold | 8.35 | 5.44 | 17.36 | 4.86 | 13.26 | 31.3 |
| ss_hot | 11.93 | 7.41 | 19.05 | 5.13 | 16.54 | 20.3 |
| ff_cold | 12.46 | 6.54 | 17.95 | 4.73 | 10.85 | 46.3 |
| ff_hot | 15.97 | 8.43 | 19.25 | 4.90 | 13.72 | 27.5 |

Both columns come from benches/ota1_noise.sp on the schematic, each at one
corner with `signoff sim`. The "before" column ran on a copy of signoff/docsdm.toml
with the ota1_noise bench added, on the first-cut cell. The "after" column ran on such a copy
with the bench's rows too: `signoff sim COPY ota1_noise --schematic --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2`. The first cut's drawn layout (extracted)
reads 12.54 uV thermal and 18.38 uV 1/f at tt in the same bench.

The 1/f figure now holds with a wide margin at every corner. The sampled thermal
figure holds its 9 uV budget everywhere but stays above the 7.5 uV design aim at
ff_hot (8.43 uV), where kT is highest and the capacitors are low.

**Attempts at ff_hot** (thermal / 1/f in uV, int1's settle_ns at ss_cold):

| attempt | change from the first cut | ff_hot thermal | ff_hot 1/f | settle_ns ss_cold |
|---|---|---|---|---|
| 1 | input 60/1; sinks 8 x 2/4, sources 8 x 6/2, 70 kohm | 12.75 | 8.42 | not run |
| 2 | input 120/1; sinks 8 x 2/6, sources 8 x 6/3, 80 kohm | 10.83 | 5.44 | not run |
| 3 | as 2 with input 240/1 and Cc = Cr = 400 fF | 8.78 | 4.81 | 113.8 (phase 1) |
| 4 (kept) | as 2 with input 240/2 | 8.43 | 4.90 | 97.2 |
| 5 | as 2 with input 240/2.5 | 7.99 | 4.98 | 108.3 |
| 6 | as 2 with input 240/3 | 7.61 | 5.08 | not run (loop crossover 11.6 MHz at ss_cold) |

Each step that lowers the thermal figure slows int1. The loop's crossover goes
as gm/C, so a larger C costs settling time at ss_cold, where gm is lowest.
Attempt 3's phase-1 tail is doc/notes/ota1-cmfb-caps-phase1.md. Longer loads
cannot lower their gm further, because of headroom: their vdsat already takes
0.23-0.31 V of the 0.40 V they are given. Attempt 4 was kept because it leaves
23 ns of int1's 120 ns design settling before layout parasitics, which slow the
settling and lower the noise.

Note that the kit's res_high_po resistors give no noise generators in .noise.
ota1's two resistors only set cascode gates (common mode), so the figures
above do not depend on them.

## OTA1's other figures after the resize

Every figure below comes from the schematic, with `signoff sim` and
`--schematic` on a copy of signoff/docsdm.toml that holds the new benches.
In the last column, the gain, margins and settling are the first cut's worst
corner in the README's table. Its offset and mod_dc figures come from the same
benches, run here on the first-cut cell.

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | first cut |
|---|---|---|---|---|---|---|
| ota1_dc gain_min_db | 76.3 | 73.9 | 70.0 | 80.8 | 70.3 | 68.2 (ss_hot) |
| ota1_ac pm_deg | 74.2 | 78.0 | 76.7 | 73.4 | 73.6 | 82.2 (ff_cold) |
| ota1_ac cm_pm_deg | 93.3 | 90.5 | 93.3 | 93.2 | 94.2 | 90.0 (ff_cold) |
| ota1_ac gbw1_mhz / gbw2_mhz | 31.8 / 35.7 | 25.9 / 27.8 | 26.6 / 29.5 | 39.4 / 44.5 | 41.7 / 47.1 | |
| int1_step settle_ns (phase 2 / phase 1) | 57.4 / 27.3 | 97.2 / 51.4 | 73.2 / 35.3 | not run | not run | 87.9 (ss_cold) |
| ota1_ofs ofs_mv, 3 sigma of 30 samples | 1.52 | | | | | 6.32 (tt) |
| mod_dc err_pctfs at dcin = 0.5 | 0.144 | | | | | 0.048 (tt, same point) |

The settling and phase margins are slower and lower than the first cut's, and
stay inside their design values (120 ns and 60 deg). GBW at ss_cold is just
above its 25 MHz design value. mod_dc's error at tt and dcin = 0.5 rose from
0.048 to 0.144 % FS (limit 2 % FS), with the first cut run on the schematic
in the same way. Its cause was not analysed, and the other 14 points of the
row were not run. In the mismatch runs of ota1_dc (30 fixed seeds each) the
least gain was 66.9 dB at ss_hot (sample 7) and 68.7 dB at ss_cold. The ss_cold
run used a scratch copy of the cell with the same device lines.
