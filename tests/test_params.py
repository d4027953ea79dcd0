"""model/params.py: the model's parameters from the characterisation decks."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import params  # noqa: E402
import settle  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 1.8


def db(gain):
    return 20 * math.log10(gain)


# ---- ota1_dc's gain table

def test_gain_table_known_answer():
    table = params.ota1_gain_table((CASES / "ota1_dc_standin.log").read_text())
    volts = [v for v, _ in table]
    gains = [g for _, g in table]
    assert volts == pytest.approx([-0.40, -0.35, -0.25, -0.15, -0.05, 0.05, 0.15, 0.25, 0.35, 0.40])
    assert gains == pytest.approx([db(100), db(250), db(1000), db(2000), db(4000),
                                   db(4000), db(2000), db(1000), db(500), db(200)], abs=1e-6)


def scaled_inputs(text, factor):
    out = []
    for line in text.splitlines():
        if line.startswith("level "):
            head, vin = line.rsplit(" vin ", 1)
            line = f"{head} vin {float(vin) * factor:.9g}"
        elif line.startswith("gain "):
            head, gain = line.split(": ")
            line = f"{head}: {float(gain) / factor:.9g}"
        out.append(line)
    return "\n".join(out) + "\n"


def test_gain_table_factor_two():
    text = (CASES / "ota1_dc_standin.log").read_text()
    base = params.ota1_gain_table(text)
    double = params.ota1_gain_table(scaled_inputs(text, 0.5))
    for (v1, g1), (v2, g2) in zip(base, double):
        assert v2 == pytest.approx(v1)
        assert g2 - g1 == pytest.approx(db(2), abs=1e-6)


def test_gain_table_sign_swap_fails():
    text = scaled_inputs((CASES / "ota1_dc_standin.log").read_text(), -1)
    with pytest.raises(ValueError, match="not positive"):
        params.ota1_gain_table(text)


def test_gain_table_garbled_or_missing_fails():
    text = (CASES / "ota1_dc_standin.log").read_text()
    with pytest.raises(ValueError, match="differs"):
        params.ota1_gain_table(text.replace("gain 3: 4000", "gain 3: 2000"))
    with pytest.raises(ValueError, match="level lines"):
        params.ota1_gain_table(text.replace("level 7: vout -0.10 vin -25e-6\n", ""))
    with pytest.raises(ValueError, match="gain lines"):
        params.ota1_gain_table(text.replace("gain 9: 200\n", "gain 9: x\n"))
    with pytest.raises(ValueError, match="level lines"):
        params.ota1_gain_table("")


# ---- printed figures

def test_figure_takes_the_named_value():
    text = "a0_1_db = 70\nxa0_1_db = 1\na0_1_db = 72.5\n"
    assert params.figure(text, "a0_1_db", "t") == 72.5
    with pytest.raises(ValueError, match="no figure"):
        params.figure(text, "a0_2_db", "t")
    with pytest.raises(ValueError, match="no figure"):
        params.figure("a0_2_db = nan\n", "a0_2_db", "t")


def test_ota2_gain_is_the_lower_phase_in_both_orders():
    assert params.ota2_gain_db("a0_1_db = 55.5\na0_2_db = 61\n") == 55.5
    assert params.ota2_gain_db("a0_1_db = 61\na0_2_db = 55.5\n") == 55.5
    with pytest.raises(ValueError):
        params.ota2_gain_db("a0_1_db = 61\n")


# ---- int1's settling

def test_slew_rate_regions():
    tau, step = 10e-9, 0.2
    # linear alone: the least slew rate that leaves the step linear
    assert params.slew_rate(tau * math.log(10), tau, step) == pytest.approx(step / tau)
    assert params.slew_rate(5e-9, tau, -step) == pytest.approx(step / tau)
    # u = 0.5: t90 = tau*(1 + ln 5)
    assert params.slew_rate(tau * (1 + math.log(5)), tau, step) == pytest.approx(0.5 * step / tau, rel=1e-6)
    # slewing alone
    assert params.slew_rate(200e-9, tau, step) == pytest.approx(0.9 * step / 200e-9)
    with pytest.raises(ValueError):
        params.slew_rate(20e-9, 0.0, step)


def step_record(path, slew, tau2, tau1, step=0.2, dip=0.15, y0=-0.3, dt=0.05e-9, ph1_width=190e-9, ph2_width=190e-9):
    """int1_step stand-in: the step's phase 2, 150 ns after the step time, slews at `slew` then settles with tau2; phase 1 dips and recovers with tau1."""
    t0 = settle.STEP_TIME + 150e-9
    t1 = t0 + 195e-9
    t = np.arange(t0 - 0.5e-6, t0 + 0.5e-6, dt)
    ph2 = np.where(((t >= t0) & (t < t0 + ph2_width)) | ((t >= t0 - 390e-9) & (t < t0 - 390e-9 + ph2_width)), VDD, 0.0)
    ph1 = np.where(((t >= t1) & (t < t1 + ph1_width)) | ((t >= t1 - 390e-9) & (t < t1 - 390e-9 + ph1_width)), VDD, 0.0)
    y = np.full_like(t, y0)
    boundary = slew * tau2
    t_slew = max(abs(step) - boundary, 0.0) / slew
    after = t - t0
    error = np.where(after < t_slew, abs(step) - slew * after,
                     min(abs(step), boundary) * np.exp(-(after - t_slew) / tau2))
    in2 = t >= t0
    y[in2] = y0 + math.copysign(1, step) * (abs(step) - error[in2])
    in1 = t >= t1
    y[in1] = y0 + step - math.copysign(dip, step) * np.exp(-(t[in1] - t1) / tau1)
    columns = [t, y, t, ph1, t, ph2]
    np.savetxt(path, np.column_stack(columns))
    return path


def test_settling_known_answer(tmp_path):
    got = params.int1_settling(step_record(tmp_path / "y1.txt", 0.01e9, 10e-9, 4e-9), VDD)
    assert got["int1_tau_ns"] == pytest.approx(10, rel=0.02)
    assert got["int1_slew_vpns"] == pytest.approx(0.01, rel=0.02)
    assert got["t_phase_ns"] == pytest.approx(190, abs=0.2)


def test_settling_factor_two(tmp_path):
    # S*tau/|V| = 0.25 and 0.5: the slew rate is well decided below 1, where t90 hardly depends on it
    a = params.int1_settling(step_record(tmp_path / "a.txt", 0.005e9, 10e-9, 4e-9), VDD)
    b = params.int1_settling(step_record(tmp_path / "b.txt", 0.01e9, 10e-9, 4e-9), VDD)
    c = params.int1_settling(step_record(tmp_path / "c.txt", 0.005e9, 20e-9, 4e-9), VDD)
    assert a["int1_slew_vpns"] == pytest.approx(0.005, rel=0.02)
    assert b["int1_slew_vpns"] == pytest.approx(0.01, rel=0.02)
    # settle.py's final value is the phase's end, where 10 % of the band is still left at 20 ns
    assert c["int1_tau_ns"] == pytest.approx(20, rel=0.05)
    assert c["int1_slew_vpns"] == pytest.approx(0.005, rel=0.05)


def test_settling_negative_step(tmp_path):
    got = params.int1_settling(step_record(tmp_path / "y1.txt", 0.01e9, 10e-9, 4e-9, step=-0.2, y0=0.3), VDD)
    assert got["int1_tau_ns"] == pytest.approx(10, rel=0.02)
    assert got["int1_slew_vpns"] == pytest.approx(0.01, rel=0.02)


def test_settling_later_phase_in_both_orders(tmp_path):
    late2 = params.int1_settling(step_record(tmp_path / "a.txt", 0.01e9, 12e-9, 4e-9), VDD)
    late1 = params.int1_settling(step_record(tmp_path / "b.txt", 0.01e9, 4e-9, 12e-9), VDD)
    assert late2["int1_tau_ns"] == pytest.approx(12, rel=0.02)
    assert late1["int1_tau_ns"] == pytest.approx(12, rel=0.02)


def test_phase_time_is_the_shorter_in_both_orders(tmp_path):
    a = params.int1_settling(step_record(tmp_path / "a.txt", 0.01e9, 10e-9, 4e-9, ph1_width=185e-9), VDD)
    b = params.int1_settling(step_record(tmp_path / "b.txt", 0.01e9, 10e-9, 4e-9, ph2_width=185e-9), VDD)
    assert a["t_phase_ns"] == pytest.approx(185, abs=0.2)
    assert b["t_phase_ns"] == pytest.approx(185, abs=0.2)


def test_settling_missing_record_fails(tmp_path):
    with pytest.raises(ValueError, match="no record"):
        params.int1_settling(tmp_path / "none.txt", VDD)


# ---- Cs1 from the netlist

def header(tmp_path, factor):
    path = tmp_path / "header.spice"
    path.write_text(f"* nokit corner\n.param corner_factor={factor}\n"
                    f".include {CASES / 'parameters_cap_standin.spice'}\n.temp 27\n")
    return path.read_text()


def test_cs1_known_answer(tmp_path):
    netlist = (CASES / "int1_sc_cs1_standin.spice").read_text()
    # two units a side of (10 + 0.2 um)^2 at 2.2 fF/um^2
    assert params.cs1_farads(netlist, header(tmp_path, 1)) == pytest.approx(2 * 2.2e-15 * 10.2**2, rel=1e-9)
    # corner factor 0: (10 + 0.1 um)^2 at 2 fF/um^2
    assert params.cs1_farads(netlist, header(tmp_path, 0)) == pytest.approx(2 * 2e-15 * 10.1**2, rel=1e-9)


def test_cs1_unit_count_matters(tmp_path):
    netlist = (CASES / "int1_sc_cs1_standin.spice").read_text()
    doubled = netlist.replace(".ends int1_sc", "X6 T1P S1P sky130_fd_pr__cap_mim_m3_1 l=10 w=10\n"
                              "X7 T1P S1P sky130_fd_pr__cap_mim_m3_1 l=10 w=10\n"
                              "X8 T1N S1N sky130_fd_pr__cap_mim_m3_1 l=10 w=10\n"
                              "X9 T1N S1N sky130_fd_pr__cap_mim_m3_1 l=10 w=10\n.ends int1_sc")
    assert params.cs1_farads(doubled, header(tmp_path, 1)) == pytest.approx(
        2 * params.cs1_farads(netlist, header(tmp_path, 1)))


def test_cs1_bad_netlist_fails(tmp_path):
    netlist = (CASES / "int1_sc_cs1_standin.spice").read_text()
    with pytest.raises(ValueError, match="units a side"):
        params.cs1_farads(netlist.replace("X5 T1N S1N", "X5 T1N S1X"), header(tmp_path, 1))
    with pytest.raises(ValueError, match="no whole subcircuit"):
        params.cs1_farads(netlist.replace(".ends int1_sc", ""), header(tmp_path, 1))
    with pytest.raises(ValueError, match="cap parameter file"):
        params.cs1_farads(netlist, "* nokit\n.param corner_factor=1\n")


def test_vref():
    assert params.vref_volts(".param vrefp_v = 1.15\n.param vrefn_v = 0.65\n") == pytest.approx(0.5)
    assert params.vref_volts(".param vrefp_v = 0.65\n.param vrefn_v = 1.15\n") == pytest.approx(-0.5)
    with pytest.raises(ValueError):
        params.vref_volts(".param vrefp_v = 1.15\n")


# ---- the parameter file

def test_parameter_file_and_figures(tmp_path):
    pairs = [("corner", "tt"), ("temp_c", 27.0), ("a1", 0.2), ("ota1_gain", (-0.4, 66.0)),
             ("ota1_gain", (0.4, 67.0)), ("cs1_f", 1.0e-12)]
    params.write_params(tmp_path / "p.txt", pairs)
    lines = [line for line in (tmp_path / "p.txt").read_text().splitlines() if not line.startswith("#")]
    assert lines == ["corner tt", "temp_c 27", "a1 0.2", "ota1_gain -0.400000 66.0000",
                     "ota1_gain 0.400000 67.0000", "cs1_f 1e-12"]
    assert params.figures(pairs) == ["par_temp_c = 27", "par_a1 = 0.2", "par_ota1_gain0_v = -0.400000",
                                     "par_ota1_gain0_db = 66.0000", "par_ota1_gain1_v = 0.400000",
                                     "par_ota1_gain1_db = 67.0000", "par_cs1_pf = 1"]

