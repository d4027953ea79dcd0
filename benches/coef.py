"""Loop coefficients a1, b1, a2, b2 from per-cycle steps: the measurement code of coef (R3).

The coef deck runs int1, int2, the comparator and the dac on transistors with a
square-wave input of +-0.3 FS (twelve cycles a period), so that x, y1 and v all
vary and every coefficient can be told apart. It writes time, y1, y2, PH1, x and
the comparator's output Q. At the end of phase 1 of each cycle k (5 ns before
PH1 falls) this script reads the held y1[k], y2[k], the sampled x[k] and the
decision v[k] (Q, decided at the start of cycle k and used in its phase 2), and
fits by least squares

    y1[k+1] - y1[k] = a1*x[k] - b1*0.5*v[k] + c1
    y2[k+1] - y2[k] = a2*y1[k] - b2*0.5*v[k] + c2

(x in volts differential, v = +-1, 0.5 V the reference step, c1 and c2 offsets).
It prints a1, b1, a2, b2, b1_over_a1, b2_over_2a1a2 and coef_err_pct, the larger
of |b1/a1 - 1| and |b2/(2*a1*a2) - 1| in %: the transfers' exactness in charge,
not in unit counts.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import settle  # noqa: E402  (its reader of wrdata records and its edge finder)

VREF = 0.5
SKIP = 4        # cycles after RUN left out of the fit (the loop leaving reset)
CYCLES = 48     # cycles fitted


def fit(y1, y2, x, v):
    """Least-squares a1, b1, a2, b2 from held values y1[k], y2[k] (k = 0..n) and x[k], v[k] (k < n)."""
    y1, y2, x, v = map(lambda a: np.asarray(a, dtype=float), (y1, y2, x, v))
    n = len(x)
    if len(v) != n or len(y1) != n + 1 or len(y2) != n + 1 or n < 6:
        raise ValueError("fit needs n >= 6 inputs and n + 1 held values of y1 and y2")
    ones = np.ones(n)
    c1, *_ = np.linalg.lstsq(np.column_stack([x * VREF, -VREF * v, ones]), np.diff(y1), rcond=None)
    c2, *_ = np.linalg.lstsq(np.column_stack([y1[:-1], -VREF * v, ones]), np.diff(y2), rcond=None)
    a1, b1, a2, b2 = c1[0], c1[1], c2[0], c2[1]
    if min(a1, b1, a2, b2) <= 0:
        raise ValueError(f"a coefficient is not positive: a1={a1:.4g} b1={b1:.4g} a2={a2:.4g} b2={b2:.4g}")
    return {"a1": a1, "b1": b1, "a2": a2, "b2": b2, "b1_over_a1": b1 / a1, "b2_over_2a1a2": b2 / (2 * a1 * a2),
            "coef_err_pct": 100 * max(abs(b1 / a1 - 1), abs(b2 / (2 * a1 * a2) - 1))}


def held_values(t, signals, ph1, vdd, t_run, skip, count):
    """Each signal 5 ns before the end of `count` phase-1 pulses, from the (skip+1)-th after t_run."""
    ups = settle.edges(t, ph1, vdd / 2, True)
    ups = ups[ups > t_run]
    if ups.size <= skip:
        raise ValueError("too few cycles after RUN")
    downs = settle.edges(t, ph1, vdd / 2, False)
    ends = []
    for up in ups[skip:]:
        after = downs[downs > up]
        if after.size:
            ends.append(after[0] - 5e-9)
    if len(ends) < count:
        raise ValueError(f"{len(ends)} phase-1 pulses after RUN; {count} needed")
    return [np.interp(ends[:count], t, s) for s in signals]


def analyse(record, vdd):
    t, y1, y2, ph1, x, q, run = settle.read_columns(record, 6)     # y1, y2, PH1, x, Q, RUN
    if not (run > vdd / 2).any():
        raise ValueError("RUN never rises")
    t_run = t[np.argmax(run > vdd / 2)]
    h1, h2, hx, hq = held_values(t, (y1, y2, x, q), ph1, vdd, t_run, SKIP, CYCLES + 1)
    if np.any((hq > 0.2 * vdd) & (hq < 0.8 * vdd)):
        raise ValueError("Q is between the rails at a sampling instant")
    v = np.where(hq > vdd / 2, 1.0, -1.0)
    return fit(h1, h2, hx[:-1] / VREF, v[:-1])


def main(argv=None):
    parser = argparse.ArgumentParser(description="docsdm loop coefficients")
    parser.add_argument("mode", choices=["analyse"])
    parser.add_argument("--record", default="coef.txt")
    parser.add_argument("--vdd", type=float, default=None)
    args = parser.parse_args(argv)
    try:
        vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
        got = analyse(Path(os.environ.get("SIGNOFF_DIR", ".")) / args.record, vdd)
    except (ValueError, KeyError) as error:
        print(f"Error: coef: {error}")
        return 1
    for name, value in got.items():
        print(f"{name} = {value:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
