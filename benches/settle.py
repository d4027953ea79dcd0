#!/usr/bin/env python3
"""Settling of int1's output in both phases: the measurement code of int1_step.

The deck writes (wrdata) time, y1 (differential), PH1E and PH2E: the early
phases, whose falling edges open the top-plate switches and so end each phase's
charge transfer (the late phases fall 1-2 ns later, and the charge that the
opening switch injects is no part of the settling). The step cycle is the first
phase 2 that starts after --tstep; in it y1 takes the full-scale step, and in
the phase 1 that follows int2's Cs2 samples y1 and pulls it (R2).

For each of the two phases:
  final    = y1 at the end of the phase (2 ns before PHxE crosses vdd/2);
             a phase whose y1 still moves by more than the band over its last
             10 ns has not settled, and the script fails
  step     = final of phase 2 minus the held y1 1 ns before phase 2 rises
  settle   = time from the phase's rising edge to the last instant at which
             |y1 - final| exceeded tol * |step|
  t90      = time from the rising edge until y1 is last outside 10 % of the
             step around final: the slewing part plus the first linear decade
settle_ns is the later of the two phases' settling times.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

# int1_step.sp's step cycle (kstep = 13) starts its phase 1 at
# tclk/2 + 13*tclk = 5.273 us: its phase 2 is the first after this time
STEP_TIME = 5.28e-6


def read_columns(path, count):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no record {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: unreadable record: {error}") from None
    if data.shape[0] < 10 or data.shape[1] != 2 * count:
        raise ValueError(f"{path}: {data.shape[1]} columns and {data.shape[0]} rows; {2 * count} columns expected")
    return [data[:, 0]] + [data[:, 2 * k + 1] for k in range(count)]


def edges(t, v, level, rising=True):
    """Times at which v crosses level (rising or falling), interpolated."""
    a, b = v[:-1], v[1:]
    idx = np.nonzero((a < level) & (b >= level))[0] if rising else np.nonzero((a >= level) & (b < level))[0]
    return np.array([t[i] + (t[i + 1] - t[i]) * (level - v[i]) / (v[i + 1] - v[i]) for i in idx])


GUARD = 2e-9   # the window ends this long before PHxE crosses vdd/2: its edge takes about 1 ns,
               # and the switch starts to inject charge before its gate is half way down


def phase_window(t, ph, vdd, after):
    """(start, end - GUARD) of the first high pulse of ph that starts after `after`."""
    ups = edges(t, ph, vdd / 2, True)
    ups = ups[ups > after]
    if ups.size == 0:
        raise ValueError("no phase edge after the step time")
    downs = edges(t, ph, vdd / 2, False)
    downs = downs[downs > ups[0]]
    if downs.size == 0:
        raise ValueError("the phase never ends in the record")
    return ups[0], downs[0] - GUARD


def settling(t, y, start, end, step, tol):
    """Settling time in a window, and t90. Raises if it never settles."""
    inside = (t >= start) & (t < end)
    if inside.sum() < 5:
        raise ValueError("too few samples inside the phase")
    tw, yw = t[inside], y[inside]
    final = yw[-1]
    band = tol * abs(step)
    # still moving by more than the band over the last 10 ns: not settled
    if abs(final - np.interp(tw[-1] - 10e-9, tw, yw)) > band:
        raise ValueError("the output has not settled by the end of the phase")
    out = np.nonzero(np.abs(yw - final) > band)[0]
    t_settle = (tw[out[-1] + 1] - start) if out.size else 0.0
    out90 = np.nonzero(np.abs(yw - final) > 0.1 * abs(step))[0]
    t90 = (tw[out90[-1] + 1] - start) if out90.size else 0.0
    return t_settle, t90, final


def measure(t, y, ph1, ph2, vdd, tstep, tol=1e-3):
    s2, e2 = phase_window(t, ph2, vdd, tstep)
    y_start = float(np.interp(s2 - 1e-9, t, y))    # held value before phase 2
    # the step is known only once phase 2 is over: take its final value first
    final2 = y[(t >= s2) & (t < e2)][-1]
    step = final2 - y_start
    if abs(step) < 1e-3:
        raise ValueError("no step in the phase after the step time")
    settle2, t90_2, _ = settling(t, y, s2, e2, step, tol)
    s1, e1 = phase_window(t, ph1, vdd, e2)
    settle1, t90_1, _ = settling(t, y, s1, e1, step, tol)
    return {"y1_start_v": y_start, "step_v": step, "settle_ph2_ns": settle2 * 1e9, "t90_ph2_ns": t90_2 * 1e9,
            "settle_ph1_ns": settle1 * 1e9, "t90_ph1_ns": t90_1 * 1e9,
            "settle_ns": max(settle1, settle2) * 1e9}


def main(argv=None):
    parser = argparse.ArgumentParser(description="int1 settling in both phases")
    parser.add_argument("--record", default="y1.txt")
    parser.add_argument("--tstep", type=float, default=STEP_TIME,
                        help="time after which the step cycle's phase 2 starts (s; default int1_step.sp's)")
    parser.add_argument("--vdd", type=float, default=None)
    parser.add_argument("--tol", type=float, default=1e-3)
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
        t, y, ph1, ph2 = read_columns(folder / args.record, 3)
        for name, value in measure(t, y, ph1, ph2, vdd, args.tstep, args.tol).items():
            print(f"{name} = {value:.4f}")
    except (ValueError, KeyError) as error:
        print(f"Error: settle: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
