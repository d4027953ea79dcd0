"""Loop coefficients a1, b1, a2, b2 from per-cycle steps."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import settle  # noqa: E402  (its reader of wrdata records and its edge finder)

VREF = 0.5
SKIP = 4        # cycles after RUN left out of the fit (the loop leaving reset)
CYCLES = 24     # cycles fitted: two periods of the square wave
SE_MAX_PCT = 0.05   # largest standard error of coef_err_pct that leaves a small figure decided
GROSS_PCT = 1.0     # a figure this large is a failure however noisy the fit


def regress(columns, steps):
    """Least-squares coefficients of steps on columns, and their covariance from the residuals."""
    design = np.column_stack(columns)
    if np.linalg.matrix_rank(design) < design.shape[1]:
        raise ValueError("the regressors are not independent: x, y1 and v must each vary and differ")
    coefficients, *_ = np.linalg.lstsq(design, steps, rcond=None)
    residual = steps - design @ coefficients
    variance = residual @ residual / (len(steps) - design.shape[1])
    return coefficients, variance * np.linalg.inv(design.T @ design)


def fit(y1, y2, x, v):
    """Least-squares a1, b1, a2, b2 from held values y1[k], y2[k] (k = 0..n) and x[k] (FS), v[k] (k < n).

        y1[k+1] - y1[k] = a1*VREF*x[k] - b1*VREF*v[k] + c1
        y2[k+1] - y2[k] = a2*y1[k]     - b2*VREF*v[k] + c2

    coef_err_pct is the larger of |b1/a1 - 1| and |b2/(2*a1*a2) - 1| in %, and
    coef_se_pct the larger of the two ratios' standard errors.
    """
    y1, y2, x, v = map(lambda a: np.asarray(a, dtype=float), (y1, y2, x, v))
    n = len(x)
    if len(v) != n or len(y1) != n + 1 or len(y2) != n + 1 or n < 6:
        raise ValueError("fit needs n >= 6 inputs and n + 1 held values of y1 and y2")
    if not all(np.isfinite(a).all() for a in (y1, y2, x, v)):
        raise ValueError("a held value is not a number")
    ones = np.ones(n)
    c1, cov1 = regress([x * VREF, -VREF * v, ones], np.diff(y1))
    c2, cov2 = regress([y1[:-1], -VREF * v, ones], np.diff(y2))
    a1, b1, a2, b2 = c1[0], c1[1], c2[0], c2[1]
    if min(a1, b1, a2, b2) <= 0:
        raise ValueError(f"a coefficient is not positive: a1={a1:.4g} b1={b1:.4g} a2={a2:.4g} b2={b2:.4g}")
    ratio1, ratio2 = b1 / a1, b2 / (2 * a1 * a2)
    err = 100 * max(abs(ratio1 - 1), abs(ratio2 - 1))

    # propagate the fits' covariances to the two ratios
    rel1 = cov1[1, 1] / b1**2 + cov1[0, 0] / a1**2 - 2 * cov1[0, 1] / (a1 * b1)
    rel2 = cov1[0, 0] / a1**2 + cov2[1, 1] / b2**2 + cov2[0, 0] / a2**2 - 2 * cov2[0, 1] / (a2 * b2)
    se = 100 * max(ratio1 * np.sqrt(max(rel1, 0.0)), ratio2 * np.sqrt(max(rel2, 0.0)))

    # Refuse a small figure that the steps' scatter could have made: with device
    # bypass, a1 moved by 0.5 % between netlists of one circuit.
    if se > SE_MAX_PCT and err < GROSS_PCT:
        raise ValueError(f"the fit's standard error ({se:.3f} %) is too large to judge coef_err_pct ({err:.3f} %)")
    return {"a1": a1, "b1": b1, "a2": a2, "b2": b2, "b1_over_a1": ratio1, "b2_over_2a1a2": ratio2,
            "coef_err_pct": err, "coef_se_pct": se}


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
    # take Q, decided at the start of each cycle, as the v of its phase 2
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
