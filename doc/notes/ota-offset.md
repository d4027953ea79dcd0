# ota1: input offset above the plan's 5 mV (3 sigma) target

**Failure.** In the fixed-seed mismatch run of ota1_dc (schematic,
30 samples each at ss_cold and ss_hot, `signoff sim ... --corner
ss_cold,ss_hot`), the OTA's differential input at the output levels spreads
with sigma = 3.1 mV (-8.8 to +5.5 mV). In the first integrator the OTA's
offset is the modulator's input offset, so 3 sigma is about 9.4 mV against
the plan's target of 5 mV (3 sigma); no limit of the specification covers it
(offset is reported untrimmed). The gain row holds in every sample
(least 67.3 dB).

**Cause.** Threshold mismatch of the LVT input pair (30/0.5, 15 um2 each)
adds to that of the PMOS sources and NMOS sinks, which are referred to the
input through gm_load/gm_in of about 1 (both near 0.3-0.45 mS at 20-40 uA).

**Fix.** The noise resize (doc/notes/ota1-noise-resize.md) took each
contributor's area up and the loads' gm down: input pair 240/2 (480 um2
each), sinks 8 x 2/6, sources 8 x 6/3. benches/ota1_ofs.sp reads the offset
in a charge amplifier with the CMFB clocked, and the row ota1_offset judges
30 fixed-seed samples at tt. In that bench the first cut reads sigma =
1.98 mV (3 sigma 6.32 mV), and the resized cell reads sigma = 0.485 mV
(3 sigma 1.52 mV, samples from -0.97 to +0.89 mV). Both figures come from
`signoff sim ... ota1_ofs --schematic --corner tt --samples 30` on the
schematic.
