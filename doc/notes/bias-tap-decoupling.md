# bias: 1 pF on the VCM and VOCM taps recovered from a kick too slowly

**Failure.** With 1 pF of MIM on each tap, a one-sided kick of 50 fC (a
0.2 pF Cd2 plate moved 0.25 V, benches/bias_dc.sp) came back within 0.1 mV in
156 ns at ss_cold and 165 ns at ss_hot (signoff sim on the schematic): not
well inside one 195 ns phase.

**Cause.** The taps' Thevenin resistance is fixed by the string (12.5 kohm at
VCM, 10.5 kohm at VOCM with 10 uA from the references, more with high
resistors), so a larger capacitor only lengthens the time constant; the
smaller kick it gives does not make up for that at a 0.1 mV bound.

**Fix.** 0.5 pF on each tap: the same kick is 64 mV and returns within 0.1 mV
in 84 ns at tt and 111 ns at ss_hot. The modulator's kicks come in P/N pairs
that cancel at VCM (the references' midpoint); dac_levels shows the paired
Cd2 kick, with the switches' injection, settling to 25 uV in 87-92 ns at the
slow corners.
