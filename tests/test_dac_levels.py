"""benches/dac_levels.sp: plate levels and settling, run on stand-in cells with known answers.

The dac cell is replaced by a stand-in from tests/cases/ (ideal switches with a known
series resistance: a test input, not a design); the bench's own deck runs unchanged in
ngspice at tt, 1.8 V, 27 C, with the project's tg and bias cells around it.
"""

import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

import ngspice_run

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "dac_levels.sp"
CASES = ROOT / "tests" / "cases"
# Cs1 load of the bench: MIM 22.4 x 22.4 um, 1.017 pF at tt (ngspice .ac of the kit
# model); the reference's 20 ohm is in series with the stand-in's resistor.
C_LOAD = 1.017e-12


def run_deck(cell, folder, rs1="1k", rs2="1k"):
    """Runs the deck with `cell` as its dac cell; returns (exit code, figures, log)."""
    return ngspice_run.run_deck(DECK, folder, params=[("rs1", rs1), ("rs2", rs2)],
                                includes=[ROOT / "cells" / "tg.spice", ROOT / "cells" / "bias.spice", cell])


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    base = tmp_path_factory.mktemp("dac")
    rc_cell = CASES / "dac_standin_rc.spice"
    jobs = {
        "slow_vrefp": (rc_cell, base / "a", "5k", "1k"),
        "slow_vrefn": (rc_cell, base / "b", "1k", "5k"),
        "fast": (rc_cell, base / "c", "1k", "1k"),
        "stuck": (CASES / "dac_standin_stuck.spice", base / "d", "1k", "1k"),
    }
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {k: pool.submit(run_deck, *v) for k, v in jobs.items()}
        return {k: f.result() for k, f in futures.items()}


def expected_ns(r_ohm):
    return 1e9 * (r_ohm + 20.0) * C_LOAD * math.log(0.5 / 50e-6)


def test_levels_of_both_decisions(runs):
    rc, fig, log = runs["fast"]
    assert rc == 0, log[-2000:]
    # references through 20 ohm with the bias string's 10 uA: 0.2 mV inside the rails
    for name, want in [("s1p_ph2_d1", 1.15), ("s1n_ph2_d1", 0.65), ("d2p_ph2_d1", 1.15),
                       ("d2n_ph2_d1", 0.65), ("s1p_ph2_d0", 0.65), ("s1n_ph2_d0", 1.15),
                       ("d2p_ph2_d0", 0.65), ("d2n_ph2_d0", 1.15), ("d2p_ph1_d1", 0.9),
                       ("d2n_ph1_d1", 0.9), ("s1p_ph1_d1", 0.65), ("s1n_ph1_d1", 1.15),
                       ("s1p_ph1_d0", 1.15), ("s1n_ph1_d0", 0.65)]:
        assert fig[name] == pytest.approx(want, abs=1e-3), name


@pytest.mark.parametrize("case", ["slow_vrefp", "slow_vrefn"])
def test_known_settling_in_both_orders(runs, case):
    # slow_vrefp: the slow paths are the cycle with D = 1 on S1P and D = 0 on S1N;
    # slow_vrefn: the other two. Either way the worst is the 5 kohm path.
    rc, fig, log = runs[case]
    assert rc == 0, log[-2000:]
    assert fig["settle_ns"] == pytest.approx(expected_ns(5000), rel=0.03)


def test_factor_of_five(runs):
    rc, fig, log = runs["fast"]
    assert rc == 0, log[-2000:]
    assert fig["settle_ns"] == pytest.approx(expected_ns(1000), rel=0.05)
    assert runs["slow_vrefp"][1]["settle_ns"] > 4 * fig["settle_ns"]


def test_stuck_plate_fails(runs):
    rc, fig, log = runs["stuck"]
    assert rc != 0
    assert "settle_ns" not in fig
