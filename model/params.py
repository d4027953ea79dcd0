#!/usr/bin/env python3
"""Model parameters from the characterisation decks at one corner."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import coef  # noqa: E402
import noise  # noqa: E402
import settle  # noqa: E402

# ota1_dc.sp's gain pairs (level indices, +0.41 V at 0 to -0.41 V at 12), in its order
OTA1_DC_PAIRS = [(1, 3), (3, 4), (4, 5), (5, 6), (6, 7), (7, 8), (8, 9), (9, 11), (10, 12), (0, 2)]
OTA1_DC_LEVELS = 13
GAIN_AGREE = 1e-3       # largest relative difference between a printed gain and its levels' ratio

MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


# ---- log readers -----------------------------------------------------------------------

def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no file {path}")
    return path.read_text(errors="replace")


def figure(text, name, source):
    """The last value printed as 'name = number' in a log."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*({NUMBER})\s*$", text, re.M)
    if not found:
        raise ValueError(f"{source}: no figure {name}")
    value = float(found[-1])
    if not math.isfinite(value):
        raise ValueError(f"{source}: {name} is not a number")
    return value


def ota1_gain_table(text, source="ota1_dc"):
    """(differential output V, gain dB) for each of ota1_dc's level pairs, sorted by output."""
    levels = {}
    for k, vout, vin in re.findall(rf"^\s*level (\d+): vout ({NUMBER}) vin ({NUMBER})\s*$", text, re.M):
        levels[int(k)] = (float(vout), float(vin))
    gains = {int(k): float(g) for k, g in re.findall(rf"^\s*gain (\d+): ({NUMBER})\s*$", text, re.M)}
    if sorted(levels) != list(range(OTA1_DC_LEVELS)):
        raise ValueError(f"{source}: {len(levels)} level lines; {OTA1_DC_LEVELS} expected")
    if sorted(gains) != list(range(len(OTA1_DC_PAIRS))):
        raise ValueError(f"{source}: {len(gains)} gain lines; {len(OTA1_DC_PAIRS)} expected")
    table = []
    for k, (i, j) in enumerate(OTA1_DC_PAIRS):
        (vo_i, vi_i), (vo_j, vi_j) = levels[i], levels[j]
        if vi_i == vi_j:
            raise ValueError(f"{source}: levels {i} and {j} have the same input")
        ratio = (vo_i - vo_j) / (vi_i - vi_j)
        # check the printed gain against its levels: a garbled line shows here
        if abs(ratio - gains[k]) > GAIN_AGREE * abs(ratio):
            raise ValueError(f"{source}: gain {k} ({gains[k]:g}) differs from its levels' ratio ({ratio:g})")
        if ratio <= 0:
            raise ValueError(f"{source}: gain {k} is not positive ({ratio:g}): the output folds back")
        table.append(((vo_i + vo_j) / 2, 20 * math.log10(ratio)))
    return sorted(table)


def ota2_gain_db(text):
    """OTA2's low-frequency gain: the lower of ota2_ac's two phases."""
    return min(figure(text, "a0_1_db", "ota2_ac"), figure(text, "a0_2_db", "ota2_ac"))


# ---- settling -----------------------------------------------------------------------------

def slew_rate(t90, tau, step):
    """Slew rate S (V/s) of a slew-then-single-pole output from its t90, tau and step V.

    The output slews at S until its error is S*tau, then decays with tau, so
        t90 = tau*(1/u - 1 + ln(10 u)),  u = S*tau/|V|,  0.1 <= u <= 1.
    t90 <= tau*ln 10 shows no slewing: u = 1, the least S that leaves this step
    linear. t90 >= 9*tau is slewing alone: S = 0.9*|V|/t90.
    """
    if tau <= 0 or t90 < 0 or step == 0:
        raise ValueError(f"no slew rate from t90 {t90:g} s, tau {tau:g} s, step {step:g} V")
    ratio = t90 / tau
    if ratio <= math.log(10):
        return abs(step) / tau
    if ratio >= 9:
        return 0.9 * abs(step) / t90

    # bisect 1/u - 1 + ln(10 u) = ratio, falling in u over [0.1, 1]
    low, high = 0.1, 1.0
    for _ in range(100):
        middle = (low + high) / 2
        if 1 / middle - 1 + math.log(10 * middle) > ratio:
            low = middle
        else:
            high = middle
    return (low + high) / 2 * abs(step) / tau


def mean_high_time(t, phase, vdd):
    """Mean width of the whole high pulses of a phase signal (vdd/2 crossings)."""
    ups = settle.edges(t, phase, vdd / 2, True)
    downs = settle.edges(t, phase, vdd / 2, False)
    widths = [downs[downs > up][0] - up for up in ups if (downs > up).any()]
    if len(widths) < 2:
        raise ValueError("fewer than two whole phase pulses in the record")
    return float(np.mean(widths))


def int1_settling(record, vdd):
    """int1_tau_ns, int1_slew_vpns and t_phase_ns from int1_step's record.

    tau comes from the phase that settles later: from t90 to the 0.1 % band a
    single pole takes two decades, so tau = (settle - t90) / (2 ln 10). The slew
    rate comes from phase 2's t90 and step (the full-scale step) with that tau.
    t_phase is the shorter of the mean PH1E and PH2E high times, the windows in
    which settle.py measures.
    """
    t, y, ph1, ph2 = settle.read_columns(record, 3)
    got = settle.measure(t, y, ph1, ph2, vdd, settle.STEP_TIME)
    later = "ph2" if got["settle_ph2_ns"] >= got["settle_ph1_ns"] else "ph1"
    tau_ns = (got[f"settle_{later}_ns"] - got[f"t90_{later}_ns"]) / (2 * math.log(10))
    if tau_ns <= 0:
        raise ValueError(f"int1_step: the {later} settling time is not longer than its t90")
    slew = slew_rate(got["t90_ph2_ns"] * 1e-9, tau_ns * 1e-9, got["step_v"])
    phase_ns = 1e9 * min(mean_high_time(t, ph1, vdd), mean_high_time(t, ph2, vdd))
    return {"int1_tau_ns": tau_ns, "int1_slew_vpns": slew * 1e-9, "t_phase_ns": phase_ns}


# ---- capacitors --------------------------------------------------------------------------

def logical_lines(text):
    """Netlist lines with '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subckt_body(text, name):
    body, inside = [], False
    for line in logical_lines(text):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            if inside or body:
                raise ValueError(f"subcircuit {name} is defined twice")
            inside = True
        elif inside and words[0].lower() == ".ends":
            inside = False
            body.append(None)
        elif inside:
            body.append(line)
    if not body or body[-1] is not None:
        raise ValueError(f"no whole subcircuit {name} in the netlist")
    return body[:-1]


def mim_units(text, plate_a, plate_b):
    """(w, l) in um of each MIM instance of int1_sc between the two nets, either way round."""
    units = []
    for line in subckt_body(text, "int1_sc"):
        words = line.split()
        if len(words) < 4 or not words[0].upper().startswith("X") or words[3] != MIM_MODEL:
            continue
        if {words[1].upper(), words[2].upper()} != {plate_a, plate_b}:
            continue
        values = dict(re.findall(rf"(\w+)\s*=\s*({NUMBER})", " ".join(words[4:])))
        if "w" not in values or "l" not in values or float(values.get("mult", 1)) != 1 or float(values.get("m", 1)) != 1:
            raise ValueError(f"int1_sc: unit {words[0]} without plain w and l")
        units.append((float(values["w"]), float(values["l"])))
    return units


def mim_parameters(header_text):
    """(area capacitance F/um^2, width bias um) from the cap parameter file that the header includes."""
    factor = re.search(rf"^\.param\s+corner_factor\s*=\s*({NUMBER})", header_text, re.M | re.I)
    files = re.findall(r"^\.include\s+(\S*parameters_cap_\w+\.spice)", header_text, re.M | re.I)
    if not factor or len(files) != 1:
        raise ValueError("the header names no single cap parameter file and corner_factor")
    text = read_text(files[0])
    values = []
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        found = re.search(rf"^\.param\s+{name}\s*=\s*\{{\s*({NUMBER})\s*\+\s*corner_factor\s*\*\s*({NUMBER})\s*\}}",
                          text, re.M)
        if not found:
            raise ValueError(f"{files[0]}: no {name} of the form {{A+corner_factor*B}}")
        values.append(float(found.group(1)) + float(factor.group(1)) * float(found.group(2)))
    return values[0], values[1] * 1e6


def cs1_farads(netlist_text, header_text):
    """Cs1 per side from its MIM units in the simulated int1_sc.

    Each unit between T1P and S1P (T1N and S1N) is C = ca*(w + dw)*(l + dw), the
    kit's MIM model, with ca and dw from the cap parameter file of the corner's
    header; the two sides are averaged.
    """
    area, bias = mim_parameters(header_text)
    sides = [mim_units(netlist_text, "T1P", "S1P"), mim_units(netlist_text, "T1N", "S1N")]
    if not sides[0] or len(sides[0]) != len(sides[1]):
        raise ValueError(f"int1_sc: Cs1 has {len(sides[0])} and {len(sides[1])} units a side")
    return float(np.mean([sum(area * (w + bias) * (l + bias) for w, l in side) for side in sides]))


def vref_volts(interface_text):
    levels = {}
    for name in ("vrefp_v", "vrefn_v"):
        found = re.search(rf"^\.param\s+{name}\s*=\s*({NUMBER})\s*$", interface_text, re.M)
        if not found:
            raise ValueError(f"interface.sp: no {name}")
        levels[name] = float(found.group(1))
    return levels["vrefp_v"] - levels["vrefn_v"]


# ---- the parameter set --------------------------------------------------------------------

def noise_figures(record, instance):
    frequency, vectors = noise.read_record(record)
    return noise.figures(frequency, *noise.split_generators(vectors, instance))


def characterise(folder, netlist, header, corner, temp, vdd, with_noise):
    """Every parameter of the model as (name, value) pairs, ota1_gain once for each point."""
    folder = Path(folder)
    pairs = [("corner", corner), ("temp_c", temp)]

    loop = coef.analyse(folder / "coef.txt", vdd)
    pairs += [(name, loop[name]) for name in ("a1", "b1", "a2", "b2")]

    for volts, decibels in ota1_gain_table(read_text(folder / "ota1_dc.log")):
        pairs.append(("ota1_gain", (volts, decibels)))
    pairs.append(("ota2_a0_db", ota2_gain_db(read_text(folder / "ota2_ac.log"))))
    swing = read_text(folder / "ota_swing.log")
    for name in ("ota1_swing_v", "ota2_swing_v"):
        pairs.append((name, figure(swing, name, "ota_swing")))

    pairs += list(int1_settling(folder / "y1.txt", vdd).items())
    comparator = read_text(folder / "cmp_ofs.log")
    pairs.append(("cmp_offset_mv", figure(comparator, "vos_mv", "cmp_ofs")))
    pairs.append(("cmp_hysteresis_mv", figure(comparator, "hyst_mv", "cmp_ofs")))

    if with_noise:
        ota1 = noise_figures(folder / "ota1_noise.txt", "xota1")
        ota2 = noise_figures(folder / "ota2_noise.txt", "xota2")
        pairs += [("ota1_thermal_uv", ota1["thermal_uv"]), ("ota1_flicker_uv", ota1["flicker_uv"]),
                  ("ota2_thermal_uv", ota2["thermal_uv"]), ("ota2_flicker_uv", ota2["flicker_uv"])]

    pairs.append(("cs1_f", cs1_farads(read_text(netlist), read_text(header))))
    pairs.append(("vref_v", vref_volts(read_text(ROOT / "benches" / "interface.sp"))))
    return pairs


def write_params(path, pairs):
    lines = ["# model parameters, written by model/params.py from the characterisation decks"]
    for name, value in pairs:
        if name == "ota1_gain":
            lines.append(f"ota1_gain {value[0]:.6f} {value[1]:.4f}")
        elif isinstance(value, str):
            lines.append(f"{name} {value}")
        else:
            lines.append(f"{name} {value:.6g}")
    Path(path).write_text("\n".join(lines) + "\n")


def figures(pairs):
    """The parameters as 'par_NAME = value' lines (Cs1 in pF, the gain table numbered)."""
    out, point = [], 0
    for name, value in pairs:
        if name == "corner":
            continue
        if name == "ota1_gain":
            out.append(f"par_ota1_gain{point}_v = {value[0]:.6f}")
            out.append(f"par_ota1_gain{point}_db = {value[1]:.4f}")
            point += 1
        elif name == "cs1_f":
            out.append(f"par_cs1_pf = {value * 1e12:.6g}")
        else:
            out.append(f"par_{name} = {value:.6g}")
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description="docsdm model parameters from the characterisation decks")
    parser.add_argument("--dir", required=True, help="the folder in which the decks ran")
    parser.add_argument("--netlist", required=True, help="the simulated cells' netlist")
    parser.add_argument("--header", required=True, help="the corner's model header")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--temp", type=float, required=True)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--noise", action="store_true", help="read the ota1_noise records too")
    parser.add_argument("--out", default=None, help="parameter file (default DIR/params.txt)")
    args = parser.parse_args(argv)
    try:
        pairs = characterise(args.dir, args.netlist, args.header, args.corner, args.temp, args.vdd, args.noise)
    except ValueError as error:
        print(f"params.py: {error}", file=sys.stderr)
        return 1
    out = Path(args.out) if args.out else Path(args.dir) / "params.txt"
    write_params(out, pairs)
    print(f"params.py: wrote {out}")
    for line in figures(pairs):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
