#!/usr/bin/env python3
"""Figures of docsdm's bitstream: the measurement code of mod_dc and mod_sine.

A deck writes (ngspice wrdata) the columns time, BS, RUN and CLK into a file;
this script samples BS at each falling CLK edge after RUN rises (mid-cycle: the
comparator decided at the rising edge, so v[n] is settled), and computes:

  dc:   err_pctfs = 100 * |m - dcin|, where m is the triangular-weighted mean of
        the 128 bits (+-1) that follow `settle` cycles, and dcin the input in FS.
  sine: gain_err_pctfs = 100 * |A/A_in - 1| (a gain error in % of full scale):
        the bits (+-1) after `settle` cycles are filtered by the same 128-tap
        triangle, DC and the fundamental at the known frequency are fitted by
        least squares over the valid outputs, and the fitted amplitude is divided
        by the triangle's gain at that frequency (R1: magnitude only).

FS is 0.5 V differential, so v = +-1 spans +-1 FS.
"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

NTRI = 128


def triangle(n=NTRI):
    """The n-tap triangular weights (two length-n/2 boxcars convolved), summing to 1."""
    if n < 2 or n % 2:
        raise ValueError("the triangle needs an even length of 2 or more")
    w = np.array([min(k + 1, n - k) for k in range(n)], dtype=float)
    return w / w.sum()


def triangle_gain(f_norm, n=NTRI):
    """|H(f)| of the triangle at frequency f_norm (cycles per sample)."""
    w = triangle(n)
    k = np.arange(n)
    return abs(np.sum(w * np.exp(-2j * np.pi * f_norm * k)))


def as_bits(bits):
    """Check that a record is binary and map it to +-1 (1 -> +1, 0 -> -1)."""
    b = np.asarray(bits, dtype=float)
    if b.ndim != 1 or b.size == 0:
        raise ValueError("the bit record is empty")
    if not np.all((b == 0) | (b == 1)):
        raise ValueError("the bit record is not binary (0/1)")
    return 2 * b - 1


def dc_mean(bits, settle=32, n=NTRI):
    """Triangular-weighted mean of the n bits that follow `settle` bits, in FS (+-1)."""
    v = as_bits(bits)
    if v.size < settle + n:
        raise ValueError(f"the record has {v.size} bits; {settle} + {n} are needed")
    return float(np.dot(triangle(n), v[settle:settle + n]))


def dc_error_pctfs(bits, dcin, settle=32, n=NTRI):
    return 100.0 * abs(dc_mean(bits, settle, n) - dcin)


def sine_amplitude(bits, f_norm, settle=32, count=256, n=NTRI):
    """Least-squares amplitude (FS) of the fundamental at f_norm in the triangle-filtered bits."""
    v = as_bits(bits)
    if v.size < settle + count:
        raise ValueError(f"the record has {v.size} bits; {settle} + {count} are needed")
    if count < n + 8:
        raise ValueError(f"{count} bits leave too few outputs of the {n}-tap triangle")
    seg = v[settle:settle + count]
    y = np.convolve(seg, triangle(n), mode="valid")      # count - n + 1 outputs
    k = np.arange(y.size)
    basis = np.column_stack([np.ones_like(k, dtype=float), np.cos(2 * np.pi * f_norm * k), np.sin(2 * np.pi * f_norm * k)])
    coef, *_ = np.linalg.lstsq(basis, y, rcond=None)
    return float(math.hypot(coef[1], coef[2]) / triangle_gain(f_norm, n))


def sine_gain_error_pct(bits, amp, f_norm, settle=32, count=256):
    """Signed gain error in % (of full scale): 100 * (A/amp - 1)."""
    if amp <= 0:
        raise ValueError("the input amplitude must be positive")
    return 100.0 * (sine_amplitude(bits, f_norm, settle, count) / amp - 1.0)


# ---- reading a deck's record ------------------------------------------------------------

def read_record(path):
    """Read an ngspice wrdata file of time, BS, RUN, CLK (pairs of columns); return arrays."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no record {path}")
    rows = []
    for number, line in enumerate(path.read_text().split("\n"), 1):
        if not line.strip():
            continue
        try:
            rows.append([float(word) for word in line.split()])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None
    if not rows or any(len(r) != len(rows[0]) for r in rows):
        raise ValueError(f"{path}: empty or ragged record")
    data = np.array(rows)
    if data.shape[1] < 6:
        raise ValueError(f"{path}: {data.shape[1]} columns; time/BS, time/RUN, time/CLK are needed")
    return data[:, 0], data[:, 1], data[:, 3], data[:, 5]


def sample_bits(t, bs, run, clk, vdd):
    """Bits of BS at each falling CLK crossing of vdd/2 after RUN first rises above vdd/2."""
    half = vdd / 2
    high = run > half
    if not high.any():
        raise ValueError("RUN never rises: the modulator never left reset")
    t_run = t[np.argmax(high)]
    falls = np.nonzero((clk[:-1] >= half) & (clk[1:] < half))[0]
    times = [t[i] + (t[i + 1] - t[i]) * (clk[i] - half) / (clk[i] - clk[i + 1]) for i in falls]
    times = [x for x in times if x > t_run]
    if not times:
        raise ValueError("no clock edge after RUN")
    levels = np.interp(times, t, bs)
    if np.any((levels > 0.2 * vdd) & (levels < 0.8 * vdd)):
        raise ValueError("BS is between the rails at a sampling instant")
    return (levels > half).astype(int), t_run


def main(argv=None):
    parser = argparse.ArgumentParser(description="docsdm bitstream figures")
    parser.add_argument("mode", choices=["dc", "sine"])
    parser.add_argument("--record", default="bs.txt", help="wrdata file (relative to $SIGNOFF_DIR if set)")
    parser.add_argument("--vdd", type=float, default=None)
    parser.add_argument("--dcin", type=float, default=None)
    parser.add_argument("--amp", type=float, default=10 ** (-3 / 20), help="input amplitude in FS")
    parser.add_argument("--fnorm", type=float, default=1 / 256, help="input frequency / fs")
    parser.add_argument("--settle", type=int, default=32)
    parser.add_argument("--count", type=int, default=256)
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
    try:
        bits, t_run = sample_bits(*read_record(folder / args.record), vdd)
        print(f"t_run_us = {t_run * 1e6:.4f}")
        print(f"bits_after_run = {len(bits)}")
        if args.mode == "dc":
            dcin = args.dcin if args.dcin is not None else float(os.environ["SIGNOFF_DCIN"])
            m = dc_mean(bits, args.settle)
            print(f"dc_mean_fs = {m:.6f}")
            print(f"err_pctfs = {100 * abs(m - dcin):.4f}")
        else:
            err = sine_gain_error_pct(bits, args.amp, args.fnorm, args.settle, args.count)
            print(f"amp_fs = {args.amp * (1 + err / 100):.6f}")
            print(f"gain_err_signed_pct = {err:.4f}")
            print(f"gain_err_pctfs = {abs(err):.4f}")
    except (ValueError, KeyError) as error:
        print(f"Error: bitstream {args.mode}: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
