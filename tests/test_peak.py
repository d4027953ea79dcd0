"""model/peak.py: sampled input, held y1 and the peak of |y1| for model_agree."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import peak  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 1.8
T = 1 / 2.56e6
RUN_CYCLE = 5       # RUN rises 2 ns before this cycle's phase 1


def held_value(n):
    return 0.2 * np.sin(0.7 * n) + 0.01 * n


def x_of(t):
    return 0.3 * np.sin(2 * np.pi * t / (16 * T)) + 0.01


def record(cycles=12, dt=0.25e-9):
    """PH1E high from 3.5 to 193.5 ns into each cycle (1 ns edges); y1 overshoots by 20 mV in
    phase 2 and dips by 50 mV early in phase 1, then holds held_value(n) after cycle n; x
    takes a 5 mV kick from 192.5 to 196 ns, as the opening switch gives it."""
    t = np.arange(0, cycles * T, dt)
    into = t % T
    cycle = (t // T).astype(int)
    ph1e = VDD * np.clip(np.minimum(into - 3e-9, 194e-9 - into) / 1e-9, 0, 1)
    run = np.where(t > RUN_CYCLE * T + 1e-9, VDD, 0.0)
    y1 = np.zeros_like(t)
    n_done = cycle - RUN_CYCLE - 1                    # the last cycle whose phase 2 is over
    phase1 = into < 196e-9
    holding = phase1 & (n_done >= 0)
    y1[holding] = held_value(n_done[holding])
    y1[holding & (into < 50e-9)] -= 0.05
    updating = ~phase1 & (cycle >= RUN_CYCLE)
    y1[updating] = held_value(cycle[updating] - RUN_CYCLE) + 0.02
    x = x_of(t) + np.where((into > 192.5e-9) & (into < 196e-9), 0.005, 0.0)
    return t, y1, x, ph1e, run


def test_samples_known_answer():
    x, y1 = peak.held_samples(*record(), VDD)
    n = np.arange(x.size)
    assert x.size == 12 - RUN_CYCLE
    assert y1.size == x.size - 1
    # x 5 ns before PH1E's falling edge of cycle n, y1 as held in the phase 1 after it
    assert x == pytest.approx(x_of((RUN_CYCLE + n) * T + 188.5e-9), abs=1e-6)
    assert y1 == pytest.approx(held_value(n[:-1]), abs=1e-6)


def test_run_inside_phase_1_starts_that_cycle():
    # RUN 10 ns into cycle 5's phase 1 (PH1E rose at 3.5 ns): cycle 5 still integrates
    t, y1, x, ph1e, run = record()
    late = np.where(t > RUN_CYCLE * T + 10e-9, VDD, 0.0)
    got, held = peak.held_samples(t, y1, x, ph1e, late, VDD)
    assert got == pytest.approx(peak.held_samples(t, y1, x, ph1e, run, VDD)[0], abs=1e-12)
    # RUN after phase 1 has ended leaves that cycle out
    after = np.where(t > RUN_CYCLE * T + 200e-9, VDD, 0.0)
    got, _ = peak.held_samples(t, y1, x, ph1e, after, VDD)
    assert got[0] == pytest.approx(x_of((RUN_CYCLE + 1) * T + 188.5e-9), abs=1e-6)


def test_x_at_the_edge_would_take_its_kick():
    t, y1, x, ph1e, run = record()
    got, _ = peak.held_samples(t, y1, x, ph1e, run, VDD)
    n = np.arange(got.size)
    at_edge = np.interp((RUN_CYCLE + n) * T + 193.5e-9, t, x)
    assert np.min(at_edge - got) > 0.003


def test_y2_is_held_like_y1():
    t, y1, x, ph1e, run = record()
    _, held1, held2 = peak.held_samples(t, y1, x, ph1e, run, VDD, -2 * y1)
    assert held2 == pytest.approx(-2 * held1, abs=1e-9)


def test_wrong_edge_or_cycle_differs():
    x, y1 = peak.held_samples(*record(), VDD)
    n = np.arange(y1.size)
    # rising edge, phase-2 end, early phase 1 and the cycle before each give other values
    assert np.max(np.abs(x - x_of((RUN_CYCLE + np.arange(x.size)) * T + 3.5e-9))) > 0.02
    assert np.min(np.abs(y1 - (held_value(n) + 0.02))) > 0.015
    assert np.min(np.abs(y1 - (held_value(n) - 0.05))) > 0.04
    assert np.max(np.abs(y1[1:] - held_value(n[:-1]))) > 0.05


def test_sample_needs_the_y2_column(tmp_path):
    t, y1, x, ph1e, run = record()
    columns = [t, y1, t, x, t, ph1e, t, run]
    np.savetxt(tmp_path / "four.txt", np.column_stack(columns))
    outputs = ["--x", tmp_path / "x.txt", "--y1", tmp_path / "y1.txt", "--y2", tmp_path / "y2.txt"]
    assert peak.main(["sample", "--record", str(tmp_path / "four.txt"), "--vdd", str(VDD),
                      *map(str, outputs)]) == 1
    np.savetxt(tmp_path / "five.txt", np.column_stack(columns + [t, 0.5 * y1]))
    assert peak.main(["sample", "--record", str(tmp_path / "five.txt"), "--vdd", str(VDD),
                      *map(str, outputs)]) == 0
    assert peak.read_cycles(tmp_path / "y2.txt") == pytest.approx(0.5 * peak.read_cycles(tmp_path / "y1.txt"))


def test_no_run_or_short_record_fails():
    t, y1, x, ph1e, run = record()
    with pytest.raises(ValueError, match="RUN never rises"):
        peak.held_samples(t, y1, x, ph1e, 0 * run, VDD)
    short = t < (RUN_CYCLE + 0.6) * T
    with pytest.raises(ValueError, match="fewer than two"):
        peak.held_samples(t[short], y1[short], x[short], ph1e[short], run[short], VDD)


def test_peak_picks_the_larger_magnitude_in_both_orders():
    values = np.zeros(300)
    values[40], values[200] = 0.30, -0.35
    assert peak.peak(values) == (pytest.approx(0.35), 200)
    values[40], values[200] = -0.35, 0.30
    assert peak.peak(values) == (pytest.approx(0.35), 40)


def test_peak_leaves_out_the_settling_cycles():
    values = np.full(300, 0.1)
    values[31] = 0.9
    values[288] = 0.8
    assert peak.peak(values, skip=32, count=256) == (pytest.approx(0.1), 32)
    with pytest.raises(ValueError, match="cycles"):
        peak.peak(values[:287], skip=32, count=256)


def test_agreement_known_answer_and_factor_two():
    tr = np.full(300, 0.3)
    got, _ = peak.agreement(tr, np.full(300, 0.33))
    assert got["agree_pct"] == pytest.approx(10.0)
    assert got["y1_peak_tr_v"] == pytest.approx(0.3) and got["y1_peak_model_v"] == pytest.approx(0.33)
    got, _ = peak.agreement(tr, np.full(300, -0.6))
    assert got["agree_pct"] == pytest.approx(100.0)
    got, _ = peak.agreement(tr, np.full(300, 0.15))
    assert got["agree_pct"] == pytest.approx(50.0)
    with pytest.raises(ValueError, match="never leaves zero"):
        peak.agreement(np.zeros(300), tr)


def test_cycle_files(tmp_path):
    peak.write_cycles(tmp_path / "y.txt", [0.1, -0.2, 0.3])
    assert peak.read_cycles(tmp_path / "y.txt") == pytest.approx([0.1, -0.2, 0.3])
    with pytest.raises(ValueError, match="cycle 3 where 2"):
        peak.read_cycles(CASES / "y1_cycles_gap.txt")
    with pytest.raises(ValueError, match="no file"):
        peak.read_cycles(tmp_path / "none.txt")
    (tmp_path / "bad.txt").write_text("0 0.1\n1 x\n")
    with pytest.raises(ValueError, match="not 'n value'"):
        peak.read_cycles(tmp_path / "bad.txt")
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(ValueError, match="no cycles"):
        peak.read_cycles(tmp_path / "empty.txt")
