# docsdm datasheet (first cut: schematic figures)

docsdm: second-order switched-capacitor delta-sigma modulator (Boser-Wooley,
1-bit) on SKY130 1.8 V devices, for the digital diagnostics monitor of an optical
transceiver. This first cut covers the modulator on transistors; the sinc3
decimator, the real-number model (and with it every SNDR figure) and the layout
are not built yet (signoff/pending).

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62-1.98 V |
| INP, INN | analog in | differential input, common mode 0.9 V; full scale +-0.5 V differential |
| VREFP, VREFN | analog in | references, 1.15 V and 0.65 V (full scale = VREFP - VREFN); they also feed the VCM/VOCM string (about 10 uA, on in power-down) |
| CLK | digital in | 2.56 MHz, 50 % |
| PD | digital in | high = power-down |
| BS | digital out | 1-bit stream, 1 for v = +1, drives 1 pF |
| RUN | digital out | high = conversion valid: rises 32 clock cycles after PD falls (and after the power-on reset ends) |

## Loop and gains

The loop is y1[n+1] = y1[n] + a1 (x[n] - v[n]), y2[n+1] = y2[n] + a2 y1[n] - b2 v[n],
v[n] = sign(y2[n]), with STF = z^-2 and NTF = (1 - z^-1)^2 exactly.

| coefficient | textbook | docsdm | capacitors (units) |
|---|---|---|---|
| a1 = b1 | 0.5 | 1/5 | Cs1 = 2, Ci1 = 10 units of 0.5 pF |
| a2 | 0.5 | 5/7 | Cs2 = 5, Ci2 = 7 units of 100 fF |
| b2 | 0.5 | 2/7 | Cd2 = 2 units of 100 fF |
| peak y1, y2 (-3 dBFS 1.5 kHz and DC -0.5..+0.5 FS) | 0.76 V, 0.68 V | 0.30 V, 0.39 V | (differential, ideal loop) |

Why they differ from 0.5 and 0.5: at 1.62 V the OTAs are linear only within
+-0.4 V differential, and the textbook gains swing y1 to 0.76 V. The comparator
sees only the sign of y2, so every set with b1 = a1 and b2 = 2 a1 a2 gives the
same bits and the same transfers, and only the swings differ (y1 scales with a1,
y2 with a1 a2). `design/gains.py` takes the least y1 swing on unit-capacitor
ratios that keeps y2 within 0.2-0.4 V (the floor keeps the comparator's input
20 times its offset-plus-noise budget), with Cs1 = 1 pF for kT/C, Cs1 + Ci1 <= 6 pF,
int1's counts even (one centroid) and the fewest int2 units. The smallest a1 the
area bound allows is 1/5; a2 = 5/7 then lifts y2 to 0.39 V, just inside the
range. The coefficients measured on transistors at tt (coef bench, schematic):
a1 = 0.2001, b1 = 0.1999, a2 = 0.7143, b2 = 0.2856 (run of `signoff sim
signoff/docsdm.toml coef --corner tt`).

## Figures

Every figure below is from the first cut's transistor-level schematic (SPICE of
cells/ with estimated wire loads), before ota1 was resized for noise and drawn,
from the first landing's `signoff run signoff/docsdm.toml`. The README's results
table holds the figures of the present cells, with the drawn core extracted.

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | limit |
|---|---|---|---|---|---|---|
| ota1 DC gain over +-0.4 V (dB) | 71.00 | 69.31 | 68.21 | 73.14 | 71.91 | >= 60 |
| ota1 gain, 30 mismatch seeds, least (dB) | - | 64.94 | 66.38 | - | - | >= 54 |
| int1 settling to 0.1 %, later phase (ns) | 61.0 | 87.9 | 71.4 | 53.3 | 46.7 | <= 150 |
| int1 t90 of the phase-2 step (ns) | 36.0 | 57.9 | 41.4 | 28.3 | 23.0 | - |
| DC transfer error, worst of -0.5/0/+0.5 FS (% FS) | 0.048 | 0.048 | 0.048 | 0.048 | 0.048 | <= 2 |
| ota1 / ota2 phase margin (deg) | 87.8 / 75.3 | 87.0 / 64.8 | 102.0 / 73.4 | 82.2 / 71.5 | 82.8 / 71.7 | >= 45 |
| bias start-up (us) | 0.64 | 0.91 | 0.80 | 0.49 | 0.55 | <= 10 |
| power-down current at 85 C (uA, without decimator) | 0.034 | 0.005 | 0.005 | 0.273 | 0.273 | <= 1 (stretch) |

At tt, 1.8 V, 27 C: supply current converting 0.177 mA (limit 0.6), gain error
of a -3 dBFS sine at fs/256 0.111 % FS (limit 2), reference current 10.7 uA
(apart from the supply). The int1 rows come from `signoff sim` of int1_step at
each corner; the others from the whole sign-off run.

The decimator's response (not built yet): the sinc3 output droops -3 dB at
5.25 kHz and -11.8 dB at 10 kHz; SNDR rows are computed on the bitstream over
0-10 kHz.

![y1, y2 and the bitstream at tt](mod_sine_tt.png)
