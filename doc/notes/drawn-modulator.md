# The drawn modulator against the leaves alone

The conversion decks first ran on the extracted leaves, joined by estimated
wires (run F, commit 38f0e9f: every drawn leaf extracted, the comparator from
its schematic, the wires of cells/int1.spice, int2.spice and dsm_core.spice as
estimates). They now run on the whole extracted assembly dsm_core, with the
comparator drawn, the bias string switch and OTA1's tail replica at 3.9/1
(run H, commit 9ed2495). Both runs are clean-clone `.ci/run`s on this machine.
The table gives each row's worst figure and the change against 10 % of the
row's margin in run F.

| row | limit | run F (leaves) | run H (assembly) | change | 10 % of the margin |
|---|---|---|---|---|---|
| main_tt | <= 2 % FS | 0.130 % FS | 0.213 % FS | +0.083 % FS | 0.187 % FS |
| idd | <= 0.6 mA | 0.1771 mA | 0.1867 mA | +0.0096 mA | 0.042 mA |
| dc_transfer | <= 2 % FS | 0.192 % FS (ff_hot, -0.5 FS) | 0.385 % FS (tt, -0.5 FS) | +0.192 % FS | 0.181 % FS |
| model_agree | <= 10 % | 9.90 % (ss_hot) | 10.67 % (ff_hot) | +0.77 % | 0.01 % |

idd rises by 9.6 uA. At 1.8 V and 2.56 MHz that is about 2 pF more charged and
discharged each cycle, most likely the assembly's long phase lines and their
shields; the comparator's own current rose by only 0.4 uA with its drawn wiring
(cmp_res: 0.84 uA against 0.45 uA at tt). The split was not measured.

dc_transfer is a triangular-weighted mean of 128 bits, so it moves in steps of
0.048 % FS. It moved by five steps at tt, dcin = -0.5 (from 0.144 to 0.385 %
FS); the other fourteen runs read at most 0.289 % FS, far from the limit. The bits differ because every decision of the loop depends on the
wiring: the assembly adds 45-55 fF to each of int1's outputs, couples the DAC's
plate lines into them unevenly (S1P to Y1N 7.4 fF, S1N to Y1P 2.0 fF) and
slows the comparator. No single cause was taken apart.

model_agree compares one peak of each loop over 256 cycles. Its margin is
chance (doc/notes/model-agree-margin.md): on the model alone, two equally valid
runs differ by more than 10 % in one pair of five. In run G, the assembly with
the 3.8/1 replica, it read 4.44 % at worst. In run H it read 2.35 % at tt,
6.69 % at ss_cold, 2.31 % at ss_hot, 4.73 % at ff_cold and 10.67 % at ff_hot,
and the miss at ff_hot stands in signoff/pending.
