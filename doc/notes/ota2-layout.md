# ota2 layout: one drawing for both OTAs

ota1 and ota2 share one topology and one net list, so both are drawn by the
procedure `draw_ota` in `layout/ota.tcl`. Each cell's own script
(`layout/ota1.tcl`, `layout/ota2.tcl`) gives its size table, the split of the
input pair, the number of resistor segments and its row plan, and then calls
the procedure. After the move, ota1's GDS was compared with the one built before
it, record by record with the dates left out, and was found identical.

ota2's rows, from the bottom up, hold:

- the two bias resistors, 16 segments each (245 um and 220 um)
- the NMOS CMFB switches and the RUN inverter
- the sinks, 8 + 8 units interleaved in one row, beside the cascode bias sink
- the NMOS cascodes, with the bias diode and the CM replica cascode at the ends
- the tail, 16 units, with the 8 IB diode units and the two bias units placed
  symmetrically about the middle
- the input pair as one ABBA quad in each of two mirrored rows (four fingers of
  3.75 um a side), with a dummy at each end of a row
- the PMOS sources, 16 + 16 units interleaved, between the bias source units
- the PMOS cascodes and their bias replicas
- the PMOS CMFB switches
- the four CMFB capacitors

Sixteen resistor segments give the smallest cell. Fewer segments make the row
taller, and more segments add a track for each joint.

## Figures of the drawn cell

The cell measures 72.84 x 163.51 um (11,916 um2 in the lvs check). On a scratch
configuration of kind analog (`signoff run ... --only drc,lvs,pex`), both DRC
decks found no violation, LVS matched 59 devices and 13 ports, and the
extracted wiring totals 954 fF. ota1 gave the same lines as before the move (59
devices, 1,263 fF).

Wiring capacitance on ota2's inner nets, from `layout/extract.tcl`:

| net | OUTP | OUTN | fp | fn | cms | cmc |
|---|---|---|---|---|---|---|
| wiring, fF | 64.0 | 67.6 | 62.7 | 55.1 | 55.9 | 45.0 |

The table gives ota2_ac at tt, from `signoff sim ... ota2_ac --corner tt` on a
scratch copy of signoff/docsdm.toml. The first column uses `--schematic`, and
the others use the project's own extraction of the cells named. Every other
block is simulated from its schematic.

| figure | schematic | ota2 extracted | ota2 and int2_sc extracted |
|---|---|---|---|
| pm_deg (limit 45) | 75.26 | 75.14 | 78.57 |
| cm_pm_deg (limit 45) | 69.64 | 79.69 | 82.79 |
| a0_1_db | 72.63 | 72.99 | 72.98 |
| fu1_mhz (phase 1) | 101.3 | 73.2 | 50.3 |
| fu2_mhz (phase 2) | 28.9 | 24.9 | 19.2 |

Both margins hold, but the loop crossover in phase 1 falls to half. The wiring
of the drawn cells loads each output. ota2's own wiring gives 64 fF to 68 fF on
each output. int2_sc's Ci2 bottom plates and output tracks give 51 fF to VSS,
and a further 9 fF lies between OUTP and OUTN. How the load divides between
these sources was not simulated. The phase-2 crossover of 19.2 MHz still gives
a time constant of 8.3 ns against a phase of about 190 ns.
