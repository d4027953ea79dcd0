"""benches/startup.sp: the start-up measurement, run on stand-in cells with known answers.

Each case replaces the bias cell with a stand-in from tests/cases/ whose IB1 waveform is
written out (ideal sources: a test input, not a design) and runs the bench's own deck,
unchanged, in ngspice at tt, 1.8 V, 27 C.
"""

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

import ngspice_run

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "startup.sp"
CASES = ROOT / "tests" / "cases"
STANDINS = ["ramp2_pd3", "ramp3_pd2", "overshoot", "dead", "no_pd"]


def run_deck(deck, cell, folder):
    """Runs the deck with `cell` as its bias cell; returns (exit code, figures, log)."""
    return ngspice_run.run_deck(deck, folder, includes=[cell])


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    base = tmp_path_factory.mktemp("startup")
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(run_deck, DECK, CASES / f"bias_standin_{name}.spice", base / name)
                   for name in STANDINS}
        return {name: f.result() for name, f in futures.items()}


def test_known_delays(runs):
    rc, fig, log = runs["ramp2_pd3"]
    assert rc == 0, log[-2000:]
    assert fig["start_ramp_us"] == pytest.approx(2.0, abs=0.02)
    assert fig["start_pd_us"] == pytest.approx(3.0, abs=0.02)
    assert fig["start_us"] == pytest.approx(3.0, abs=0.02)
    assert fig["ib1_ua"] == pytest.approx(10.0, rel=0.01)


def test_later_is_picked_in_both_orders(runs):
    rc, fig, log = runs["ramp3_pd2"]
    assert rc == 0, log[-2000:]
    assert fig["start_ramp_us"] == pytest.approx(3.0, abs=0.02)
    assert fig["start_pd_us"] == pytest.approx(2.0, abs=0.02)
    assert fig["start_us"] == pytest.approx(3.0, abs=0.02)


def test_overshoot_counts_until_inside_the_band(runs):
    rc, fig, log = runs["overshoot"]
    assert rc == 0, log[-2000:]
    assert fig["start_ramp_us"] == pytest.approx(4.0, abs=0.02)
    assert fig["start_pd_us"] == pytest.approx(1.0, abs=0.02)
    assert fig["start_us"] == pytest.approx(4.0, abs=0.02)


@pytest.mark.parametrize("name", ["dead", "no_pd"])
def test_bad_reference_fails(runs, name):
    rc, fig, log = runs[name]
    assert rc != 0
    assert "start_us" not in fig


def test_missing_cell_fails(tmp_path):
    rc, fig, log = run_deck(DECK, tmp_path / "no_such_cell.spice", tmp_path / "missing")
    assert rc != 0
    assert "start_us" not in fig
