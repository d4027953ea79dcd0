# bias: a 0.42/20 pfet_01v8 stops ngspice at the ss corner

**Failure.** The start-up's weak pull-up was first one `pfet_01v8` of
W/L = 0.42/20 um. At ss, -40 C (hand run of the bias cell) ngspice stopped with
"Fatal: Pclm = -0.00102272 is not positive" for that device's model bin, so
the run gave no figures.

**Cause.** The kit's ss parameters for that bin give the BSIM4 model a
negative Pclm, which ngspice refuses.

**Fix.** Two `pfet_01v8` of 0.55/20 um in series (checked at tt, ss and ff:
no fatal, about 0.2 uA together with the gate at VSS). Any new size of this
device is checked at ss before use.
