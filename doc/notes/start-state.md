# Start state: reset against a disturbed start

The integrators stay in reset until RUN, 32 cycles after PD falls, so that a
conversion never depends on where the OTAs happened to start. To test this,
`benches/mod_dc_ic.sp` starts the whole modulator with every OTA node 0.4 V away
from its operating level (outputs and summing nodes of both OTAs split by 0.8 V,
the CMFB nodes, tail, folding and sink nodes moved by 0.4 V, by `.ic` released at
t = 0 while PD is high). Its triangular-weighted mean of 128 bits after 32
settling cycles, at a DC input of 0, is compared with mod_dc's from the ordinary
reset. Both must agree within 0.2 % FS.

The runs were `make start-state` (`signoff sim signoff/outside/outside.toml mod_dc
mod_dc_ic --schematic --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at dcin=0`) on
the schematic, with ota1 at its resized noise sizes, on 2026-12-20.

| corner | mean from reset (FS) | mean from the disturbed start (FS) | difference (% FS) |
|---|---|---|---|
| tt | 0.000000 | -0.000481 | 0.048 |
| ss_cold | 0.000481 | 0.000000 | 0.048 |
| ss_hot | -0.000481 | 0.000481 | 0.096 |
| ff_cold | 0.000481 | -0.000481 | 0.096 |
| ff_hot | -0.000000 | 0.000000 | 0.000 |

Every corner holds the 0.2 % FS bound. The two starts do not give the same
bitstream, though. The means differ by one or two steps of 0.048 % FS (one bit
moved within the triangular window), so some state outlives the reset. The bias
cell starts from a different point, and the comparator's latch and the CMFB's
floating plates are not forced by the reset. That residue is well inside the
2 % FS of dc_transfer.
