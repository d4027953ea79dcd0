#!/usr/bin/env python3
"""PNG of OTA1's DC gain against its output swing, from ota1_dc runs.

Usage: plot_gain.py SIGNOFF_FOLDER OUT.png, where SIGNOFF_FOLDER is the folder of
a signoff run or sim holding spec/ota1_dc/CORNER/run.log for the corners to draw
(mismatch samples are left out).
"""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import params  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import netlist_kind  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def main(folder, out):
    fig, ax = plt.subplots(figsize=(6, 3.6))
    drawn = 0
    for corner in CORNERS:
        log = Path(folder) / "spec" / "ota1_dc" / corner / "run.log"
        if not log.is_file():
            continue
        table = params.ota1_gain_table(params.read_text(log), str(log))
        ax.plot([v for v, _ in table], [g for _, g in table], marker="o", label=corner)
        drawn += 1
    if not drawn:
        raise SystemExit(f"plot_gain: no ota1_dc run.log under {folder}/spec/ota1_dc")
    ax.axhline(60, color="k", linestyle="--", linewidth=0.8, label="limit 60 dB")
    ax.set_xlabel("differential output (V)")
    ax.set_ylabel("local DC gain (dB)")
    simulated = netlist_kind.describe(Path(folder) / "spec" / "ota1_dc")
    ax.set_title(f"OTA1 gain against swing (ota1_dc, {Path(folder).name})\n{simulated}", fontsize=9)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=7, ncol=3)
    fig.tight_layout()
    fig.savefig(out, dpi=80)
    print(f"wrote {out}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    main(sys.argv[1], sys.argv[2])
