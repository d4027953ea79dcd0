# Clock generator and wake logic: how they work

The clock generator and the wake logic are two leaf cells. `clkgen`
(`cells/clkgen.spice`) holds the input gate and the two phase generators, with
ports CLK PD PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB CKC VDD VSS. `wake`
(`cells/wake.spice`) holds the power-on reset, the PD synchroniser, the wake
counter and RUN's flip-flop, with ports CLK PD RQ VDD VSS. RUN's drivers
(RQ to RUNB, and RQ to RQB to RUN) sit in `dsm_core`, beside the BS buffer.
The wake logic is idle after RUN rises, and it was taken out of the clock
generator so that the conversion decks can leave it out and drive RQ from a
source.

## clkgen

Phase 1 is high while CLK is high, and phase 2 while CLK is low. Each phase
comes from a NOR3 of the clock, the other phase's late output (PHx itself,
sensed at the pin after its 0.3 pF load) and PD, so a phase starts only after
the other has fallen below the NOR's threshold. After the NOR, a long-channel
inverter and a strong one (the non-overlap delay) lead to the early tap E, and
the same pair again (the early lead) to the late tap L. Each tap drives a true
output through two inverters and a complement through an always-on
transmission gate and one inverter, which matches the delay of the true path's
first inverter, so B edges line up with true edges. CKC is a small copy of
PH1's driver on the same tap.

Every PMOS but the always-on TGs has L = 0.2 um. At L = 0.15 um an off
pfet_01v8 leaks about 57 nA per um at ff, 85 C (0.13 nA at 0.2 um), and the
block leaked 1.7 uA in power-down (doc/notes/clkgen-pd-leakage.md).

PD high forces both NOR3 outputs low (all phases and CKC low, B outputs high)
and turns the input NAND's output static high while CLK keeps toggling. Every
gate is static CMOS, so there is no static current from VDD.

## wake

PD OR POR resets two synchronising flip-flops. The first rising CLK edge after
the release sets PS1 and the next falling edge sets PS2, which releases the
counter while CLK is low. The counter is a 5-bit ripple counter of toggle
flip-flops clocked by CLK AND PS2 AND NOT RQ, with bit 1 clocked by Q0 so that
the reset state reads 1 (the synchronising edge counts as the first). The 31st
count wraps bit 4 to 0, whose falling edge clocks a 1 into RUN's flip-flop, and
RQ then stops the counter's clock. RQ (and so RUN) rises on the 32nd rising CLK
edge after PD falls, wherever in the clock cycle PD falls
(doc/notes/clkgen-wake-count.md).

The power-on reset charges node PN from VDD through a chain of five long PMOS
(0.42/8 um, gates at VSS) into a 2 pF MIM capacitor. A Schmitt inverter on PN
holds POR high (counter in reset) until PN passes its upper threshold. After a
1.8 V supply step PN reaches 63 % in 8.8 us at tt (7.7 us at ff -40 C, 9.4 us
at ss -40 C), about 4.4 Mohm with 2 pF. The PMOS are off while VDD is below
their threshold, so PN lags further during a ramp. With a 10 us ramp the reset
ends after VDD has settled (benches/clkgen_por.sp prints por_us). Once VDD is
steady PN sits at VDD and no current flows. An RC power-on reset needs a supply
ramp not much slower than its time constant.

Both cells are drawn by Magic scripts that read these schematics
(doc/notes/clkgen-layout-wells.md).
