#!/usr/bin/env python3
"""Pin table of a macro's LEF: size, and each pin's layer, centre and direction."""

import argparse
import re
import sys
from pathlib import Path


def read_lef(path):
    """The first macro of a LEF: its name, size (um), and its pins in file order.

    Each pin is (name, direction, use, layer, x, y), with x and y the centre of
    the bounding box of the pin's rectangles on its first layer, in the macro's
    frame (its lower-left corner at 0, 0: LEF coordinates plus ORIGIN).
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no file {path}")
    text = path.read_text()
    macro = re.search(r"^\s*MACRO\s+(\S+)(.*?)^\s*END\s+\1\s*$", text, re.S | re.M)
    if not macro:
        raise ValueError(f"{path}: no MACRO ... END block")
    name, body = macro.group(1), macro.group(2)

    size = re.search(r"^\s*SIZE\s+([-\d.]+)\s+BY\s+([-\d.]+)\s*;", body, re.M)
    if not size:
        raise ValueError(f"{path}: macro {name} has no SIZE")
    origin = re.search(r"^\s*ORIGIN\s+([-\d.]+)\s+([-\d.]+)\s*;", body, re.M)
    ox, oy = (float(origin.group(1)), float(origin.group(2))) if origin else (0.0, 0.0)

    pins = []
    for match in re.finditer(r"^\s*PIN\s+(\S+)(.*?)^\s*END\s+\1\s*$", body, re.S | re.M):
        pin, block = match.group(1), match.group(2)
        direction = re.search(r"DIRECTION\s+(\w+)", block)
        use = re.search(r"USE\s+(\w+)", block)
        layer = None
        boxes = []
        for line in block.splitlines():
            words = line.replace(";", " ").split()
            if not words:
                continue
            if words[0] == "LAYER":
                if layer is not None and boxes:
                    break
                layer = words[1]
            elif words[0] == "RECT":
                try:
                    boxes.append([float(value) for value in words[1:5]])
                except ValueError:
                    raise ValueError(f"{path}: pin {pin}: unreadable RECT {line.strip()!r}") from None
                if len(boxes[-1]) != 4:
                    raise ValueError(f"{path}: pin {pin}: RECT needs four numbers")
        if layer is None or not boxes:
            raise ValueError(f"{path}: pin {pin} has no layer with a RECT")
        x = (min(b[0] for b in boxes) + max(b[2] for b in boxes)) / 2 + ox
        y = (min(b[1] for b in boxes) + max(b[3] for b in boxes)) / 2 + oy
        pins.append((pin, direction.group(1) if direction else "", use.group(1) if use else "", layer, x, y))
    if not pins:
        raise ValueError(f"{path}: macro {name} has no PIN")
    return name, (float(size.group(1)), float(size.group(2))), pins


def table_rows(pins):
    """Markdown rows: pin, layer, x, y (um, two decimals), direction."""
    return [f"| {name} | {layer} | {x:.2f} | {y:.2f} | {direction.lower()} |"
            for name, direction, _, layer, x, y in pins]


def main(argv=None):
    parser = argparse.ArgumentParser(description="pin table of a macro's LEF")
    parser.add_argument("lef")
    args = parser.parse_args(argv)
    try:
        name, (width, height), pins = read_lef(args.lef)
    except ValueError as error:
        print(f"lef_pins.py: {error}", file=sys.stderr)
        return 1
    print(f"macro {name}: {width:.2f} x {height:.2f} um, {len(pins)} pins")
    print("| pin | layer | x (um) | y (um) | direction |")
    print("|---|---|---|---|---|")
    print("\n".join(table_rows(pins)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
