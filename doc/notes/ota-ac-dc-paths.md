# ota1_ac / ota2_ac: 1 Tohm DC paths lose to switch leakage

**Failure.** The first ota1_ac deck gave its floating nodes (each Ci1 and the
CMFB sense node cms) DC paths of 1 Tohm. At tt the operating point came out
with the outputs at 0.05 V (CM error -753 mV) until gmin was cut to 1e-15 S;
at ss_hot it stayed off even then (CM error 762 mV, a device out of
saturation), so the margins were void.

**Cause.** 1 Tohm is 1e-12 S: the same size as ngspice's default gmin, and
below the leakage of the held-off LVT switches on those nodes (the integrator
reset switch across Ci, the CMFB refresh and RUN switches), which reaches
picoamperes at 85 C. A picoampere through 1 Tohm is a volt. In the clocked
circuit the switches refresh these nodes every cycle, so the leakage is
harmless there; only the frozen-switch deck needs a DC path that wins.

**Fix.** The DC paths are 1e9 H inductors: a short at DC, and more than
6e13 ohm from 10 kHz (the lowest analysed frequency) up, so neither loop sees
them. They hold each Ci at the clocked level VCM - VOCM (a 0.1 V source in
series) and cms at the outputs' common mode less the clocked CMFB level
VOCM - v(vbcm) (a behavioural source reading the outputs, bench only).
Each deck prints its CM error and least vds - vdsat and voids the margins
when the point is off. After the fix: CM error 1.3-3.1 mV and least
vds - vdsat 109-149 mV over the five corners (ota1_ac, schematic).
