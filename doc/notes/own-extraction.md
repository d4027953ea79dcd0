# Own extraction of the drawn cells: parallel fingers merged

**Failure.** The netlist that `signoff extract` writes for the drawn ota1
holds every finger and every dummy as its own device: 184 MOSFET instances
against 53 in the schematic. At tt, ota1_dc took about four times the CPU time
of the schematic on it, and every modulator deck slowed down as much, so
signoff/docsdm.toml went back to the schematics (run-budget.md).

**Cause.** Magic extracts each finger as a device. signoff merges parallel
fingers for its LVS comparison, but the netlist that it simulates keeps them
apart. The input pair alone is 48 fingers of 10/2 um, and the 16-unit tail,
the sources, the cascodes and the sinks add 104 more.

**Fix.** `layout/extract.tcl` gives the project's own netlist, which signoff
takes in place of its own through `extracted = "build/own/{cell}.spice"`. You
run it for one cell from the project's root:

    CELL=ota1 magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/extract.tcl < /dev/null

It reads build/gds/CELL.gds, flattens it and extracts it with signoff's own
settings (devices, coupling and substrate capacitance, no wire resistance). It
then rewrites Magic's netlist as follows:

- Transistors with the same model, gate, body, drain-source pair and size are
  merged into one line with `mult` and `m`. Its `ad`, `as`, `pd` and `ps` keep
  each net's total diffusion area and perimeter.
- Devices whose terminals are all on one net (the pair's dummies and the
  array's dummy MIM units) are dropped.
- The `.subckt` line takes the schematic's port order. Labelled inner nets keep
  their names (ota1: tail, fp, fn, sp, sn, cms, cmc, vbcm).
- Resistor segments stay in series, and MIM units stay one a line, as in the
  schematic.

Magic's own `ext2spice merge` (conservative and aggressive give the same
netlist here) was not used. It writes one finger's diffusion areas times `m`,
which changes the junction area on fp and fn by 20 %, on sn and sp by up to
20 % and on tail by 7 %.

int1_sc has no labels on T1P and T1N, so there the two top-plate nets carry
Magic's generated names.

**Result.** On a scratch copy of signoff/int1.toml with the `extracted` key on
ota1 and int1_sc, `signoff run --only lvs,pex` accepted both netlists. LVS
matched ota1 (59 devices, 13 ports) and int1_sc (40 devices, 19 ports), and pex
counted the same wiring capacitance as signoff's extraction (ota1 1263 fF,
int1_sc 1273 fF).

| cell | netlist | MOSFETs | resistor segments | MIM units | capacitors |
|---|---|---|---|---|---|
| ota1 | signoff extract | 184 | 16 | 4 | 475 |
| ota1 | layout/extract.tcl | 53 | 16 | 4 | 475 |
| int1_sc | signoff extract | 16 | 0 | 48 | 189 |
| int1_sc | layout/extract.tcl | 16 | 0 | 24 | 189 |

ota1_dc at tt, one run each (`signoff sim ... ota1_dc --corner tt --samples 0`),
with the CPU time from `/usr/bin/time`:

| ota1 netlist | gain_min_db | CPU time |
|---|---|---|
| schematic (`--schematic`) | 76.316 dB | 21 s |
| signoff extract | 76.832 dB | 89 s |
| layout/extract.tcl | 76.832 dB | 32 s |

int1_step at tt, one run each on the two extractions of ota1 and int1_sc
(`signoff sim ... int1_step --corner tt --samples 0`):

| netlists | settle_ns | y1_start_v | CPU time |
|---|---|---|---|
| signoff extract | 64.781 ns | -0.3046 V | 150 s |
| layout/extract.tcl | 64.175 ns | -0.3042 V | 125 s |

The two netlists hold the same coupling capacitances, pair by pair, and the
same diffusion area and perimeter on every net. The 0.6 ns between the settling
times is therefore taken to be numerical (other device instances, so other time
steps), but this was not tested.
