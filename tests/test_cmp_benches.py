"""Known-answer tests of the measurement code in the cmp benches.

benches/cmp_res.sp is run with tests/cases/cmp_standin.sp, ideal sources whose
Q edges come at chosen delays after CLK, in place of the cell. ngspice must be
installed: a missing one fails.
"""
from test_clkgen_benches import run_bench, standin

import pytest


def test_res_known_answer(tmp_path):
    f, log = run_bench("cmp_res.sp", standin("cmp_standin.sp"), tmp_path)
    assert "ERROR" not in log, log[-2000:]
    assert f["t_res_ns"] == pytest.approx(3.0, abs=0.02)
    assert f["idd_ua"] == pytest.approx(2.0, rel=0.02)


def test_res_worst_of_rising_q(tmp_path):
    # the other order: rising Q is now the slower
    s = standin("cmp_standin.sp", dfall="1.5n", drise="4n")
    f, log = run_bench("cmp_res.sp", s, tmp_path)
    assert f["t_res_ns"] == pytest.approx(4.0, abs=0.02)


def test_res_q_one_cycle_late_fails(tmp_path):
    # every decision lands a cycle late (Q wrong after each evaluation)
    s = standin("cmp_standin.sp", tc3="{tclk/2 + 0.5n + 3*tclk}")
    f, log = run_bench("cmp_res.sp", s, tmp_path)
    assert "ERROR" in log
    assert "t_res_ns" not in f


def test_res_q_stuck_fails(tmp_path):
    s = standin("cmp_standin.sp", line_q=(
        "VQ Q VSS PULSE({vdd} 0 {tc3+dfall-0.25n} 0.5n 0.5n {tclk+drise-dfall-0.5n} {2*tclk})",
        "VQ Q VSS {vdd}"))
    f, log = run_bench("cmp_res.sp", s, tmp_path)
    assert "ERROR" in log
    assert "t_res_ns" not in f and "idd_ua" not in f
