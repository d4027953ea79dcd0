"""Known-answer tests of the wake bench's measurement code.

benches/wake.sp measures with ngspice control code. Here dsm_core and wake are
replaced by a stand-in of ideal sources (tests/cases/wake_standin.sp), so every
figure has an answer worked out by hand; variants move one level or edge, swap
the OTA that is out, or drop RUN. ngspice must be installed: a missing one fails.
"""
from pathlib import Path

import pytest

import ngspice_run

ROOT = Path(__file__).resolve().parents[1]
TCLK = 1 / 2.56e6


def run_wake(tmp_path, **params):
    text = ngspice_run.set_params((ROOT / "tests" / "cases" / "wake_standin.sp").read_text(), **params)
    stand = tmp_path / "standin.sp"
    stand.write_text(text)
    code, figs, log = ngspice_run.run_deck(ROOT / "benches" / "wake.sp", tmp_path, includes=[stand],
                                           kit_models=False, edit=ngspice_run.strip_cells)
    return code, figs, log


def cycles_to_last_out(check):
    """cm_cycles when the last out-of-band check is at phase-1 end `check`."""
    trun = TCLK / 2 + 0.5e-9 + 34 * TCLK + 10e-9 + 1e-9
    return (check * TCLK - 5e-9 - trun) / TCLK


def test_known_answer(tmp_path):
    code, f, log = run_wake(tmp_path)
    assert code == 0, log[-2000:]
    # OTA1 out until 55*tclk: the check at 55*tclk - 5 ns is the last one out
    assert f["cm_cycles"] == pytest.approx(cycles_to_last_out(55), abs=0.01)
    assert f["cm1_steady_mv"] == pytest.approx(4.0, abs=0.01)
    assert f["cm2_steady_mv"] == pytest.approx(3.0, abs=0.01)
    assert f["cm1_end_mv"] == pytest.approx(4.0, abs=0.01)
    assert f["cm2_end_mv"] == pytest.approx(-3.0, abs=0.01)
    assert f["cm_kick_mv"] == pytest.approx(25.0, abs=0.01)
    assert f["cm_pd_mv"] == pytest.approx(25.0, abs=0.01)
    assert f["vcm_err_mv"] == pytest.approx(5.0, abs=0.01)
    assert f["vocm_err_mv"] == pytest.approx(3.0, abs=0.01)
    assert f["rq_delay_ns"] == pytest.approx(10.0, abs=0.05)
    assert f["run_delay_ns"] == pytest.approx(11.0, abs=0.05)
    assert f["run_cycles_dsm"] == pytest.approx((TCLK / 2 + 34 * TCLK + 11.5e-9 - 1e-6) / TCLK, abs=0.01)
    # IB1 within 1 mV of 0.63 V from 2.9968 us: the check at 8*tclk - 5 ns is the
    # first in, so readiness counts to it
    assert f["ready_cycles"] == pytest.approx((8 * TCLK - 5e-9 - 1e-6) / TCLK, abs=0.01)


def test_still_out_at_the_end_reads_above_the_limit(tmp_path):
    # OTA1 settles 12 mV above VOCM: out at every check, the window's length
    code, f, log = run_wake(tmp_path, cm1_late="12m")
    assert code == 0, log[-2000:]
    assert f["cm_cycles"] > 32
    assert f["cm_cycles"] == pytest.approx(cycles_to_last_out(35 + 47), abs=0.01)
    assert f["cm1_steady_mv"] == pytest.approx(12.0, abs=0.01)


def test_other_ota_and_sign(tmp_path):
    # OTA2 15 mV below VOCM to the end, OTA1 settled early: the same reading as
    # OTA1 out, and the steady figures change places
    code, f, log = run_wake(tmp_path, cm1_early="4m", cm2_late="-15m")
    assert code == 0, log[-2000:]
    assert f["cm_cycles"] == pytest.approx(cycles_to_last_out(35 + 47), abs=0.01)
    assert f["cm1_steady_mv"] == pytest.approx(4.0, abs=0.01)
    assert f["cm2_steady_mv"] == pytest.approx(15.0, abs=0.01)


def test_settles_before_run(tmp_path):
    # OTA1 in band from the start: nothing out after RUN
    code, f, log = run_wake(tmp_path, cm1_early="9m")
    assert code == 0, log[-2000:]
    assert f["cm_cycles"] == 0


def test_slow_rq(tmp_path):
    # wake's flip-flop 20 ns after CLK: both delays move by 10 ns
    code, f, log = run_wake(tmp_path, trq_delay="20n")
    assert f["rq_delay_ns"] == pytest.approx(20.0, abs=0.05)
    assert f["run_delay_ns"] == pytest.approx(21.0, abs=0.05)


def test_run_never_rises_fails(tmp_path):
    code, f, log = run_wake(tmp_path, run_delay="100u")
    assert code != 0
    assert f.get("cm_cycles") == 999
    assert "cm1_steady_mv" not in f
