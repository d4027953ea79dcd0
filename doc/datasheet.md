# docsdm datasheet

docsdm converts a differential voltage to 16-bit words at 20 kS/s over a 10 kHz
band. It is a second-order switched-capacitor delta-sigma modulator (Boser-Wooley,
1-bit) followed by a sinc3 decimator by 128, on SKY130 1.8 V devices, for the
digital diagnostics monitor of an optical transceiver: laser bias, received
optical power and supply. You give it a 2.56 MHz clock and two references; it
gives you the 1-bit stream and the decimated words.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62-1.98 V |
| INP, INN | analog in | differential input x = INP - INN, common mode 0.9 V; full scale (FS) +-0.5 V = +-(VREFP - VREFN) |
| VREFP, VREFN | analog in | references, 1.15 V and 0.65 V; they also feed the VCM/VOCM string (about 11 uA while converting, open in power-down) |
| CLK | digital in | 2.56 MHz, 50 % |
| PD | digital in | high: power-down; the bias string opens and the decimator's supply is cut |
| RUN | digital out | high: conversion valid; rises on the 32nd CLK rising edge after PD falls, before CLK falls again, so read it on the next CLK rising edge, as the decimator does. With PD low at power-up, RUN can rise while VDD is still below 1.62 V unless VDD ramps up in 10 us or less; on a slower supply hold PD high until VDD is within 1.62-1.98 V (step 1) |
| BS | digital out | the 1-bit stream, 1 for v = +1; drives 1 pF |
| DOUT[15:0] | digital out | decimated word, two's complement, held for 128 clock cycles; driven low while RUN is low |
| DVALID | digital out | high for one clock cycle when a new valid word is on DOUT; driven low while RUN is low |

## Macro

The drawn macro is `dsm_core`: the modulator with its bias, clock phases, RUN's
drivers and the BS buffer. The wake cell (`wake`, drawn apart) and the
decimator (routed by the stock OpenROAD flow) are placed beside it. `make
abstract` writes its LEF (build/lef/dsm_core.lef) from the drawn GDS: the
macro's size, each pin on its metal, and the rest of every layer as an
obstruction. The macro measures 673.75 x 230.53 um. Positions are the centres
of the pins' rectangles, with the macro's lower-left corner at 0, 0. VDD and VSS
are the top sides of the supply rings (VDD inside VSS), and the signal pins are
0.4 um metal3 stubs at the lower and upper edges.

| pin | layer | x (um) | y (um) | direction | function |
|---|---|---|---|---|---|
| VDD | met4 | 336.88 | 226.53 | inout | supply |
| VSS | met4 | 336.88 | 229.53 | inout | ground |
| INP | met3 | 244.67 | 3.42 | input | analog input, positive side |
| INN | met3 | 304.67 | 3.42 | input | analog input, negative side |
| VREFP | met3 | 380.22 | 4.42 | input | positive reference (bias string and DAC) |
| VREFN | met3 | 385.22 | 3.92 | input | negative reference |
| CLK | met3 | 15.10 | 225.35 | input | 2.56 MHz clock to the phase generators |
| PD | met3 | 8.20 | 225.75 | input | power-down, to the bias and the clock gate |
| RQ | met3 | 395.48 | 226.15 | input | run request from the wake cell |
| BS | met3 | 401.08 | 226.55 | output | bitstream, buffered for 1 pF |
| RUN | met3 | 450.29 | 223.35 | output | conversion valid, to the decimator and its isolation gates |

## Operating conditions

| condition | range |
|---|---|
| supply VDD | 1.62-1.98 V |
| temperature | -40 to 85 C |
| clock | 2.56 MHz (fs), 50 % duty; OSR 128, band 0-10 kHz |
| references | VREFP 1.15 V, VREFN 0.65 V, from a low-impedance source (the benches use 20 ohm) |
| input | common mode 0.9 V; each side through up to 1 kohm; differential within +-0.5 V (FS) |
| BS load | up to 1 pF |
| supply ramp at power-up | with PD low, 0 V to VDD in 10 us or less (row power_on_reset); on a slower supply (a 1 ms ramp, for example) hold PD high until VDD is within 1.62-1.98 V |

## How to drive it and read it

1. Hold PD high while VDD rises, and release it once VDD is within
   1.62-1.98 V. PD may be low at power-up only if VDD ramps up from 0 V in
   10 us or less, the ramp that row power_on_reset runs. The power-on reset is
   an RC delay that follows the supply, so on a slower supply it can end
   before VDD is within its range. With PD low and a 1 ms ramp, RUN rises
   while VDD is still below 1.62 V, where the modulator is not specified, and
   the words that the decimator then flags as valid can be wrong.
2. Release PD (low) with CLK running. The bias starts (at most 1.2 us), the
   integrators are held in reset, and RUN rises on the 32nd rising edge of CLK
   after PD's release is synchronised to CLK. Both OTAs' output common modes
   have settled by then (row cm_at_run).
3. From RUN, BS carries one decision a clock cycle; its mean over many cycles is
   x / FS (-1 to +1). The stream's signal transfer is z^-2: the input sampled in
   cycle n reaches BS two cycles later.
4. The decimator starts with RUN. It writes a word every 128 cycles (20 kS/s) on
   the CLK rising edge after its last bit, and holds it until the next; DVALID
   is high for that one cycle. The first three words after RUN are fill (the
   filter's 382-bit span is not yet full) and come with DVALID low; the first
   valid word comes 512 cycles (200 us) after RUN. Read DOUT on the CLK rising
   edge after DVALID rises, or any time within the next 127 cycles.
5. Code = 32768 x (x / FS), saturated at +32767 and -32768, rounded down (a mean
   bias of -0.5 LSB). The word's group delay is 3 x 127 / 2 = 190.5 cycles
   (74 us).
6. Raise PD to stop. RUN falls, the decimator is reset and its supply is cut by a
   header. Isolation gates on the always-on supply hold DOUT and DVALID low
   whenever RUN is low: in power-down, and after a wake until RUN rises, while
   the decimator's flip-flops still hold their power-up state. BS is not
   defined in power-down. A PD pulse mid-stream restarts the sequence from
   step 2: again three fill words before DVALID.

## The decimator's response

sinc3 by 128: H(f) = [sin(pi f 128 / fs) / (128 sin(pi f / fs))]^3. Its passband
droops by -3 dB at 5.25 kHz and by -11.8 dB at 10 kHz; if you need a flat band,
follow it with a compensation filter at 20 kS/s. The SNDR figures below are
computed on the bitstream over 0-10 kHz, before the decimator. Alternating bits
give exactly 0, and the words of a full-scale stream are +32767 and -32768 (the
integrators count the bit as 0/1 and wrap; the mid-scale 2^20 is taken off
before the shift, so full scale does not wrap).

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
range. The model takes the coefficients that its bench measures on transistors
at each corner; at ss_cold they read a1 = 0.19965, b1 = 0.19974, a2 = 0.71160,
b2 = 0.28443 (run E, sndr bench).


## Figures

Every figure names its source: **model** (the real-number model
`model/dsm_model.sv`, with parameters that the same bench measured on
transistors at that corner, noise as an estimate from .noise and kT/C),
**extracted** (every block from its layout: a bench that holds the modulator
simulates the whole extracted assembly dsm_core, and a bench that holds one
block that block's extraction), or **RTL** / **routed** for the decimator.
Unless a row names another, the run is run H: `.ci/run` on a clean clone of
commit 9ed2495 on 2026-12-21 (`make test`: `signoff run` of both
configurations).

| figure (row) | tt | ss_cold | ss_hot | ff_cold | ff_hot | limit | source |
|---|---|---|---|---|---|---|---|
| SNDR at -3 dBFS, 1.5 kHz, 0-10 kHz (sndr) | - | 82.31 dB | 81.98 dB | - | - | >= 74 dB (stretch 80) | model |
| model against transistors, int1's peak (model_agree) | 2.35 % | 6.69 % | 2.31 % | 4.73 % | 10.67 % (missed) | <= 10 % | model and extracted |
| DC transfer error, worst of -0.5/0/+0.5 FS (dc_transfer) | 0.385 % FS | 0.144 % FS | 0.144 % FS | 0.096 % FS | 0.289 % FS | <= 2 % FS | extracted |
| gain error of a -3 dBFS sine at fs/256 (main_tt) | 0.213 % FS | - | - | - | - | <= 2 % FS | extracted |
| supply current converting (idd) | 0.187 mA | - | - | - | - | <= 0.6 mA | extracted |
| power-down current from VDD at 85 C, decimator and isolation included (ipd_stretch) | 0.424 uA | - | 0.347 uA | - | 0.731 uA | <= 1 uA (stretch) | extracted, decimator gates on the kit's cell SPICE |
| power-down current from the references at 85 C (iref_pd) | 0.0018 uA | - | 0.0005 uA | - | 0.0085 uA | <= 0.1 uA (project) | extracted |
| outputs in power-down / from PD's release to RUN (dout_pd, dout_wake) | 0.48 / 0.92 mV | - | 0.60 / 1.61 mV | - | 0.42 / 0.91 mV | <= 100 mV (project) | extracted, decimator gates on the kit's cell SPICE |
| OTA1 DC gain, least over +-0.4 V (ota1_gain) | 76.79 dB | 74.90 dB | 68.81 dB | 81.79 dB | 65.66 dB | >= 60 dB | extracted |
| OTA1 gain, 30 mismatch samples, least (ota1_gain_mc) | - | 65.61 dB over both corners | | - | - | >= 54 dB | extracted |
| int1 settling to 0.1 %, later phase (int1_settle) | 70.9 ns | 118.9 ns | 94.8 ns | 53.9 ns | 57.2 ns | <= 150 ns | extracted |
| comparator resolves 1 mV (cmp_resolve) | 2.15 ns | 4.03 ns | 2.86 ns | 1.73 ns | 1.49 ns | <= 20 ns | extracted |
| bias start-up (bias_start) | 0.79 us | 1.19 us | 1.01 us | 0.60 us | 0.66 us | <= 10 us | extracted |
| output CMs settled after RUN (cm_at_run) | 3.5 cycles | 4.4 cycles | 3.4 cycles | 3.5 cycles | 5.5 cycles | <= 32 cycles | extracted |
| OTA1 steady output CM error after RUN (wake bench) | 2.6 mV | 5.2 mV | 3.3 mV | 4.3 mV | 4.9 mV | - | extracted |
| non-overlap / early edge (nonoverlap, early_edge) | 3.40 / 2.74 ns | 4.83 / 4.62 ns | 5.00 / 4.12 ns | 2.28 / 1.80 ns | 2.68 / 2.03 ns | 1-10 ns / >= 0.5 ns | extracted |
| wake cycles (wake_cycles) | 32 | 32 | 32 | 32 | 32 | 32 | extracted |
| loop coefficients' exactness (coef_exact) | 0.090 % | - | - | - | - | <= 0.5 % | extracted |
| decimator self-checking bench / reset test / start from X (sinc3_bench, sinc3_reset, sinc3_start) | 0 failures / 0 unknown outputs / 0 failures | | | | | 0 | RTL |
| decimator flow: violations, setup and hold slack (sinc3_route, _setup, _hold) | 0; 299.35 ns; 0.092 ns, worst of the slow and fast Liberty with 5 % derates | | | | | 0; >= 0 ns | routed |

The noise rows are the design's own budget (ota1_thermal_noise,
ota1_flicker_noise: at most 8.19 uV thermal at ff_hot and 5.20 uV 1/f at
ss_hot, extracted), not the specification's. model_agree compares one peak of
each loop over 256 cycles and turns on single decisions; its miss at ff_hot is
listed in signoff/pending (doc/notes/model-agree-margin.md). The coefficients
measured at tt by the coef bench in run H: a1 = 0.20007, b1 = 0.19991, a2 = 0.71153, b2 = 0.28445.

## Offset, untrimmed

The converter's offset is mostly OTA1's input offset: the comparator's offset
is suppressed by the two integrators ahead of it. OTA1's offset is at most
2.10 mV (row ota1_offset: 3 sigma about the mean of 30 mismatch samples at tt,
extracted).
The comparator's own offset has a sigma of 3.69 mV over 30 samples at tt
(`make cmp-offset` on the drawn comparator, extracted, 2026-12-21; its
schematic read 2.33 mV). No trim is provided; calibrate the offset out
in your firmware if you need it below these figures.

## Power

At tt, 1.8 V, 27 C, the IP draws 0.187 mA from VDD while converting (row idd,
limit 0.6 mA), and 10.7 uA flows from VREFP into the VCM/VOCM string and the
DAC (run H, mod_sine).

In power-down (PD high, CLK running) at 85 C:

| current | tt | ss_hot | ff_hot | row |
|---|---|---|---|---|
| from VDD, the decimator's gates and its isolation included | 0.424 uA | 0.347 uA | 0.731 uA | ipd_stretch, at most 1 uA (stretch) |
| from VREFP (into VREFN: under 0.03 nA) | 0.0018 uA | 0.0005 uA | 0.0085 uA | iref_pd, at most 0.1 uA (project) |
| sum, the figure that your supplies see | 0.426 uA | 0.347 uA | 0.740 uA | - |

The figures are from run H's pd bench (extracted, the decimator's gates on the
kit's cell SPICE). The bias string is opened by a switch at its VREFN end, so
its taps rise to VREFP in power-down and settle back within about 0.5 us after
PD falls, well before RUN. Most of the supply current in power-down is the
clock: with CLK running, the wake cell's synchroniser keeps toggling its clock
inverters and their drawn wiring (doc/notes/pd-clock-in-wake.md). Stopping CLK
in power-down removes that share (no bench runs the IP with CLK stopped).

The decimator's header holds its switched supply at 31-38 mV in power-down.
DOUT and DVALID are driven low by the isolation gates on VDD: at most 0.60 mV
in power-down and 1.61 mV from PD's release to RUN, each output loaded by 10
Mohm to a supply and a receiving inverter whose current stays at or below 0.023 nA
(rows dout_pd and dout_wake, run H). Converting, the decimator draws 3.4 uA on
average at ss_cold, and its switched supply dips 95 mV at the clock edges
(`make dec-supply`, its gate netlist on the kit's cell SPICE, an earlier run
on the same gates, before the isolation gates).

## Curves

- The model's spectrum at ss_cold, -3 dBFS near 1.5 kHz, noise on: `model_spectrum.png`.
- SNDR against input level from the model at ss_cold: `model_sndr_level.png`.
  Both use the parameters that run E's sndr bench measured at ss_cold (`make
  datasheet-plots`).
- OTA1's DC gain against its differential output at the five corners, from run
  E's ota1_dc (extracted): `ota1_gain_swing.png`.
- int1's settling in both phases at tt, from run E's int1_step in
  signoff/int1.toml (every block extracted): `int1_settle.png`.
- The drawn macro dsm_core, every leaf placed and wired: `dsm_core_layout.png`;
  the leaves: `ota1_layout.png`, `int1_sc_layout.png`, `cmp_layout.png` and the
  other drawn blocks' `*_layout.png`; the routed decimator: `sinc3_routed.png`.
  The model's curves, OTA1's gain and int1's settling were not remade after
  run E.

![model spectrum at ss_cold](model_spectrum.png)

![SNDR against level](model_sndr_level.png)

![OTA1 gain against swing](ota1_gain_swing.png)

![int1 settling](int1_settle.png)

![ota1 layout](ota1_layout.png) ![int1_sc layout](int1_sc_layout.png)

![dsm_core layout](dsm_core_layout.png)
