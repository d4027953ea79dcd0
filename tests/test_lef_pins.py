"""layout/lef_pins.py: pin table of a LEF, and the datasheet's table against the built LEF."""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import lef_pins  # noqa: E402

CASE = ROOT / "tests" / "cases" / "abstract_case.lef"


def test_known_answer():
    name, size, pins = lef_pins.read_lef(CASE)
    assert name == "box" and size == (10.0, 20.0)
    # A: centre (0.2, -1.0) plus the origin (1, 2); Y: its met2 rectangles only
    assert pins[0] == ("A", "INPUT", "SIGNAL", "met3", pytest.approx(1.2), pytest.approx(1.0))
    assert pins[1] == ("Y", "OUTPUT", "SIGNAL", "met2", pytest.approx(6.5), pytest.approx(13.0))
    assert lef_pins.table_rows(pins) == ["| A | met3 | 1.20 | 1.00 | input |",
                                         "| Y | met2 | 6.50 | 13.00 | output |"]


def test_missing_and_garbled_fail(tmp_path):
    with pytest.raises(ValueError):
        lef_pins.read_lef(tmp_path / "absent.lef")
    text = CASE.read_text()
    for broken in (text.replace("SIZE 10.000 BY 20.000 ;", ""),
                   text.replace("RECT 0.000 -2.000 0.400 0.000", "RECT 0.000 -2.000 x 0.000"),
                   text.replace("END box", "END other")):
        path = tmp_path / "broken.lef"
        path.write_text(broken)
        with pytest.raises(ValueError):
            lef_pins.read_lef(path)
    assert lef_pins.main([str(tmp_path / "absent.lef")]) == 1


def test_datasheet_table_agrees_with_the_built_lef():
    lef = ROOT / "build" / "lef" / "dsm_core.lef"
    assert lef.is_file(), "build/lef/dsm_core.lef is missing: make abstract writes it"
    name, (width, height), pins = lef_pins.read_lef(lef)
    sheet = (ROOT / "doc" / "datasheet.md").read_text()
    assert f"{width:.2f} x {height:.2f} um" in sheet
    rows = [line for line in sheet.splitlines() if re.match(r"\| [A-Z]+ \| met\d \|", line)]
    assert [" | ".join(row.split(" | ")[:5]) + " |" for row in rows] == lef_pins.table_rows(pins)
