# cmp: SR latch on the StrongARM outputs gave hysteresis above 1 mV

Seen in: `benches/cmp_res.sp` at tt (schematic, plain ngspice run). With the
NAND SR latch's inputs wired straight to the StrongARM outputs OM and OP, the
first evaluation at -1 mV after a +1 mV one still pulled OM low: Q never fell
and the deck printed "Q did not resolve".

Cause: a NAND input's gate-drain capacitance couples the NAND's output into the
latch node. The output that would flip for the new decision is the one whose
NAND output sits at the opposite level, so its Miller charge opposes the new
decision on one side only: the comparator favoured its previous decision by
more than 1 mV (hysteresis set by the last bit, not by the inputs).

Fix: two inverters a side between OM/OP and the SR latch. The first inverter's
output is low in every precharge whatever the last decision was, so both latch
nodes see the same load each cycle. With the final cell (schematic, plain
ngspice runs) `benches/cmp_ofs.sp` reads a hysteresis of 0.50 mV at tt and
0.004 mV at ss_cold (its ramp step is 0.25 mV), and `benches/cmp_res.sp`
resolves +-1 mV in 1.16 ns at tt and 1.93 ns at ss_cold.
