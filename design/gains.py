#!/usr/bin/env python3
"""Low-swing gain search and exact-transfer check of docsdm's Boser-Wooley loop.

The loop, normalised to the reference step (0.5 V differential, v = +-1):

    y1[n+1] = y1[n] + a1*(x[n] - v[n])
    y2[n+1] = y2[n] + a2*y1[n] - b2*v[n]
    v[n]    = sign(y2[n])

with a1 = b1 = Cs1/Ci1 (Cs1 is also the DAC capacitor), a2 = Cs2/Ci2, b2 = Cd2/Ci2.

Search (default): the comparator sees only the sign of y2, so for every gain set
with b2 = 2*a1*a2 the bit sequence is the same; with w1 = y1/a1 and
u2 = y2/(a1*a2), one run of the normalised loop

    w1[n+1] = w1[n] + x[n] - v[n]
    u2[n+1] = u2[n] + w1[n] - 2*v[n]

gives every set's swings: peak|y1| = a1*max|w1| and peak|y2| = a1*a2*max|u2|.
The search walks the integer unit counts (2..16 a capacitor) and keeps the sets
that meet the rules of the architecture (section 2):
  - exact transfers: n_d2*n_i1 = 2*n_s1*n_s2;
  - 0.2 V <= peak|y2| <= 0.4 V differential;
  - OTA2 feedback factor >= 1/3: n_s2 + n_d2 <= 2*n_i2;
  - Cs1 = 1 pF and Cs1 + Ci1 <= 6 pF per side: n_i1 <= 5*n_s1;
  - int1's counts even (one centre for the common-centroid array);
then picks the least peak|y1|, and among those the fewest int2 units, then
the fewest int1 units. Swings are taken over a -3 dBFS 1.5 kHz sine and DC
inputs from -0.5 to +0.5 FS.

Check (--check): reads the unit counts from cells/int1_sc.spice and
cells/int2_sc.spice, recomputes STF and NTF with exact rational arithmetic and
exits non-zero unless they are exactly z^-2 and (1 - z^-1)^2.
"""

import argparse
import math
import re
import sys
from fractions import Fraction
from pathlib import Path

FS_HZ = 2.56e6
VREF_DIFF = 0.5          # V differential: one unit of the normalised loop
SWING_MAX = 0.4          # V differential: OTAs linear up to here at 1.62 V
SWING2_MIN = 0.2         # V differential: comparator input >= 20x its 10 mV budget
UNITS = range(2, 17)
CYCLES = 8192            # per input; the sine's period is 1707 cycles

ROOT = Path(__file__).resolve().parent.parent


def normalised_peaks(x):
    """Run the normalised loop on input sequence x (in FS units); return (max|w1|, max|u2|)."""
    w1 = u2 = 0.0
    p1 = p2 = 0.0
    for xn in x:
        v = 1.0 if u2 >= 0 else -1.0
        w1, u2 = w1 + xn - v, u2 + w1 - 2.0 * v
        p1, p2 = max(p1, abs(w1)), max(p2, abs(u2))
    return p1, p2


def loop_bits(x, a1, a2, b2, y1=0.0, y2=0.0):
    """Bits (1 for v = +1) of the ideal loop with gains a1 = b1, a2, b2 for input x (FS)."""
    bits = []
    for xn in x:
        v = 1.0 if y2 >= 0 else -1.0
        bits.append(1 if v > 0 else 0)
        y1, y2 = y1 + a1 * (xn - v), y2 + a2 * y1 - b2 * v
    return bits


def stimuli():
    """The -3 dBFS 1.5 kHz sine and DC inputs -0.5..+0.5 FS in steps of 0.05."""
    amp = 10 ** (-3 / 20)
    sine = [amp * math.sin(2 * math.pi * 1.5e3 * n / FS_HZ) for n in range(CYCLES)]
    yield "sine -3 dBFS 1.5 kHz", sine
    for k in range(-10, 11):
        yield f"dc {k * 0.05:+.2f} FS", [k * 0.05] * CYCLES


def search():
    w1max = u2max = 0.0
    for _, x in stimuli():
        p1, p2 = normalised_peaks(x)
        w1max, u2max = max(w1max, p1), max(u2max, p2)
    best = None
    for n_s1 in UNITS:
        for n_i1 in UNITS:
            if n_s1 % 2 or n_i1 % 2 or n_i1 > 5 * n_s1:
                continue
            a1 = Fraction(n_s1, n_i1)
            for n_s2 in UNITS:
                for n_i2 in UNITS:
                    num = 2 * n_s1 * n_s2
                    if num % n_i1:
                        continue
                    n_d2 = num // n_i1
                    if n_d2 not in UNITS or n_s2 + n_d2 > 2 * n_i2:
                        continue
                    a2 = Fraction(n_s2, n_i2)
                    y1 = float(a1) * w1max * VREF_DIFF
                    y2 = float(a1 * a2) * u2max * VREF_DIFF
                    if not (SWING2_MIN <= y2 <= SWING_MAX and y1 <= SWING_MAX):
                        continue
                    key = (round(y1, 9), n_s2 + n_d2 + n_i2, n_s1 + n_i1)
                    if best is None or key < best[0]:
                        best = (key, dict(n_s1=n_s1, n_i1=n_i1, n_s2=n_s2, n_d2=n_d2, n_i2=n_i2, y1=y1, y2=y2))
    if best is None:
        raise SystemExit("gains: no gain set meets the rules")
    return best[1], w1max, u2max


# ---- exact check on the netlists ----------------------------------------------------

def _polymul(p, q):
    out = [Fraction(0)] * (len(p) + len(q) - 1)
    for i, a in enumerate(p):
        for j, b in enumerate(q):
            out[i + j] += a * b
    return out


def _trim(p):
    p = list(p)
    while len(p) > 1 and p[-1] == 0:
        p.pop()
    return p


def transfers(a1, b1, a2, b2):
    """STF and NTF of the loop as (numerator, denominator) polynomials in z^-1.

    The comparator's gain k is free (it sees only the sign of y2); the transfers are
    written with the k that zeroes the z^-1 term of the denominator, k = 2/b2:
        P(z)  = (1 - z^-1)^2 + k*b2*z^-1*(1 - z^-1) + k*a2*b1*z^-2
        STF   = k*a1*a2*z^-2 / P,   NTF = (1 - z^-1)^2 / P
    """
    if b2 == 0:
        raise ValueError("b2 is zero: the second integrator has no DAC capacitor")
    k = Fraction(2) / b2
    d = [Fraction(1), Fraction(-1)]
    d2 = _polymul(d, d)
    p = [Fraction(0)] * 3
    for i, c in enumerate(d2):
        p[i] += c
    for i, c in enumerate(_polymul([0, k * b2], d)):
        p[i] += c
    p[2] += k * a2 * b1
    stf = ([Fraction(0), Fraction(0), k * a1 * a2], _trim(p))
    ntf = (d2, _trim(p))
    return stf, ntf


def is_target(stf, ntf):
    one = [Fraction(1)]
    return (_trim(stf[0]) == [0, 0, 1] and stf[1] == one
            and _trim(ntf[0]) == [1, -2, 1] and ntf[1] == one)


def _show(poly):
    """A polynomial in z^-1 as text, e.g. '1 - 2 z^-1 + z^-2'."""
    terms = [f"{c}" + ("" if i == 0 else " z^-1" if i == 1 else f" z^-{i}") for i, c in enumerate(poly) if c != 0]
    return " + ".join(terms).replace("+ -", "- ") or "0"


UNIT_LINE = re.compile(r"(?im)^(x\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\b(.*)$")


def read_units(path, names):
    """Count the unit MIM capacitors of each named capacitor in a netlist.

    Units are instances named XC<name><p|n>_u<k>, e.g. XCs1p_u1. Every unit of a
    netlist must have the same w and l (one unit size), both sides the same count.
    Returns {name: count}.
    """
    text = Path(path).read_text()
    sizes, counts = set(), {}
    for inst, _, _, rest in UNIT_LINE.findall(text):
        m = re.fullmatch(r"xc(\w+?)([pn])_u(\d+)", inst, re.I)
        if not m:
            raise ValueError(f"{path}: MIM instance {inst} is not named XC<cap><p|n>_u<k>")
        params = dict(re.findall(r"(\w+)\s*=\s*(\S+)", rest))
        if "w" not in params or "l" not in params:
            raise ValueError(f"{path}: {inst} has no w or l")
        sizes.add((params["w"], params["l"]))
        key = (m[1].lower(), m[2].lower())
        counts[key] = counts.get(key, 0) + 1
    if len(sizes) > 1:
        raise ValueError(f"{path}: unit capacitors of more than one size: {sorted(sizes)}")
    found = {}
    for name in names:
        p, n = counts.get((name, "p"), 0), counts.get((name, "n"), 0)
        if p == 0 or n == 0:
            raise ValueError(f"{path}: capacitor {name} is missing on the {'p' if p == 0 else 'n'} side (no XC{name}{'p' if p == 0 else 'n'}_u* units)")
        if p != n:
            raise ValueError(f"{path}: capacitor {name} has {p} units on the p side and {n} on the n side")
        found[name] = p
    return found


def check(cells_dir):
    int1 = read_units(Path(cells_dir) / "int1_sc.spice", ["s1", "i1"])
    int2 = read_units(Path(cells_dir) / "int2_sc.spice", ["s2", "d2", "i2"])
    a1 = Fraction(int1["s1"], int1["i1"])
    b1 = a1  # Cs1 is also int1's DAC capacitor
    a2 = Fraction(int2["s2"], int2["i2"])
    b2 = Fraction(int2["d2"], int2["i2"])
    stf, ntf = transfers(a1, b1, a2, b2)
    print(f"units: Cs1 {int1['s1']}, Ci1 {int1['i1']}; Cs2 {int2['s2']}, Cd2 {int2['d2']}, Ci2 {int2['i2']}")
    print(f"a1 = b1 = {a1}, a2 = {a2}, b2 = {b2}")
    print(f"STF = ({_show(stf[0])}) / ({_show(stf[1])}),  NTF = ({_show(ntf[0])}) / ({_show(ntf[1])})")
    return is_target(stf, ntf)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--check", action="store_true", help="check the netlists' unit counts")
    parser.add_argument("--cells", default=str(ROOT / "cells"), help="folder of int1_sc.spice and int2_sc.spice")
    args = parser.parse_args(argv)
    if args.check:
        try:
            ok = check(args.cells)
        except (OSError, ValueError) as error:
            print(f"gains --check: FAIL: {error}")
            return 2
        print("gains --check: " + ("PASS: STF = z^-2, NTF = (1 - z^-1)^2 exactly" if ok else "FAIL: the transfers are not the targets"))
        return 0 if ok else 1
    chosen, w1max, u2max = search()
    print(f"normalised loop: max|y1|/a1 = {w1max:.3f}, max|y2|/(a1*a2) = {u2max:.3f} (units of 0.5 V)")
    c = chosen
    print(f"Cs1 = {c['n_s1']}, Ci1 = {c['n_i1']} units; Cs2 = {c['n_s2']}, Cd2 = {c['n_d2']}, Ci2 = {c['n_i2']} units")
    print(f"a1 = b1 = {Fraction(c['n_s1'], c['n_i1'])}, a2 = {Fraction(c['n_s2'], c['n_i2'])}, b2 = {Fraction(c['n_d2'], c['n_i2'])}")
    print(f"peak |y1| = {c['y1']:.3f} V, peak |y2| = {c['y2']:.3f} V differential (textbook 0.5/0.5: {0.5 * w1max * VREF_DIFF:.3f} V, {0.25 * u2max * VREF_DIFF:.3f} V)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
