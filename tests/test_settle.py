"""benches/settle.py: int1's settling in both phases (R2)."""

import math

import numpy as np
import pytest

import settle

VDD = 1.8


def record(tau2, tau1, step=0.2, dip=0.15, y0=-0.3, dt=0.05e-9):
    """Phase 2 from 100 to 290 ns: exponential step; phase 1 from 295 to 485 ns: a dip that recovers."""
    t = np.arange(0, 500e-9, dt)
    ph2 = np.where((t >= 100e-9) & (t < 290e-9), VDD, 0.0)
    ph1 = np.where((t >= 295e-9) & (t < 485e-9), VDD, 0.0)
    y = np.full_like(t, y0)
    in2 = (t >= 100e-9)
    y[in2] = y0 + step * (1 - np.exp(-(t[in2] - 100e-9) / tau2))
    in1 = (t >= 295e-9)
    y[in1] = y0 + step - math.copysign(dip, step) * np.exp(-(t[in1] - 295e-9) / tau1)
    return t, y, ph1, ph2


def test_known_time_constants():
    t, y, ph1, ph2 = record(10e-9, 20e-9)
    got = settle.measure(t, y, ph1, ph2, VDD, 50e-9)
    assert got["settle_ph2_ns"] == pytest.approx(10 * math.log(1000), abs=0.5)
    # final is the value at the phase's end (190 ns in), where 0.15*exp(-190/20) is left
    assert got["settle_ph1_ns"] == pytest.approx(20 * math.log(0.15 / (0.2e-3 + 0.15 * math.exp(-9.5))), abs=0.5)
    assert got["settle_ns"] == pytest.approx(got["settle_ph1_ns"])
    assert got["step_v"] == pytest.approx(0.2, abs=1e-3)


def test_worst_is_picked_in_both_orders():
    a = settle.measure(*record(25e-9, 5e-9), VDD, 50e-9)
    b = settle.measure(*record(5e-9, 25e-9), VDD, 50e-9)
    assert a["settle_ns"] == pytest.approx(a["settle_ph2_ns"]) and a["settle_ph2_ns"] > a["settle_ph1_ns"]
    assert b["settle_ns"] == pytest.approx(b["settle_ph1_ns"]) and b["settle_ph1_ns"] > b["settle_ph2_ns"]


def test_factor_two_and_negative_step():
    a = settle.measure(*record(10e-9, 5e-9), VDD, 50e-9)
    b = settle.measure(*record(20e-9, 5e-9), VDD, 50e-9)
    assert b["settle_ph2_ns"] == pytest.approx(2 * a["settle_ph2_ns"], rel=0.02)
    c = settle.measure(*record(10e-9, 5e-9, step=-0.2), VDD, 50e-9)
    assert c["step_v"] == pytest.approx(-0.2, abs=1e-3)
    assert c["settle_ph2_ns"] == pytest.approx(a["settle_ph2_ns"], abs=0.2)


def test_unsettled_phase_fails():
    with pytest.raises(ValueError, match="not settled"):
        settle.measure(*record(60e-9, 5e-9), VDD, 50e-9)


def test_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(ValueError, match="no record"):
        settle.read_columns(tmp_path / "none.txt", 3)
    (tmp_path / "bad.txt").write_text("0 1 0 1 0 x\n")
    with pytest.raises(ValueError):
        settle.read_columns(tmp_path / "bad.txt", 3)
    assert settle.main(["--record", str(tmp_path / "none.txt"), "--tstep", "1e-7", "--vdd", "1.8"]) == 1


def test_main_prints_settle_ns(tmp_path, capsys):
    t, y, ph1, ph2 = record(10e-9, 20e-9)
    rows = np.column_stack([t, y, t, ph1, t, ph2])
    np.savetxt(tmp_path / "y1.txt", rows)
    assert settle.main(["--record", str(tmp_path / "y1.txt"), "--tstep", "5e-8", "--vdd", "1.8"]) == 0
    out = capsys.readouterr().out
    assert float(out.split("settle_ns = ")[1].split()[0]) == pytest.approx(131.3, abs=0.5)


def test_t90_of_a_known_exponential():
    got = settle.measure(*record(10e-9, 5e-9), VDD, 50e-9)
    assert got["t90_ph2_ns"] == pytest.approx(10 * math.log(10), abs=0.3)
