# dec: DOUT and DVALID floated in power-down and carried garbage at wake

**Failure.** In power-down the header XHP cuts the decimator's supply VDDD, and
DOUT0-15 and DVALID sat near 27-31 mV with nothing driving them. The logic
that reads them stays on, so it saw floating inputs while VDDD ramped, with
crowbar current in its first gates. After PD falls the flip-flops hold their
power-up state until the first CLK edge with VDDD up. A plain ngspice run of
the pd deck at tt, 85 C (the netlist of `signoff sim ... pd --corner tt`, with
the flip-flops' own outputs saved) shows all 17 of them at 1.81 V at the first
CLK edge, 20 ns after PD's release, and low one cycle later. Without
isolation that is a spurious DVALID with a word of ones. An isolation that
followed PD would open on that same word.

**Cause.** The outputs came straight from the switched domain, and nothing
held them while the supply was off or before the first reset edge.

**Fix.** cells/dec.spice places an isolation gate (dec_iso) on every output,
on the always-on VDD beside the header: OUT = Q AND RUN, a NAND2 and an
inverter. While RUN is low the NAND's NMOS on RUN is off and its PMOS on RUN
holds the NAND high, so a Q that floats draws no crowbar current and OUT is
driven low. RUN, not PD, enables the gates. RUN stays low from power-down
through the 32 wake edges, and the synchronous reset clears every flip-flop on
the first of those edges. The devices are minimum size, because OUT drives a
few fF of a standard-cell input. The PMOS are HVT as in the kit's cells. With
RUN low the output PMOS is the one device alone across VDD. It leaks about
80 pA a gate at ff_hot with Q at mid-rail. The RTL holds no isolation. The
Icarus case tb/sinc3_start.sv shows what the gates must cover: every output is
X from power-up until the first clock edge, and 0 from that edge on while RUN
is low.

**Figures.** `signoff sim signoff/docsdm.toml pd --at temp=85` simulates the
analog blocks extracted and the decimator's gates from the kit's cell SPICE.
Each output has 10 Mohm from a 1.8 V supply on it, so a floating output would
read near VDD. The decimator's RUN rises 10 ns after the CLK edge that follows
PD's release.

| corner, 85 C | dout_pd_mv | dout_wake_mv | irx_pd_na | irx_wake_na | ipd_ua |
|---|---|---|---|---|---|
| tt | 0.48 | 0.92 | 0.0063 | 0.0059 | 0.424 |
| ss_hot | 0.60 | 1.44 | 0.0034 | 0.0039 | 0.347 |
| ff_hot | 0.42 | 1.18 | 0.023 | 0.023 | 0.731 |

dout_pd_mv is the highest output level in power-down, and dout_wake_mv the
highest from PD's release to a cycle past RUN's rise. irx_pd_na and
irx_wake_na are the current of an inverter sized as the kit's inv_1 on DVALID,
over the same windows. ipd_ua includes the 17 gates. At ff_hot it reads
0.731 uA against 0.729 uA in the datasheet's run before the change, which
also simulated the comparator from its schematic.
