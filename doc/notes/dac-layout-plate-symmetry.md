# dac layout: decode beside the D2 plate lines

**Failure.** The first LVS-clean placement of layout/dac.tcl put the decode
between the two halves of switches, with the D2P and D2N lines of the innermost
switches facing it. The extraction (`signoff extract` on a scratch
configuration) gave the two plates of int2's DAC different coupling to the
switching nets, while S1P and S1N matched to 0.001 fF:

| coupling (fF) | D2P, first | D2N, first | D2P, drawn | D2N, drawn |
|---|---|---|---|---|
| to ENPB | 0.693 | 0.435 | 0.429 | 0.428 |
| to ENN | 0.233 | 0.519 | 0.226 | 0.227 |
| to D | 0.150 | 0.197 | 0.144 | 0.144 |
| to PH2 | 0.205 | 0.150 | 0.144 | 0.144 |

**Cause.** The decode has two different ends. The NAND to ENPB ends on an
NMOS output line that rises to the bus, next to the P side, and the NOR to ENN
ends on a PMOS output line that falls to the bus, next to the N side. Each of
these lines and gate stubs coupled to the nearest D2 line, so the plate of each
side saw its own enable. The charge that an enable edge puts on a plate then
differs between P and N.

**Fix.** The switch order on each side is reversed, so that the VCM switches are
innermost. The decode now faces the two VCM lines, two pitches away, and the
nearest plate line is a further pitch out. The D2 couplings then match to
0.001 fF (table, drawn). The remaining P/N differences are to VREFP and VREFN,
which are fixed nodes, so they move no charge.

## Figures of the drawn cell

The cell measures 60.0 x 28.7 um (1,721.7 um2 in the lvs check), with the 36
devices and 15 ports matched and no error in either DRC deck (`signoff run
... --only drc,lvs,pex` on a scratch configuration of dac and tg). The
extracted wiring totals 263 fF, 9.40 fF on each of S1P and S1N and 16.7 fF on
each of D2P and D2N.

dac_levels ran at tt with `signoff sim`, with bias from its schematic, once with
the dac's schematic and once on a scratch copy of signoff/docsdm.toml in which
dac has its layout key and its own extraction (`extracted =
"build/own/{cell}.spice"`):

| figure | schematic | extracted |
|---|---|---|
| plate levels, phase 2 (V) | 1.1498 / 0.6502 | 1.1498 / 0.6502 |
| plate levels, phase 1 (V) | 0.65 / 1.15 / 0.90 | 0.65 / 1.15 / 0.90 |
| settle_ns | 8.90 | 9.30 |
| d2_settle_ns | 52.1 | 63.9 |

d2_settle_ns is the last time D2P or D2N is more than 25 uV from its phase-1
level, and this tail belongs to VCM, the bias string's tap. The cell's VCM
wiring (a track across the cell and two lines) adds about 10 fF to that node.
A run of the extracted netlist without its couplings to VCM read 53.5 ns, and
one without the couplings of D2P and D2N to VCM alone read 62.7 ns. Phase 1
lasts about 190 ns.

coef ran at tt with `signoff sim` in two configurations. In the first, ota1,
int1_sc and bias came from their schematics, and in the second from their own
extractions. Each ran the dac four ways: its schematic, its schematic with
9.4 fF and 16.7 fF to VSS on its plates (lumped), its own extraction with only
the capacitance to VDD, VSS, VCM, VREFP and VREFN (fixed nodes), and its whole
own extraction (extracted).

| dac | first: a1 | first: coef_err_pct | second: a1 | second: coef_err_pct |
|---|---|---|---|---|
| schematic | 0.20004 | 0.160 % | 0.19975 | 0.044 % |
| lumped | 0.19962 | 0.097 % | 0.19949 | 0.170 % |
| fixed nodes | 0.19997 | 0.136 % | 0.19970 | 0.117 % |
| extracted | 0.19902 | 0.417 % | 0.19997 | 0.116 % |

b1 lies between 0.19970 and 0.19994 in all eight runs, and the figure follows
a1. The whole extraction moves a1 by -0.51 % in the first configuration and by
+0.11 % in the second, and its couplings to the switching nets move it by
-0.48 % and +0.14 %, so the dac's wiring has no consistent effect. The spread of
a1 between runs of one configuration, up to 0.5 %, is several times the fit's
statistical error (about 0.07 %, from its residuals), and a fit with a y1 term
added moves a1 by 0.06 % or less. This points to an error of the fit that
changes with the bit sequence, not to the dac's wiring.
