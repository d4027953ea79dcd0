"""benches/ota1_dc.sp: its gain extraction on an ideal amplifier of known gain (R4, S3).

The deck runs unchanged but for its OTA, replaced by tests/cases/ota_ideal_standin.sp,
in ngspice at tt, 1.8 V, 27 C (about 20 s a case).
"""

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

import ngspice_run

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "ota1_dc.sp"
STANDIN = ROOT / "tests" / "cases" / "ota_ideal_standin.sp"


def run(tmp, a0, apos, aneg):
    def to_standin(body):
        assert re.search(r"(?m)^XO .* ota1$", body), "the deck's OTA instance line has changed"
        return re.sub(r"(?m)^(XO .*) ota1$", r"\1 ota_ideal", body)
    _, figures, _ = ngspice_run.run_deck(DECK, tmp, includes=[ROOT / "cells" / "bias.spice", STANDIN],
                                         params=[("a0", a0), ("apos", apos), ("aneg", aneg)], edit=to_standin)
    return figures


CASES = {"flat": (1000, 1000, 1000), "half": (500, 500, 500), "pos_end": (1000, 300, 1000), "neg_end": (1000, 1000, 300)}


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    base = tmp_path_factory.mktemp("ota1dc")
    with ThreadPoolExecutor(2) as pool:
        jobs = {name: pool.submit(run, base / name, *gains) for name, gains in CASES.items()}
        return {name: job.result() for name, job in jobs.items()}


def test_known_gain_of_1000_reads_60_db(results):
    assert results["flat"]["gain_min_db"] == pytest.approx(60.0, abs=0.1)
    assert results["flat"]["gain_pos_db"] == pytest.approx(60.0, abs=0.1)


def test_factor_two_is_caught(results):
    assert results["half"]["gain_min_db"] == pytest.approx(53.98, abs=0.1)


def test_local_fold_at_each_end_sets_the_minimum_in_both_orders(results):
    # 0.39 -> 0.41 V crosses the bend at 0.395 V. With a closed-loop output a little
    # short of 0.41 V (feedback factor 0.5 and 300 beyond the bend) the local gain is
    # 51.5 dB, where 1000 throughout would read 60 dB and the coarse 0.3 -> 0.4 V step
    # would read above 58 dB.
    pos, neg = results["pos_end"], results["neg_end"]
    assert pos["gain_pos_db"] == pytest.approx(51.5, abs=0.3) and pos["gain_neg_db"] == pytest.approx(60.0, abs=0.1)
    assert neg["gain_neg_db"] == pytest.approx(51.5, abs=0.3) and neg["gain_pos_db"] == pytest.approx(60.0, abs=0.1)
    assert pos["gain_min_db"] == pytest.approx(51.5, abs=0.3)
    assert neg["gain_min_db"] == pytest.approx(51.5, abs=0.3)
