# OTA1: how it works

OTA1 is the fully differential folded-cascode OTA of the first integrator, with
switched-capacitor common-mode feedback. `cells/ota1.spice` opens with its title
only; this note holds the explanations that stood at its head, brought up to the
sizes of the noise resize (doc/notes/ota1-noise-resize.md).

| port | function |
|---|---|
| INP, INN | inputs; OUTP rises with INP |
| OUTP, OUTN | outputs; the integrator puts Ci between INN and OUTP and between INP and OUTN |
| VOCM | output common-mode level (0.8 V) |
| IB | bias current from the bias cell, into a diode-connected NMOS |
| PH1, PH1B, PH2, PH2B | clock phases of the CMFB switches |
| RUN | high while converting; low for reset and power-down |
| VDD, VSS | supply |

## Bias

The bias cell sources 10 uA into IB at tt (about 0.7x at ss_cold to 1.4x at
ff_hot). Every current is a ratio of it, drawn in units of the same size so that
the ratios hold at every corner:

| branch | current at tt | units |
|---|---|---|
| tail | 40 uA | 16 NMOS units of 4/1 |
| each NMOS sink | 20 uA | 8 units of 2/6 |
| each PMOS source | 40 uA | 8 units of 6/3 |
| four bias branches | 5 uA each | one PMOS source unit each |

With IB at 0 the OTA draws nothing (power-down).

## Headroom

The cascode gates are a cascode replica's gate-source voltage plus 5 uA through
an 80 kohm high-resistance poly resistor, so each current source keeps about
0.40 V across it (PMOS sources and NMOS sinks alike). The sources' and sinks'
vdsat is 0.23-0.31 V over the corners, so 0.40 V leaves them in saturation with
the outputs at 0.8 +- 0.2 V per side at 1.62 V. With the constant-gm bias, I*R
tracks the devices' vdsat.

## Common-mode feedback

The feedback is of Castello's type. Sense capacitors Cc run from each output to
cms. Refresh capacitors Cr sit between VOCM and vbcm in phase 2 and across Cc
(output to cms) in phase 1. vbcm is a replica of the balanced sink gate: a PMOS
source unit (5 uA) less a tail unit (2.5 uA) into a sink unit diode-connected
through an NMOS cascode unit, so the output common mode settles at VOCM within
the replica's match. Cc = Cr = 98 fF per side, so the common-mode error falls by
half each cycle.

| plate | phase 1 | phase 2 |
|---|---|---|
| Cc | output / cms | output / cms |
| Cr | output / cms | VOCM / vbcm |

Keep Cc and Cr small. With 400 fF each, int1's phase-1 settling grew a slow tail
(doc/notes/ota1-cmfb-caps-phase1.md).

## RUN low

While RUN is low (reset and power-down), the sink gates (cmc) are switched from
cms to vbcm, cms is held at vbcm, and both outputs are held at VOCM. Cc then
holds the balanced charge (VOCM - vbcm) and the sinks sit at their nominal bias,
so the loop starts from the balanced state when RUN rises. The switch from cms to
cmc is closed while RUN is high.

## Switches

The CMFB switches are LVT transmission gates of minimum size (N 0.42/0.15,
P 0.84/0.35). They carry charge on 98 fF and settle in a few ns. The output reset
gates are twice as wide, because they carry the core's common-mode imbalance
(a few uA) while RUN is low.
