#!/usr/bin/env python3
"""PNG of int1's settling in both phases from an int1_step run.

Usage: plot_settle.py RUN_FOLDER OUT.png, where RUN_FOLDER is a signoff sim
folder of the int1_step bench holding the deck's y1.txt.
"""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import netlist_kind  # noqa: E402
import settle  # noqa: E402


def main(folder, out):
    hits = sorted(Path(folder).rglob("y1.txt"))
    if not hits:
        raise SystemExit(f"plot_settle: no y1.txt under {folder}")
    t, y, ph1, ph2 = settle.read_columns(hits[-1], 3)
    vdd = max(ph1.max(), ph2.max())
    fig = measure_and_plot(t, y, ph1, ph2, vdd, hits[-1].parent.name, netlist_kind.describe(hits[-1].parent))
    fig.savefig(out, dpi=80)
    print(f"wrote {out}")


def measure_and_plot(t, y, ph1, ph2, vdd, corner, simulated):
    figures = settle.measure(t, y, ph1, ph2, vdd, settle.STEP_TIME)
    s2, e2 = settle.phase_window(t, ph2, vdd, settle.STEP_TIME)
    s1, e1 = settle.phase_window(t, ph1, vdd, e2)
    band = 1e-3 * abs(figures["step_v"])
    fig, ax = plt.subplots(1, 2, figsize=(9, 3.4))
    for a, (start, end, name, key) in zip(ax, [(s2, e2, "phase 2: full-scale step", "settle_ph2_ns"),
                                               (s1, e1, "phase 1: Cs2 samples y1", "settle_ph1_ns")]):
        inside = (t >= start - 5e-9) & (t <= end)
        final = y[(t >= start) & (t < end)][-1]
        a.plot((t[inside] - start) * 1e9, (y[inside] - final) * 1e3, lw=0.9)
        a.axhspan(-band * 1e3, band * 1e3, color="C2", alpha=0.25, label="0.1 % of the step")
        a.axvline(figures[key], color="k", ls="--", lw=0.7, label=f"settled: {figures[key]:.1f} ns")
        a.set_ylim(-20 * band * 1e3, 20 * band * 1e3)
        a.set_xlabel("time from the phase's rising edge (ns)")
        a.set_title(name, fontsize=9)
        a.grid(alpha=0.3)
        a.legend(fontsize=7, loc="lower right")
    ax[0].set_ylabel("y1 - final value (mV)")
    fig.suptitle(f"int1_step, {corner}: step {figures['step_v']:.3f} V from y1 = {figures['y1_start_v']:.3f} V\n{simulated}", fontsize=9)
    fig.tight_layout()
    return fig


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    main(sys.argv[1], sys.argv[2])
