# bias: the first cut drew 44 uA at ff_hot

**Failure.** The first cut ran the core at 5 uA a branch with each IB output
two units of the mirror. Schematic runs of benches/bias_dc.sp (signoff sim,
every corner) gave 30.6 uA from VDD at tt but 43.6 uA at ff_hot, over the
block's 40 uA budget.

**Cause.** IB1 and IB2 themselves are 20 uA at tt and rise 1.4x at ff_hot
(the constant-gm current follows the mobility and res_high_po); a core of
2 x 5 uA on top left no room.

**Fix.** 2.5 uA a branch (RB from about 14 to 24.5 kohm, PMOS units 4/4) and
four mirror units an output, so the outputs are unchanged: 25.2 uA at tt,
35.1 uA at ff_hot, 17.6 uA at ss_cold. Start-up stayed under 1 us
(benches/startup.sp, 0.49-0.91 us over the corners).
