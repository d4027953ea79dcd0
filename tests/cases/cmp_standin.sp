* cmp_standin: known-answer stand-in for benches/cmp_res.sp.
* Not a design: ideal sources. Q starts high, falls 3 ns (50 %) after the 3rd
* CLK rise (the bench's first negative evaluation), rises 2 ns after the 4th,
* and so on (period 2*tclk); QB is its complement. CLK's 50 % points are at
* tclk/2 + 0.5 ns + (n-1)*tclk for the n-th rise. VDD current 2 uA.
* Expected: t_res_ns = 3 (the worse of 3 and 2), idd_ua = 2.
.subckt cmp INP INN CLK RUN Q QB VDD VSS
.param dfall = 3n
.param drise = 2n
.param tc3 = {tclk/2 + 0.5n + 2*tclk}
* 0.5 ns transitions: the 50 % point is 0.25 ns after a transition starts
VQ Q VSS PULSE({vdd} 0 {tc3+dfall-0.25n} 0.5n 0.5n {tclk+drise-dfall-0.5n} {2*tclk})
VQB QB VSS PULSE(0 {vdd} {tc3+dfall-0.25n} 0.5n 0.5n {tclk+drise-dfall-0.5n} {2*tclk})
IDD VDD VSS 2u
RIP INP VSS 1g
RIN INN VSS 1g
.ends cmp
