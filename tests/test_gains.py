"""design/gains.py: the low-swing search and the exact check on the netlists."""

import shutil
import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import pytest

import gains

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "design" / "gains.py"


def run_check(cells):
    return subprocess.run([sys.executable, str(SCRIPT), "--check", "--cells", str(cells)], capture_output=True, text=True)


def test_check_passes_on_the_netlists():
    done = run_check(ROOT / "cells")
    assert done.returncode == 0, done.stdout + done.stderr
    assert "PASS" in done.stdout


def copy_cells(tmp_path):
    for name in ("int1_sc.spice", "int2_sc.spice"):
        shutil.copy(ROOT / "cells" / name, tmp_path / name)
    return tmp_path


def test_one_unit_more_of_cd2_fails(tmp_path):
    cells = copy_cells(tmp_path)
    path = cells / "int2_sc.spice"
    text = path.read_text()
    line_p = next(l for l in text.split("\n") if l.startswith("XCd2p_u1 "))
    line_n = next(l for l in text.split("\n") if l.startswith("XCd2n_u1 "))
    text = text.replace(line_p, line_p + "\n" + line_p.replace("_u1 ", "_u9 ")).replace(line_n, line_n + "\n" + line_n.replace("_u1 ", "_u9 "))
    path.write_text(text)
    done = run_check(cells)
    assert done.returncode == 1, done.stdout
    assert "not the targets" in done.stdout


def test_one_unit_less_of_ci1_fails(tmp_path):
    cells = copy_cells(tmp_path)
    path = cells / "int1_sc.spice"
    path.write_text("\n".join(l for l in path.read_text().split("\n") if not l.startswith(("XCi1p_u10 ", "XCi1n_u10 "))))
    done = run_check(cells)
    assert done.returncode == 1, done.stdout


def test_missing_capacitor_fails_clearly(tmp_path):
    cells = copy_cells(tmp_path)
    path = cells / "int2_sc.spice"
    path.write_text("\n".join(l for l in path.read_text().split("\n") if not l.startswith("XCd2")))
    done = run_check(cells)
    assert done.returncode == 2
    assert "capacitor d2 is missing" in done.stdout


def test_unequal_sides_fail(tmp_path):
    cells = copy_cells(tmp_path)
    path = cells / "int2_sc.spice"
    path.write_text("\n".join(l for l in path.read_text().split("\n") if not l.startswith("XCs2n_u5 ")))
    done = run_check(cells)
    assert done.returncode == 2
    assert "5 units on the p side and 4" in done.stdout


def test_missing_netlist_fails(tmp_path):
    done = run_check(tmp_path)
    assert done.returncode == 2
    assert "FAIL" in done.stdout


def test_transfers_exact_only_for_boser_wooley_sets():
    assert gains.is_target(*gains.transfers(Fraction(1, 5), Fraction(1, 5), Fraction(5, 7), Fraction(2, 7)))
    assert gains.is_target(*gains.transfers(Fraction(1, 2), Fraction(1, 2), Fraction(1, 2), Fraction(1, 2)))
    # b2 doubled (Cd2 switched VREFN <-> VREFP), a1 != b1, b2 off by one unit
    assert not gains.is_target(*gains.transfers(Fraction(1, 5), Fraction(1, 5), Fraction(5, 7), Fraction(4, 7)))
    assert not gains.is_target(*gains.transfers(Fraction(1, 5), Fraction(1, 4), Fraction(5, 7), Fraction(2, 7)))
    assert not gains.is_target(*gains.transfers(Fraction(1, 5), Fraction(1, 5), Fraction(5, 7), Fraction(3, 7)))


def test_search_picks_int1_counts_2_and_10():
    chosen, w1max, u2max = gains.search()
    assert (chosen["n_s1"], chosen["n_i1"]) == (2, 10)          # R14: even, one centroid
    assert chosen["n_d2"] * chosen["n_i1"] == 2 * chosen["n_s1"] * chosen["n_s2"]
    assert 0.2 <= chosen["y2"] <= 0.4
    assert chosen["y1"] == pytest.approx(0.30, abs=0.02)        # about 3.0 * a1 units of 0.5 V
    # the textbook 0.5/0.5 set swings beyond the 0.4 V linear range
    assert 0.5 * w1max * 0.5 > 0.4


def test_search_matches_the_netlists():
    chosen, _, _ = gains.search()
    int1 = gains.read_units(ROOT / "cells" / "int1_sc.spice", ["s1", "i1"])
    int2 = gains.read_units(ROOT / "cells" / "int2_sc.spice", ["s2", "d2", "i2"])
    assert (int1["s1"], int1["i1"], int2["s2"], int2["d2"], int2["i2"]) == (
        chosen["n_s1"], chosen["n_i1"], chosen["n_s2"], chosen["n_d2"], chosen["n_i2"])


def test_normalised_loop_is_scale_free():
    """The same bits for any gain set with b2 = 2*a1*a2 (the basis of the one-run search)."""
    x = [0.3] * 300
    assert gains.loop_bits(x, 0.2, 5 / 7, 2 * 0.2 * 5 / 7) == gains.loop_bits(x, 0.5, 0.5, 0.5)
