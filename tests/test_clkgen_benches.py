"""Known-answer tests of the measurement code in the clkgen benches.

benches/clkgen_phase.sp and benches/clkgen_por.sp measure with ngspice control
code. Here the cells clkgen and wake are replaced by stand-ins of ideal sources
with edges at chosen times (tests/cases/clkgen_standin.sp, clkgen_por_standin.sp), so every
figure has an answer worked out by hand; variants move one edge, swap an
order or drop an event. ngspice must be installed: a missing one fails.
"""
import re
from pathlib import Path

import pytest

import ngspice_run

ROOT = Path(__file__).resolve().parents[1]


def run_bench(bench, standin, tmp_path, vdd=1.8):
    """Run a bench with a stand-in cell; return (figures, log text)."""
    stand = tmp_path / "standin.sp"
    stand.write_text(standin)
    _, figs, log = ngspice_run.run_deck(ROOT / "benches" / bench, tmp_path, includes=[stand], vdd=vdd, kit_models=False)
    return figs, log


def run_cycles_values(log):
    """Every run_cycles value that the bench printed, in order."""
    return [float(v) for v in re.findall(r"(?m)^run_cycles = ([-+0-9.eE]+)\s*$", log)]


def standin(name, **subs):
    """The stand-in's text with .param lines or whole lines replaced."""
    text = (ROOT / "tests" / "cases" / name).read_text()
    for key, val in subs.items():
        if key.startswith("line_"):
            old, new = val
            assert old in text, old
            text = text.replace(old, new)
        else:
            pat = re.compile(rf"^\.param {key} = .*$", re.M)
            assert pat.search(text), key
            text = pat.sub(f".param {key} = {val}", text)
    return text


PHASE_FIGS = ["nonoverlap_ns", "early_ns", "bskew_ns", "tedge_max_ns",
              "tedge_min_ns", "ckc_lag_ns", "ckc_fall_lag_ns", "ckc_gap_ns",
              "run_cycles", "idd_ua", "ipd_ua", "pd_ok"]


def test_phase_known_answer(tmp_path):
    f, log = run_bench("clkgen_phase.sp", standin("clkgen_standin.sp"), tmp_path)
    assert "ERROR" not in log, log[-2000:]
    assert f["nonoverlap_ns"] == pytest.approx(2.5, abs=0.02)
    assert f["early_ns"] == pytest.approx(1.0, abs=0.02)
    assert f["bskew_ns"] == pytest.approx(0.2, abs=0.02)
    assert f["tedge_max_ns"] == pytest.approx(1.6, abs=0.02)
    assert f["tedge_min_ns"] == pytest.approx(0.8, abs=0.02)
    assert f["ckc_lag_ns"] == pytest.approx(-0.3, abs=0.02)
    assert f["ckc_fall_lag_ns"] == pytest.approx(-0.3, abs=0.02)
    assert f["ckc_gap_ns"] == pytest.approx(2.8, abs=0.02)
    assert run_cycles_values(log) == [32, 32, 32]
    assert f["idd_ua"] == pytest.approx(7.0, rel=0.02)
    assert f["ipd_ua"] == pytest.approx(1.0, rel=0.02)
    assert f["pd_ok"] == 1


def test_phase_worst_taken_from_phase_2(tmp_path):
    # the other order: PH1E rises (50 %) at +4.0 ns and PH2 falls at +2.0 ns
    # after the CLK rise, a 2.0 ns gap, now less than the 2.5 ns at the CLK
    # fall; phase 2's early lead (2.0 - 1.5 = 0.5 ns) is now the smaller
    s = standin("clkgen_standin.sp", s1er="3.5n", s2f="1.5n")
    f, log = run_bench("clkgen_phase.sp", s, tmp_path)
    assert f["nonoverlap_ns"] == pytest.approx(2.0, abs=0.02)
    assert f["early_ns"] == pytest.approx(0.5, abs=0.02)


def test_phase_early_edge_swapped(tmp_path):
    # PH1E falls 1 ns AFTER PH1: the lead must read negative
    s = standin("clkgen_standin.sp", s1ef="3n")
    f, log = run_bench("clkgen_phase.sp", s, tmp_path)
    assert f["early_ns"] == pytest.approx(-1.0, abs=0.02)
    assert f["nonoverlap_ns"] == pytest.approx(1.5, abs=0.02)


def test_phase_run_after_16_edges(tmp_path):
    run = "VRQ RQ VSS PWL(0 0 13.5u 0 13.501u {vdd} 16.02u {vdd} 16.021u 0 {trun2} 0 {trun2+1n} {vdd} 31.52u {vdd} 31.521u 0 {trun3} 0 {trun3+1n} {vdd})"
    s = standin("clkgen_standin.sp", line_run=(run, run.replace("13.5u 0 13.501u", "7.5u 0 7.501u")))
    f, log = run_bench("clkgen_phase.sp", s, tmp_path)
    assert run_cycles_values(log) == [16, 32, 32]


def test_phase_each_release_counted_apart(tmp_path):
    # the second wake one CLK rise late (k = 79 at 31.0547 us), the third one
    # early (k = 116 at 45.5078 us)
    s = standin("clkgen_standin.sp", trun2="31.07u", trun3="45.52u")
    f, log = run_bench("clkgen_phase.sp", s, tmp_path)
    assert run_cycles_values(log) == [32, 33, 31]


def test_phase_run_not_reset_by_pd_fails(tmp_path):
    # RQ stays high through the PD pulses: no RQ rising after the second release
    s = standin("clkgen_standin.sp", line_run=("VRQ RQ VSS PWL(0 0 13.5u 0 13.501u {vdd} 16.02u {vdd} 16.021u 0 {trun2} 0 {trun2+1n} {vdd} 31.52u {vdd} 31.521u 0 {trun3} 0 {trun3+1n} {vdd})", "VRQ RQ VSS PWL(0 0 13.5u 0 13.501u {vdd})"))
    f, log = run_bench("clkgen_phase.sp", s, tmp_path)
    assert "ERROR" in log
    assert run_cycles_values(log) == []


def test_phase_pd_state_wrong(tmp_path):
    # RQ high in power-down until 0.96 us: pd_ok must read 0, and the count
    # from the first release stays 32
    run = "VRQ RQ VSS PWL(0 0 13.5u 0 13.501u {vdd}"
    s = standin("clkgen_standin.sp", line_run=(run, "VRQ RQ VSS PWL(0 {vdd} 0.96u {vdd} 0.961u 0 13.5u 0 13.501u {vdd}"))
    f, log = run_bench("clkgen_phase.sp", s, tmp_path)
    assert f["pd_ok"] == 0
    assert run_cycles_values(log) == [32, 32, 32]


def test_phase_missing_edge_fails(tmp_path):
    s = standin("clkgen_standin.sp", line_p2=(
        "VP2 PH2 VSS PULSE(0 {vdd} {tfs+s2r} 1n 1n {trs+tclk+s2f-tfs-s2r-1n} {tclk})",
        "VP2 PH2 VSS 0"))
    f, log = run_bench("clkgen_phase.sp", s, tmp_path)
    assert "ERROR" in log
    for name in PHASE_FIGS:
        assert name not in f


def test_phase_run_never_rises_fails(tmp_path):
    s = standin("clkgen_standin.sp", line_run=(
        "VRQ RQ VSS PWL(0 0 13.5u 0 13.501u {vdd} 16.02u {vdd} 16.021u 0 {trun2} 0 {trun2+1n} {vdd} 31.52u {vdd} 31.521u 0 {trun3} 0 {trun3+1n} {vdd})", "VRQ RQ VSS 0"))
    f, log = run_bench("clkgen_phase.sp", s, tmp_path)
    assert "ERROR" in log
    assert "run_cycles" not in f


POR_FIGS = ["por_us", "por_vdd", "run_early", "run_cycles_por"]


def test_por_known_answer(tmp_path):
    f, log = run_bench("clkgen_por.sp", standin("clkgen_por_standin.sp"), tmp_path)
    assert "ERROR" not in log, log[-2000:]
    assert f["por_us"] == pytest.approx(12.0, abs=0.01)
    assert f["por_vdd"] == pytest.approx(1.8, abs=0.01)
    assert f["run_early"] == 0
    assert f["run_cycles_por"] == 32


def test_por_known_answer_low_supply(tmp_path):
    f, log = run_bench("clkgen_por.sp", standin("clkgen_por_standin.sp"),
                       tmp_path, vdd=1.62)
    assert f["por_vdd"] == pytest.approx(1.62, abs=0.01)
    assert f["run_cycles_por"] == 32


def test_por_run_after_15_edges(tmp_path):
    # RQ rises (50 %) at 18.0005 us: edges k = 31..45 lie between, and RQ is
    # high before the 32nd edge
    s = standin("clkgen_por_standin.sp", trun="18u")
    f, log = run_bench("clkgen_por.sp", s, tmp_path)
    assert f["run_cycles_por"] == 15
    assert f["run_early"] == 1


def test_por_early_glitch_seen(tmp_path):
    # RQ high from 5 to 6 us, VDD 0.9-1.08 V: counted
    s = standin("clkgen_por_standin.sp", line_run=(
        "VRQ RQ VSS PWL(0 0 {trun} 0 {trun+1n} {vdd})",
        "VRQ RQ VSS PWL(0 0 5u 0 5.001u {vdd} 6u {vdd} 6.001u 0 {trun} 0 {trun+1n} {vdd})"))
    f, log = run_bench("clkgen_por.sp", s, tmp_path)
    assert f["run_early"] == 1
    assert f["run_cycles_por"] == 32


def test_por_glitch_below_06v_ignored(tmp_path):
    # RQ high from 2 to 3 us, VDD 0.36-0.54 V: below the 0.6 V floor
    s = standin("clkgen_por_standin.sp", line_run=(
        "VRQ RQ VSS PWL(0 0 {trun} 0 {trun+1n} {vdd})",
        "VRQ RQ VSS PWL(0 0 2u 0 2.001u {vdd} 3u {vdd} 3.001u 0 {trun} 0 {trun+1n} {vdd})"))
    f, log = run_bench("clkgen_por.sp", s, tmp_path)
    assert f["run_early"] == 0


def test_por_stuck_run_reads_early(tmp_path):
    # RQ high from 5 us and never falls: early, and no edge count
    s = standin("clkgen_por_standin.sp", line_run=(
        "VRQ RQ VSS PWL(0 0 {trun} 0 {trun+1n} {vdd})",
        "VRQ RQ VSS PWL(0 0 5u 0 5.001u {vdd})"))
    f, log = run_bench("clkgen_por.sp", s, tmp_path)
    assert f["run_early"] == 1
    assert "run_cycles_por" not in f
    assert "ERROR" in log


def test_por_dip_on_ramp_ignored(tmp_path):
    # POR dips to 0.8 V (below VDD/2 = 0.9 V) for 0.1 us at 5 us, as it does
    # while following VDD through that level, then ends at 12 us: the reset
    # ends at 12 us, not at the dip
    s = standin("clkgen_por_standin.sp", line_por=(
        "VPOR POR VSS PWL(0 0 1u 0 1.001u {vdd} {tpor-0.5n}",
        "VPOR POR VSS PWL(0 0 1u 0 1.001u {vdd} 5u {vdd} 5.001u 0.8 5.1u 0.8 5.101u {vdd} {tpor-0.5n}"))
    f, log = run_bench("clkgen_por.sp", s, tmp_path)
    assert "ERROR" not in log, log[-2000:]
    assert f["por_us"] == pytest.approx(12.0, abs=0.01)
    assert f["run_cycles_por"] == 32
    assert f["run_early"] == 0


def test_por_reset_never_ends_fails(tmp_path):
    s = standin("clkgen_por_standin.sp", tpor="60u")
    f, log = run_bench("clkgen_por.sp", s, tmp_path)
    assert "ERROR" in log
    for name in POR_FIGS:
        assert name not in f
