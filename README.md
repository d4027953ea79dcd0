# docsdm

docsdm is a second-order switched-capacitor delta-sigma modulator (Boser-Wooley,
1-bit) with a sinc3 decimator by 128, for the digital diagnostics monitor of an
optical transceiver on SKY130. It digitizes laser bias, received optical power and
supply over a 10 kHz band (fs = 2.56 MHz, OSR = 128, words at 20 kS/s), from a
1.62-1.98 V supply at -40 to 85 C, with a full scale of +-0.5 V differential set
by the references VREFP and VREFN. The specification asks for at least 74 dB SNDR
at the slow corner down to 1.62 V.

```
 INP,INN ──►┌──────┐ y1 ┌──────┐ y2 ┌─────┐ v  ┌────┐        BS ──► sinc3 ÷128 ──► DOUT[15:0], DVALID
            │ int1 ├───►│ int2 ├───►│ cmp ├─┬─►│ SR ├─► buf ─┘     (not built yet)
 VREFP,N ──►│ a1=b1│    │a2,b2 │    │S-ARM│ │  └────┘
            └──▲───┘    └──▲───┘    └──▲──┘ │
               └──── dac ◄─┴───────────────┘  (1-bit reference DAC on Cs1 and Cd2)
 CLK ──► clkgen: PH1, PH2, early PH1E/PH2E, complements, comparator clock; wake counter → RUN
 PD  ──► bias: IB1, IB2 (constant-gm, start-up), VCM and VOCM from the references
```

The loop has two delaying integrators with 1-bit feedback to both, STF = z^-2 and
NTF = (1 - z^-1)^2 exactly. Its gains come from a low-swing search
(`design/gains.py`): the least first-integrator swing that keeps the second within
0.2-0.4 V, on unit-capacitor ratios. The search picks a1 = b1 = 1/5 (Cs1 = 2,
Ci1 = 10 units of 0.5 pF) and a2 = 5/7, b2 = 2/7 (Cs2 = 5, Cd2 = 2, Ci2 = 7 units of
100 fF), for peak swings of 0.30 V and 0.39 V differential, where the textbook
a = b = 0.5 gives 0.76 V and 0.68 V, beyond the +-0.4 V in which the OTAs are
linear at 1.62 V. `python3 design/gains.py --check` reads the unit counts from
the netlists and fails unless both transfers are exactly the targets.

RESULTS_TABLE

## Set-up

Two commands do all the set-up on a fresh machine with the project's tools:

    make run     # the main job at typical: -3 dBFS sine and three DC inputs, PNG of y1, y2, bits
    make test    # pytest, the gain check, and `signoff run` on each configuration

The project needs `signoff`, the sign-off tool installed on this machine (`signoff
help`), and ngspice with the SKY130 kit under $PDK_ROOT. `make test` ends with
`signoff run signoff/docsdm.toml`; only a last line of SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`
with its reason; CI prints that list. `.ci/run` installs the Python packages and
calls `make test`.

## Layout of the project

- `cells/` one block a file (hand-written SPICE): `bias`, `ota1`, `ota2`, `tg`,
  `int1_sc`, `int2_sc`, `dac`, `cmp`, `clkgen` (leaf cells of the sign-off), and
  the levels above them, `int1`, `int2`, `dsm`, which decks include.
- `benches/` ngspice decks, `interface.sp` (the conditions every modulator deck
  shares) and the measurement scripts (`bitstream.py`, `settle.py`, `coef.py`).
- `design/gains.py` the low-swing gain search and the exact-transfer check.
- `signoff/` the locked limits (a copy), the configuration and the open items.
- `tests/` pytest for the measurement code and the gain check; `tests/faults/`
  planted faults.
- `docs/` the review table (`review.md`), design notes (`notes/`) and plots.
