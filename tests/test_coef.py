"""benches/coef.py: loop coefficients from per-cycle steps (R3)."""

import numpy as np
import pytest

import coef


def pattern(n=48):
    """A +-0.3 FS square wave and the ideal loop's decisions for it."""
    import gains
    x = [0.3 if (k // 6) % 2 == 0 else -0.3 for k in range(n)]
    return x, [1 if b else -1 for b in gains.loop_bits(x, 0.2, 5 / 7, 2 / 7)]


def simulate(a1, b1, a2, b2, c1=0.0, c2=0.0):
    x, v = pattern()
    y1, y2 = [0.0], [0.0]
    for xk, vk in zip(x, v):
        y1n = y1[-1] + a1 * xk * 0.5 - b1 * 0.5 * vk + c1
        y2n = y2[-1] + a2 * y1[-1] - b2 * 0.5 * vk + c2
        y1.append(y1n)
        y2.append(y2n)
    return y1, y2, x, v


def test_recovers_the_design_gains_with_offsets():
    got = coef.fit(*simulate(0.2, 0.2, 5 / 7, 2 / 7, c1=1e-3, c2=-2e-3))
    assert got["a1"] == pytest.approx(0.2, rel=1e-6)
    assert got["b2"] == pytest.approx(2 / 7, rel=1e-6)
    assert got["coef_err_pct"] == pytest.approx(0.0, abs=1e-6)


def test_doubled_b2_and_unequal_b1_are_caught():
    assert coef.fit(*simulate(0.2, 0.2, 5 / 7, 4 / 7))["coef_err_pct"] == pytest.approx(100, rel=1e-4)
    got = coef.fit(*simulate(0.2, 0.21, 5 / 7, 2 / 7))
    assert got["b1_over_a1"] == pytest.approx(1.05, rel=1e-6)
    assert got["coef_err_pct"] == pytest.approx(5.0, rel=1e-3)


def test_worst_of_the_two_ratios_in_both_orders():
    a = coef.fit(*simulate(0.2, 0.202, 5 / 7, 2 / 7 * 1.005))   # b1 off 1 %, b2 off 0.5 %
    b = coef.fit(*simulate(0.2, 0.201, 5 / 7, 2 / 7 * 1.02))    # b1 off 0.5 %, b2 off 2 %
    assert a["coef_err_pct"] == pytest.approx(1.0, rel=1e-3)
    assert b["coef_err_pct"] == pytest.approx(2.0, rel=1e-3)


def test_swapped_dac_sign_fails():
    with pytest.raises(ValueError, match="not positive"):
        coef.fit(*simulate(0.2, -0.2, 5 / 7, 2 / 7))


def test_short_or_garbled_input_fails(tmp_path):
    y1, y2, x, v = simulate(0.2, 0.2, 5 / 7, 2 / 7)
    with pytest.raises(ValueError):
        coef.fit(y1[:4], y2[:4], x[:3], v[:3])
    with pytest.raises(ValueError, match="no record"):
        coef.analyse(tmp_path / "none.txt", 1.8)
    (tmp_path / "narrow.txt").write_text("0 1\n1 2\n")
    with pytest.raises(ValueError, match="columns"):
        coef.analyse(tmp_path / "narrow.txt", 1.8)


def test_record_is_read_at_the_end_of_each_phase_1(tmp_path):
    """A synthetic record of the ideal loop, written as the deck writes it, gives the design gains."""
    import numpy as np
    vdd, T = 1.8, 1.0
    y1, y2, x, v = simulate(0.2, 0.2, 5 / 7, 2 / 7)
    n0 = 5                                   # RUN at cycle 1; the fit starts SKIP = 4 cycles later
    rows = []
    for k in range(n0 + len(x) + 1):
        j = k - n0
        yy1 = y1[j] if 0 <= j < len(y1) else 0.0
        yy2 = y2[j] if 0 <= j < len(y2) else 0.0
        xx = x[j] * 0.5 if 0 <= j < len(x) else 0.0
        qq = (v[j] > 0) * vdd if 0 <= j < len(v) else vdd
        for frac, ph in ((0.0, 0), (0.01, vdd), (0.49, vdd), (0.5, 0), (0.99, 0)):
            t = (k + frac) * T
            run = vdd if k >= 1 else 0.0
            rows.append([t, yy1, t, yy2, t, ph, t, xx, t, qq, t, run])
    np.savetxt(tmp_path / "coef.txt", np.array(rows))
    got = coef.analyse(tmp_path / "coef.txt", vdd)
    assert got["a1"] == pytest.approx(0.2, rel=1e-3)
    assert got["a2"] == pytest.approx(5 / 7, rel=1e-3)
    assert got["coef_err_pct"] < 0.1
