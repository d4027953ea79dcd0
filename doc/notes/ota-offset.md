# ota1: input offset above the plan's 5 mV (3 sigma) target

**Failure (open).** In the fixed-seed mismatch run of ota1_dc (schematic,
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

**Fix (not done yet).** Quarter each contributor's variance: input pair to
about 60 um2 (its Cgs then lowers phase 2's feedback factor from about 0.8
to 0.75, to be rechecked in ota1_ac), and sources and sinks at longer L with
a lower gm/Id, within the headroom at 1.62 V. Rerun the mismatch row and
print the offset's sigma.
