"""sinc3 start case on the RTL and planted copies."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

# Each run copies tb/run.tcl, the case and rtl/sinc3.sv into a scratch tree,
# so a planted bug edits a copy, never the product. A missing Icarus fails.
ROOT = Path(__file__).resolve().parents[1]
RESET_DOUT = "      dout       <= '0;\n"
FILL_LAST = "if (fill == 2'd3)"


def run_case(tmp_path, rtl_edit=None, case_edit=None):
    print(f"sinc3_start in a scratch tree, RTL {'planted' if rtl_edit else 'as is'}")
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus is missing: the check cannot run"
    (tmp_path / "rtl").mkdir()
    (tmp_path / "tb").mkdir()
    shutil.copy(ROOT / "tb" / "run.tcl", tmp_path / "tb")
    case = (ROOT / "tb" / "sinc3_start.sv").read_text()
    if case_edit:
        case = case_edit(case)
    (tmp_path / "tb" / "sinc3_start.sv").write_text(case)
    rtl = (ROOT / "rtl" / "sinc3.sv").read_text()
    if rtl_edit:
        rtl = rtl_edit(rtl)
    (tmp_path / "rtl" / "sinc3.sv").write_text(rtl)
    done = subprocess.run(["tclsh", "tb/run.tcl", "sinc3_start", "--out", "out"], cwd=tmp_path,
                          capture_output=True, text=True, timeout=300)
    found = re.findall(r"(?m)^failures = (\d+)$", done.stdout)
    return done.returncode, [int(n) for n in found], done.stdout + done.stderr


def test_rtl_passes_and_starts_unknown(tmp_path):
    code, failures, log = run_case(tmp_path)
    assert code == 0, log
    assert failures == [0]
    assert "17 of 17 outputs are X" in log


def test_dout_left_out_of_reset_fails(tmp_path):
    # deliberate test bug: DOUT keeps its power-up X through the reset
    def planted(rtl):
        assert RESET_DOUT in rtl
        return rtl.replace(RESET_DOUT, "", 1)

    code, failures, log = run_case(tmp_path, planted)
    assert code == 0, log
    assert failures and failures[0] >= 32


def test_two_fill_words_fail(tmp_path):
    # deliberate test bug: DVALID rises on the third word, a word early
    def planted(rtl):
        assert FILL_LAST in rtl
        return rtl.replace(FILL_LAST, "if (fill == 2'd2)", 1)

    code, failures, log = run_case(tmp_path, planted)
    assert code == 0, log
    assert failures == [1]


def test_missing_source_fails(tmp_path):
    (tmp_path / "tb").mkdir()
    shutil.copy(ROOT / "tb" / "run.tcl", tmp_path / "tb")
    done = subprocess.run(["tclsh", "tb/run.tcl", "sinc3_start", "--out", "out"], cwd=tmp_path,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "missing" in done.stderr


def test_garbled_case_fails(tmp_path):
    # the case cut off mid-module: Icarus refuses it
    code, failures, log = run_case(tmp_path, case_edit=lambda text: text[: len(text) // 2])
    assert code != 0
    assert failures == []
