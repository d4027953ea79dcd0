#!/usr/bin/env python3
"""OTA noise figures from a .noise record."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

OSR = 128
BAND = (10.0, 10e3)
FLICKER = "1overf"


def read_record(path):
    """Frequency and each vector of a wrdata record with names (wr_vecnames, wr_singlescale)."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no record {path}")
    with path.open() as handle:
        names = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise ValueError(f"{path}: unreadable record: {error}") from None
    if len(names) < 2 or names[0] != "frequency":
        raise ValueError(f"{path}: no header line naming frequency and the vectors")
    if data.shape[0] < 10 or data.shape[1] != len(names):
        raise ValueError(f"{path}: {data.shape[1]} columns and {data.shape[0]} rows under {len(names)} names")
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError(f"{path}: frequencies are not positive and rising")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: a density is not a number")
    return frequency, {name: data[:, k] for k, name in enumerate(names) if k > 0}


def split_generators(vectors, instance):
    """Power densities (V^2/Hz) of the instance's 1/f generators and of all its others.

    A generator's vector is a device's vector plus one more name part (id, rg,
    1overf, ...); the device's own vector is their sum and is skipped.
    """
    flicker, white = [], []
    for name, density in vectors.items():
        parts = name.split(".")
        if parts[0] != "onoise" or instance not in parts[1:-1]:
            continue
        if ".".join(parts[:-1]) not in vectors:
            continue
        (flicker if parts[-1] == FLICKER else white).append(density ** 2)
    if not flicker or not white:
        raise ValueError(f"no 1/f and white generators of {instance} in the record")
    return np.sum(flicker, axis=0), np.sum(white, axis=0)


def integrate(frequency, power, low, high):
    """Integral of a power density from low to high, each interval a power law between its points."""
    if low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9) or high <= low:
        raise ValueError(f"band {low:g}-{high:g} Hz is outside the record's {frequency[0]:g}-{frequency[-1]:g} Hz")
    inside = (frequency > low) & (frequency < high)
    f = np.concatenate(([low], frequency[inside], [high]))
    s = np.concatenate(([density_at(frequency, power, low)], power[inside], [density_at(frequency, power, high)]))
    total = 0.0
    for f1, f2, s1, s2 in zip(f[:-1], f[1:], s[:-1], s[1:]):
        if s1 <= 0 or s2 <= 0:
            total += (f2 - f1) * (s1 + s2) / 2
            continue
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def density_at(frequency, power, at):
    """Power density at one frequency, interpolated on log-log axes."""
    if at <= frequency[0]:
        return power[0]
    if at >= frequency[-1]:
        return power[-1]
    k = np.searchsorted(frequency, at) - 1
    f1, f2, s1, s2 = frequency[k], frequency[k + 1], power[k], power[k + 1]
    if s1 <= 0 or s2 <= 0:
        return s1 + (s2 - s1) * (at - f1) / (f2 - f1)
    return s1 * (s2 / s1) ** (math.log(at / f1) / math.log(f2 / f1))


def corner(frequency, flicker, white_floor):
    """Lowest frequency at which the 1/f density falls to the white floor (log-log interpolation)."""
    below = np.nonzero(flicker <= white_floor)[0]
    if below.size == 0:
        raise ValueError("the 1/f density stays above the white floor over the whole record")
    k = below[0]
    if k == 0:
        return frequency[0]
    f1, f2, s1, s2 = frequency[k - 1], frequency[k], flicker[k - 1], flicker[k]
    return f1 * (f2 / f1) ** (math.log(s1 / white_floor) / math.log(s1 / s2))


def figures(frequency, flicker, white):
    """thermal_uv, flicker_uv, white_nv and corner_khz from the two power densities."""
    in_band = (frequency >= BAND[0]) & (frequency <= BAND[1])
    if in_band.sum() < 2:
        raise ValueError("the record has fewer than two points in the band")
    floor = integrate(frequency, white, *BAND) / (BAND[1] - BAND[0])
    return {
        "thermal_uv": 1e6 * math.sqrt(integrate(frequency, white, frequency[0], frequency[-1]) / OSR),
        "flicker_uv": 1e6 * math.sqrt(integrate(frequency, flicker, *BAND)),
        "white_nv": 1e9 * math.sqrt(floor),
        "corner_khz": corner(frequency, flicker, floor) / 1e3,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="OTA noise figures from a .noise record")
    parser.add_argument("--record", required=True, help="wrdata file with named columns")
    parser.add_argument("--instance", required=True, help="the OTA's instance name in the deck (lower case)")
    parser.add_argument("--prefix", default="", help="put before each figure's name")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"reading {folder / args.record} for {args.instance}")
    try:
        frequency, vectors = read_record(folder / args.record)
        flicker, white = split_generators(vectors, args.instance.lower())
        values = figures(frequency, flicker, white)
    except ValueError as error:
        print(f"noise.py: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{args.prefix}{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
