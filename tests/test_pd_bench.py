"""pd bench measurements on a stand-in."""
import re
from pathlib import Path

import pytest

import ngspice_run

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "pd.sp"
STANDIN = ROOT / "tests" / "cases" / "pd_standin.sp"
# dsm and dec replaced by ideal sources (tests/cases/pd_standin.sp): the deck's
# own 10 Mohm leakage from 1.8 V lifts an output driven to v through rout to
# v + (1.8 - v) * rout / (rout + 10 Mohm). A missing ngspice fails.
RLEAK = 10e6
VDD = 1.8


def lifted_mv(level, rout=10e3):
    """An output's reading in mV when driven to `level` through `rout`."""
    return 1000 * (level + (VDD - level) * rout / (rout + RLEAK))


def run_pd(tmp_path, standin_text=None, edit=ngspice_run.strip_cells, **params):
    print(f"pd bench on the stand-in with {params or 'its defaults'}")
    text = STANDIN.read_text() if standin_text is None else standin_text
    text = ngspice_run.set_params(text, **params)
    standin = tmp_path / "standin.sp"
    standin.write_text(text)
    return ngspice_run.run_deck(DECK, tmp_path, includes=[standin], edit=edit)


def test_known_answer(tmp_path):
    code, f, log = run_pd(tmp_path)
    assert code == 0, log[-2000:]
    assert f["ipd_ua"] == pytest.approx(0.4, rel=1e-3)
    assert f["irefp_pd_ua"] == pytest.approx(0.03, rel=1e-3)
    assert f["irefn_pd_ua"] == pytest.approx(0.02, rel=1e-3)
    assert f["iref_pd_ua"] == pytest.approx(0.03, rel=1e-3)
    assert f["vddd_mv"] == pytest.approx(30.0, rel=1e-3)
    assert f["dout_pd_mv"] == pytest.approx(lifted_mv(0), rel=1e-3)
    assert f["dout_wake_mv"] == pytest.approx(lifted_mv(0), rel=1e-3)
    # the receiver's input sits at 1.8 mV: leakage only
    assert 0 < f["irx_pd_na"] < 1
    assert 0 < f["irx_wake_na"] < 1


def test_worst_output_and_reference_one_order(tmp_path):
    # DOUT3 above DVALID, VREFN's current the larger, VREFP's reversed
    code, f, log = run_pd(tmp_path, d3_level="20m", dv_level="10m", irefp="-50n", irefn="80n")
    assert code == 0, log[-2000:]
    assert f["dout_pd_mv"] == pytest.approx(lifted_mv(0.02), rel=1e-3)
    assert f["dout_wake_mv"] == pytest.approx(lifted_mv(0.02), rel=1e-3)
    assert f["irefp_pd_ua"] == pytest.approx(-0.05, rel=1e-3)
    assert f["irefn_pd_ua"] == pytest.approx(0.08, rel=1e-3)
    assert f["iref_pd_ua"] == pytest.approx(0.08, rel=1e-3)


def test_worst_output_and_reference_other_order(tmp_path):
    # DVALID above DOUT3, VREFP's current the larger, VREFN's reversed
    code, f, log = run_pd(tmp_path, d3_level="10m", dv_level="30m", irefp="90n", irefn="-10n")
    assert code == 0, log[-2000:]
    assert f["dout_pd_mv"] == pytest.approx(lifted_mv(0.03), rel=1e-3)
    assert f["iref_pd_ua"] == pytest.approx(0.09, rel=1e-3)
    assert f["irefn_pd_ua"] == pytest.approx(-0.01, rel=1e-3)


def test_floating_output_reads_above_the_limit(tmp_path):
    # DOUT3 undriven (1 Tohm): the leakage takes it to the receiver's supply
    code, f, log = run_pd(tmp_path, rout3="1e12")
    assert code == 0, log[-2000:]
    assert f["dout_pd_mv"] == pytest.approx(lifted_mv(0, 1e12), rel=1e-3)
    assert f["dout_pd_mv"] > 100
    assert f["dout_wake_mv"] > 100


def test_dvalid_glitch_after_release(tmp_path):
    # DVALID high for 100 ns between PD's release and RUN: the wake figure
    # alone sees it, and the receiver switches
    code, f, log = run_pd(tmp_path, glitch_level="1.8")
    assert code == 0, log[-2000:]
    assert f["dout_pd_mv"] == pytest.approx(lifted_mv(0), rel=1e-3)
    # the receiver's gate kicks the pulse's top by a few mV
    assert f["dout_wake_mv"] == pytest.approx(lifted_mv(1.8), abs=5)
    assert f["irx_wake_na"] > 10 * f["irx_pd_na"]


def test_glitch_in_power_down(tmp_path):
    # the same pulse at 4 cycles, with PD high: the PD figure sees it
    code, f, log = run_pd(tmp_path, glitch_level="1.8", glitch_at="{4*tclk}")
    assert code == 0, log[-2000:]
    assert f["dout_pd_mv"] == pytest.approx(lifted_mv(1.8), abs=5)
    assert f["dout_wake_mv"] == pytest.approx(lifted_mv(0), rel=1e-3)


def test_half_level_input_draws_crowbar_current(tmp_path):
    # DVALID at 0.9 V in PD: the receiver conducts through both devices
    code, f, log = run_pd(tmp_path, dv_level="0.9")
    assert code == 0, log[-2000:]
    assert f["dout_pd_mv"] == pytest.approx(lifted_mv(0.9), rel=1e-3)
    assert f["irx_pd_na"] > 1000


def test_run_never_rises_reads_above_the_limit(tmp_path):
    # RUN's edge moved past the end of the run: the wake figures can't be decided
    def late_run(body):
        body = ngspice_run.strip_cells(body)
        pattern = re.compile(r"(?m)^\.param trun = .*$")
        assert pattern.search(body)
        return pattern.sub(".param trun = {20*tclk}", body)

    code, f, log = run_pd(tmp_path, edit=late_run)
    assert "error: PD's release or RUN's rise is missing" in log
    assert f["dout_wake_mv"] > 100
    assert f["irx_wake_na"] > 1000
    assert f["ipd_ua"] == pytest.approx(0.4, rel=1e-3)


def test_missing_cells_fail(tmp_path):
    # no stand-in: dsm and dec are undefined
    code, f, log = ngspice_run.run_deck(DECK, tmp_path, includes=[], edit=ngspice_run.strip_cells)
    assert code != 0
    assert "ipd_ua" not in f


def test_garbled_standin_fails(tmp_path):
    # the dec stand-in cut off before its outputs' drivers
    text = STANDIN.read_text()
    cut = text.index("R0 DOUT0")
    code, f, log = run_pd(tmp_path, standin_text=text[:cut])
    assert code != 0
    assert "ipd_ua" not in f
