#!/usr/bin/env python3
"""PNG of y1, y2 and the bitstream from a mod_sine run (make run).

It plots the values held at the end of each phase 1 (5 ns before CLK falls),
one a cycle: the continuous waveform is dominated by the kick at each phase 2.

Usage: plot_run.py RUN_FOLDER OUT.png. RUN_FOLDER is a signoff sim folder of the
mod_sine bench; the script finds its y.txt and bs.txt (written by the deck) and
fails if either is missing.
"""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import netlist_kind  # noqa: E402


def find(folder, name):
    hits = sorted(Path(folder).rglob(name))
    if not hits:
        raise SystemExit(f"plot_run: no {name} under {folder}")
    return hits[-1]


def main(folder, out):
    simulated = netlist_kind.describe(folder)
    corner = find(folder, "y.txt").parent.name
    y = np.loadtxt(find(folder, "y.txt"))
    b = np.loadtxt(find(folder, "bs.txt"))
    tb = b[:, 0]
    clk, run = b[:, 5], b[:, 3]
    half = clk.max() / 2
    # held values: 5 ns before each falling CLK edge (the end of phase 1)
    falls = tb[1:][(clk[:-1] >= half) & (clk[1:] < half)] - 5e-9
    t0 = tb[np.argmax(run > run.max() / 2)] * 1e6
    y1 = np.interp(falls, y[:, 0], y[:, 1])
    y2 = np.interp(falls, y[:, 0], y[:, 3])
    bits = np.interp(falls, tb, b[:, 1])
    t = falls * 1e6
    fig, ax = plt.subplots(3, 1, figsize=(8, 6), sharex=True)
    ax[0].step(t, y1, lw=0.7, where="post")
    ax[0].set_ylabel("y1 (V diff)")
    ax[1].step(t, y2, lw=0.7, color="C1", where="post")
    ax[1].set_ylabel("y2 (V diff)")
    ax[2].step(t, bits, lw=0.6, color="C2", where="post")
    ax[2].set_ylabel("BS (V)")
    ax[2].set_xlabel("time (us)")
    for a in ax:
        a.axvline(t0, color="k", lw=0.5, ls="--")
        a.grid(alpha=0.3)
    ax[0].set_title(f"docsdm, {corner}: -3 dBFS sine at fs/256 (mod_sine), values held at the end of\n"
                    f"each phase 1; dashed: RUN. {simulated}", fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=80)
    print(f"wrote {out}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    main(sys.argv[1], sys.argv[2])
