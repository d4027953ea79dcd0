# Wake count moved with the point where PD was released

**Failure.** With PD raised for 2 us in the middle of a conversion at tt and
released while CLK was high, RUN rose on the 31st rising CLK edge after PD fell,
where the wake from power-up gave the 32nd.

**Cause.** The counter's clock was CLK AND NOT PD AND NOT RUN, and PD also reset
the counter. A release inside the high half of CLK raised the counter's clock at
the moment its reset ended, so that edge counted or not by a race.

**Fix.** PD's release is synchronised to CLK by two flip-flops (the first set by a
rising CLK edge, the second by the falling edge after it), and only their output
releases the counter, while CLK is low. The synchronising edge counts as the first:
bit 1 of the ripple counter is clocked by Q0 instead of QN0, so the counter starts
from 1. `benches/clkgen_phase.sp` now releases PD early in CLK high, late in CLK
high and in CLK low (the last two after 2 us pulses mid-run) and prints run_cycles
for each; row wake_cycles holds all three to 32.
