#!/usr/bin/env python3
"""Sampled input, held y1 and the peak of |y1| for model_agree."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import settle  # noqa: E402  (its reader of wrdata records and its edge finder)

HOLD_LEAD = 5e-9    # x, y1 and y2 are read this long before PH1E falls, as coef.py reads them
SKIP = 32           # settling cycles after RUN, left out of the peak
COUNT = 256         # counted cycles


def instants(t, ph1e, run, vdd):
    """Falling edges of PH1E, one for each cycle from the first phase 1 that ends after RUN rises.

    Cycle n samples x at its edge n; y1 as held after cycle n's phase 2 is the
    value that int2 samples in phase 1 of cycle n + 1. Both are read HOLD_LEAD
    before the edge: the edge itself kicks x by a few tenths of a mV through the
    opening switch, after Cs1 holds its charge. RUN may rise early in a phase 1
    (at ff_hot, 3 ns after PH1E): that cycle's phase 2 integrates, so it is cycle 0.
    """
    if not (run > vdd / 2).any():
        raise ValueError("RUN never rises")
    t_run = t[np.argmax(run > vdd / 2)]
    downs = settle.edges(t, ph1e, vdd / 2, False)
    downs = downs[downs > t_run + HOLD_LEAD]
    if downs.size < 2:
        raise ValueError("fewer than two phase-1 ends after RUN")
    return downs


def sample(t, signal, at):
    """Signal values at the given instants, which must lie inside the record."""
    at = np.asarray(at, dtype=float)
    if at.size and (at.min() < t[0] or at.max() > t[-1]):
        raise ValueError("a sampling instant lies outside the record")
    return np.interp(at, t, signal)


def held_samples(t, y1, x, ph1e, run, vdd, y2=None):
    """x[n] for every cycle n after RUN and y1[n] (and y2[n], if given) for every cycle whose
    next phase 1 is in the record."""
    ends = instants(t, ph1e, run, vdd)
    held = [sample(t, x, ends - HOLD_LEAD), sample(t, y1, ends[1:] - HOLD_LEAD)]
    if y2 is not None:
        held.append(sample(t, y2, ends[1:] - HOLD_LEAD))
    return tuple(held)


def peak(values, skip=SKIP, count=COUNT):
    """Largest |value| over cycles skip .. skip + count - 1, and the cycle where it is."""
    values = np.asarray(values, dtype=float)
    if values.size < skip + count:
        raise ValueError(f"{values.size} cycles; {skip} + {count} are needed")
    window = np.abs(values[skip:skip + count])
    if not np.all(np.isfinite(window)):
        raise ValueError("a value in the counted cycles is not a number")
    k = int(np.argmax(window))
    return float(window[k]), skip + k


def agreement(y1_tr, y1_model, skip=SKIP, count=COUNT):
    """agree_pct = 100*|peak_model - peak_tr|/peak_tr and both peaks."""
    peak_tr, cycle_tr = peak(y1_tr, skip, count)
    peak_model, cycle_model = peak(y1_model, skip, count)
    if peak_tr <= 0:
        raise ValueError("the transistor y1 never leaves zero")
    return {"y1_peak_tr_v": peak_tr, "y1_peak_model_v": peak_model,
            "agree_pct": 100 * abs(peak_model - peak_tr) / peak_tr}, (cycle_tr, cycle_model)


def write_cycles(path, values):
    Path(path).write_text("".join(f"{n} {value:.9g}\n" for n, value in enumerate(values)))


def read_cycles(path):
    """Values of a file of 'n value' lines, n counting from 0 without gaps."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no file {path}")
    values = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split()
        try:
            n, value = int(words[0]), float(words[1])
        except (ValueError, IndexError):
            raise ValueError(f"{path}:{number}: not 'n value': {line[:60]!r}") from None
        if len(words) != 2 or n != len(values):
            raise ValueError(f"{path}:{number}: cycle {words[0]} where {len(values)} was expected")
        values.append(value)
    if not values:
        raise ValueError(f"{path}: no cycles")
    return np.array(values)


def main(argv=None):
    parser = argparse.ArgumentParser(description="model_agree: sampling and peaks of y1")
    commands = parser.add_subparsers(dest="command", required=True)
    take = commands.add_parser("sample", help="x and held y1 from the transistor record")
    take.add_argument("--record", required=True, help="wrdata of y1, x, PH1E, RUN and y2")
    take.add_argument("--vdd", type=float, required=True)
    take.add_argument("--x", required=True, help="output: 'n x_V' lines")
    take.add_argument("--y1", required=True, help="output: 'n y1_V' lines")
    take.add_argument("--y2", required=True, help="output: 'n y2_V' lines")
    compare = commands.add_parser("agree", help="peaks of |y1| and their agreement")
    compare.add_argument("--tr", required=True)
    compare.add_argument("--model", required=True)
    args = parser.parse_args(argv)
    try:
        if args.command == "sample":
            t, y1, x, ph1e, run, y2 = settle.read_columns(args.record, 5)
            x_held, y1_held, y2_held = held_samples(t, y1, x, ph1e, run, args.vdd, y2)
            write_cycles(args.x, x_held)
            write_cycles(args.y1, y1_held)
            write_cycles(args.y2, y2_held)
            print(f"peak.py: {x_held.size} input samples and {y1_held.size} held y1 and y2 values from {args.record}")
        else:
            got, (cycle_tr, cycle_model) = agreement(read_cycles(args.tr), read_cycles(args.model))
            print(f"peak.py: transistor peak in cycle {cycle_tr}, model peak in cycle {cycle_model}")
            for name, value in got.items():
                print(f"{name} = {value:.6g}")
    except ValueError as error:
        print(f"peak.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
