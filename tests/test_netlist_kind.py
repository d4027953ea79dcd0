"""netlist_kind.py: which cells a run simulated extracted."""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import netlist_kind  # noqa: E402

CASES = ROOT / "tests" / "cases"


def run_folder(tmp_path, case):
    folder = tmp_path / "spec" / "bench" / "tt"
    folder.mkdir(parents=True)
    shutil.copy(CASES / case, folder / "cells.spice")
    return tmp_path


def test_mixed_run_names_both_kinds(tmp_path):
    print("mixed: bias and ota1 extracted, clkgen schematic")
    kinds = netlist_kind.read_kinds(CASES / "cells_mixed.spice")
    assert kinds == {"bias": "extracted", "clkgen": "schematic", "ota1": "extracted"}
    line = netlist_kind.describe(run_folder(tmp_path, "cells_mixed.spice"))
    assert line == "extracted: bias, ota1; schematic: clkgen"


def test_comment_inside_a_cell_is_not_a_cell():
    print("a comment line inside clkgen names no cell")
    kinds = netlist_kind.read_kinds(CASES / "cells_mixed.spice")
    assert "Phase" not in kinds


def test_every_cell_extracted(tmp_path):
    print("all extracted")
    assert netlist_kind.describe(run_folder(tmp_path, "cells_extracted.spice")) == "every cell extracted"


def test_untitled_file_fails():
    print("a file without signoff's title line is refused")
    with pytest.raises(ValueError):
        netlist_kind.read_kinds(CASES / "cells_untitled.spice")


def test_missing_folder_fails(tmp_path):
    print("a folder with no cells.spice is refused")
    with pytest.raises(ValueError):
        netlist_kind.describe(tmp_path)
