#!/usr/bin/env python3
"""What a signoff run simulated: each cell from its extracted layout or its schematic.

signoff writes cells.spice into every run folder. Its header names each cell on a
comment line of its own, "* NAME, extracted by the project" for a cell simulated
from its layout and "* NAME" for a schematic, right before the cell's netlist.
"""

import re
import sys
from pathlib import Path

EXTRACTED = re.compile(r"^\*\s+(\w+), extracted by ")
NAMED = re.compile(r"^\*\s+(\w+)\s*$")


def read_kinds(path):
    """Cells of one cells.spice as {name: 'extracted' or 'schematic'}."""
    lines = Path(path).read_text().splitlines()
    if not lines or not lines[0].startswith("* The cells of bench"):
        raise ValueError(f"{path}: not a signoff cells.spice (no title line)")
    kinds = {}
    for number, line in enumerate(lines[1:], start=1):
        following = lines[number + 1] if number + 1 < len(lines) else ""
        hit = EXTRACTED.match(line)
        if hit:
            kinds[hit.group(1)] = "extracted"
            continue
        hit = NAMED.match(line)
        if hit and following.lower().startswith(".subckt") and hit.group(1) not in kinds:
            kinds[hit.group(1)] = "schematic"
    if not kinds:
        raise ValueError(f"{path}: no cell named in its header")
    return kinds


def describe(folder):
    """One line for a plot's title: which cells were extracted and which not."""
    hits = sorted(Path(folder).rglob("cells.spice"))
    if not hits:
        raise ValueError(f"no cells.spice under {folder}")
    kinds = read_kinds(hits[-1])
    extracted = sorted(name for name, kind in kinds.items() if kind == "extracted")
    schematic = sorted(name for name, kind in kinds.items() if kind == "schematic")
    if not schematic:
        return "every cell extracted"
    if not extracted:
        return "schematics only"
    return f"extracted: {', '.join(extracted)}; schematic: {', '.join(schematic)}"


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: netlist_kind.py RUN_FOLDER")
    print(describe(sys.argv[1]))
