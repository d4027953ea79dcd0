# clkgen: the wake counter's flip-flops left reset with a wrong state

Seen in: `benches/clkgen_phase.sp` at tt (schematic, plain ngspice run) printed
run_cycles = 3 instead of 32.

Cause: the first flip-flop took its reset only in NOR gates (master and slave).
While reset with the clock input high (bits 1 to 4 are clocked by the previous
bit's QN, which is high in reset), the slave is transparent and its storage
node copies the master's NOR output, which the reset forces to 0, a level that
means Q = 1 once the reset ends. Bits 2 to 4 woke at 1, so the count started
near 28.

Fix: the master's gate is a NAND with the reset's complement (RSTB), forcing
the master's output to 1 in reset, so the slave node is 1 (Q = 0) whichever
clock level holds during reset; the slave keeps its NOR with RST. The block
now has RST and RSTB, each from its own inverter. After the fix run_cycles =
32 at tt, ss_cold and ff_cold, and clkgen_por gives run_cycles_por = 32.
