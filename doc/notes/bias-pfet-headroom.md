# bias: the standard-threshold PMOS leaves no headroom at 1.62 V

**Failure.** The first sizing of the constant-gm core used `pfet_01v8` for the
PMOS mirror. A characterisation run (diode-connected devices at 5 uA, hand
ngspice runs at tt and ss, 27 and -40 C) gave Vsg = 1.13 V (W/L = 20/2, tt,
27 C) to 1.24 V (ss, -40 C). With the NMOS diode's 0.70-0.75 V this is more
than the 1.62 V supply of the slow corners, so the core would not bias.

**Cause.** The kit's `pfet_01v8` has a threshold near 1 V; widening the device
only pushes it into weak inversion without bringing Vsg below about 1.1 V.

**Fix.** The core mirror and the IB outputs use `pfet_01v8_lvt` (L = 4 um), with
Vsg of 0.79 V at tt and 0.91 V at ss, -40 C (hand runs at 2.5 uA). The
start-up's weak pull-up keeps `pfet_01v8`, where a low current is the point.
