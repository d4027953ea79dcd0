# ota1: cascode bias and mirror ratios at 1.62 V

Found while sizing ota1 with plain ngspice operating points (schematic,
IB = 10 uA, RUN low so the outputs sit at VOCM).

**Failure 1: PMOS stack out of room at ss_hot.** The cascode gates first came
from strong-inversion diodes (NMOS 0.42/1.8, PMOS 1/2). Their gate voltage
moves with temperature unlike the moderate-inversion cascodes: at ss_hot
(1.62 V, 85 C) the PMOS sources sat at vsd = 0.40 V, leaving the PMOS cascode
vsd = 0.22 V against vdsat = 0.14 V with the output at +0.2 V per side.
**Fix:** each cascode gate is a cascode-replica diode (same unit, same
current density as the core's cascodes) plus 5 uA through a high-resistance
poly resistor, so the current sources keep vds = I*R at every corner (0.26 V
PMOS, 0.24 V NMOS at 10 uA).

**Failure 2: CM current imbalance.** PMOS sources of one 48 um device against
a 6 um bias diode gave 33.5 uA for 40 uA (narrow-width threshold shift), and
with the sinks at the IB diode's gate 16 uA flowed into VOCM through the reset
switches (an open-loop CM error of about 0.1 V for the CMFB to take up).
**Fix:** every ratioed device is a multiple (m, mult) of one unit width, and
the CMFB reference vbcm is a replica of the balanced sink gate (PMOS source
unit less a tail unit into a cascoded sink unit). Imbalance now 1-3 uA
(scratch operating points);
clocked output CM 0.8013-0.8057 V over the corners (ota1_dc).

**Open sensitivity: gain against a bench IB that does not track.** With I*R
setting the headroom, the gain depends on IB when IB is an ideal source. At
ss_hot (ota1_dc, schematic): 64.1 dB at 6 uA, 68.3 dB at 10 uA, 63.2 dB at
16 uA; at ss_cold 6 uA: 67.8 dB. With the constant-gm bias block, IB*R tracks
the sources' vdsat (both go as 1/(mu Cox R)), which the ideal bench source
does not; the benches use 10 uA at every corner until the bias cell feeds
them.
