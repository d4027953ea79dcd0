# bias: the VCM/VOCM string drew 11 uA from the references in power-down

**Failure.** With PD high the IP drew 0.35-0.73 uA from VDD at 85 C, but
8.6-11.3 uA flowed from VREFP into VREFN through the ten-unit string (50 kohm
across 0.5 V), as the datasheet's power section gave it. The system's reference buffers must supply that current, so
the power-down figure that you budget is the sum of the two.

**Cause.** The string was tied to both references with no switch, and was kept
on in power-down so that VCM and VOCM stay at their levels.

**Fix.** An LVT NMOS, XMSW (8 units of 5/0.15 um, gate PDB), now sits between
the string's bottom unit and VREFN. Opened in power-down, it leaves the string
without current, and every tap sits at VREFP (1.15 V) through the units above
it. The taps are held, not floating, so the CMFB and DAC switches that reach
VCM and VOCM see a defined level. The switch is placed at the VREFN end
because an NMOS there has Vgs = VDD - 0.65 V. At the VREFP end an NMOS would
have 0.47 V at 1.62 V, and a PMOS 1.15 V, which is near a pfet_01v8's
threshold at ss_cold. Its on-resistance is about 100 ohm at ss_hot. In a plain
ngspice transient of the extracted bias alone, VCM reads 0.15-0.33 mV and VOCM
0.30-0.53 mV above 0.9 V and 0.8 V at tt, ss_cold, ss_hot and ff_hot.

The layout (layout/bias.tcl) places the eight units at the end of the NMOS
row, one finger an island. `signoff run signoff/int1.toml --only drc,lvs,pex`
passes for bias: no DRC violation, and LVS matches 38 devices and 9 ports.

**Figures.** The pd runs use `signoff sim signoff/docsdm.toml pd --at temp=85`.
They simulate bias, the other drawn blocks and the comparator from their
extracted layouts, and the decimator's gates from the kit's cell SPICE.

| corner, 85 C | iref_pd_ua (row iref_pd, at most 0.1) | ipd_ua (row ipd_stretch) |
|---|---|---|
| tt | 0.0016 | 0.424 |
| ss_hot | 0.00049 | 0.347 |
| ff_hot | 0.0089 | 0.731 |

What is left flows out of VREFP into off devices elsewhere, not through the
string. The extracted bias cell alone, in a plain ngspice transient with PD
high, draws 9-27 pA from VREFP at tt, ss_cold, ss_hot and ff_hot. In the same
run, after PD falls, VCM and VOCM come within 0.1 mV of their final levels in
330-470 ns with 2 pF of extra load on each tap.

The taps now start from 1.15 V when PD falls. In the wake bench (signoff sim,
extracted cells), cm_at_run reads 4.43 cycles at ss_cold and 3.47 at ff_hot.
A clean-clone CI run of the design before the change (2026-12-21, with the
comparator still simulated from its schematic) read 4.43 and 3.47 there too,
and the figures below compare with that run.
ready_cycles, the last check with any bias level more than 1 mV from its level
before RUN, moves from 8.43 to 9.43 at ss_cold. The taps' larger excursion at
cycles 4-5 after the release costs one more cycle to enter the 1 mV band. At
ff_hot it moves from 5.43 to 23.43. That jump is not slower settling: from the
sixth check on, VOCM varies by about 1 mV peak to peak from cycle to cycle in
both runs. In this run the level just before RUN sat at the low end of that
spread, so a later check came out 1.03 mV away. startup (bias_start) reads
1.19 us at ss_cold and 0.66 us at ff_hot.
