#!/usr/bin/env python3
"""PNG of y1, y2 and the bitstream from a mod_sine run (make run).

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


def find(folder, name):
    hits = sorted(Path(folder).rglob(name))
    if not hits:
        raise SystemExit(f"plot_run: no {name} under {folder}")
    return hits[-1]


def main(folder, out):
    y = np.loadtxt(find(folder, "y.txt"))
    b = np.loadtxt(find(folder, "bs.txt"))
    t = y[:, 0] * 1e6
    tb = b[:, 0] * 1e6
    run = b[:, 3]
    t0 = tb[np.argmax(run > run.max() / 2)]
    fig, ax = plt.subplots(3, 1, figsize=(8, 6), sharex=True)
    ax[0].plot(t, y[:, 1], lw=0.6)
    ax[0].set_ylabel("y1 (V diff)")
    ax[1].plot(t, y[:, 3], lw=0.6, color="C1")
    ax[1].set_ylabel("y2 (V diff)")
    ax[2].plot(tb, b[:, 1], lw=0.6, color="C2")
    ax[2].set_ylabel("BS (V)")
    ax[2].set_xlabel("time (us)")
    for a in ax:
        a.axvline(t0, color="k", lw=0.5, ls="--")
        a.grid(alpha=0.3)
    ax[0].set_title("docsdm, schematic, tt: -3 dBFS sine at fs/256 (mod_sine); dashed: RUN")
    fig.tight_layout()
    fig.savefig(out, dpi=80)
    print(f"wrote {out}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    main(sys.argv[1], sys.argv[2])
