"""benches/coef.py: loop coefficients from per-cycle steps."""

import numpy as np
import pytest

import coef


def pattern(n=48):
    """A +-0.3 FS square wave and the ideal loop's decisions for it."""
    import gains
    x = [0.3 if (k // 6) % 2 == 0 else -0.3 for k in range(n)]
    return x, [1 if b else -1 for b in gains.loop_bits(x, 0.2, 5 / 7, 2 / 7)]


def simulate(a1, b1, a2, b2, c1=0.0, c2=0.0, noise=0.0, n=48, noise2=None):
    """Held y1, y2 for the pattern's decisions, with white noise (V rms) on every step
    (noise2 on int2's, if given)."""
    x, v = pattern(n)
    noise2 = noise if noise2 is None else noise2
    rng = np.random.default_rng(1)
    y1, y2 = [0.0], [0.0]
    for xk, vk in zip(x, v):
        y1n = y1[-1] + a1 * xk * 0.5 - b1 * 0.5 * vk + c1 + noise * rng.standard_normal()
        y2n = y2[-1] + a2 * y1[-1] - b2 * 0.5 * vk + c2 + noise2 * rng.standard_normal()
        y1.append(y1n)
        y2.append(y2n)
    return y1, y2, x, v


def cd2_without_phase1_level(n=24, warmup=8):
    """The closed loop with Cd2 carrying b2*(v[k] - v[k-1]), as Cd2 does with no phase-1 level."""
    a1, a2, b2 = 0.2, 5 / 7, 2 / 7
    x = [0.3 if (k // 6) % 2 == 0 else -0.3 for k in range(n + warmup)]
    y1, y2, v = [0.0], [0.0], []
    previous = 1.0
    for xk in x:
        vk = 1.0 if y2[-1] >= 0 else -1.0
        y1.append(y1[-1] + a1 * 0.5 * (xk - vk))
        y2.append(y2[-1] + a2 * y1[-2] - b2 * 0.5 * (vk - previous))
        v.append(vk)
        previous = vk
    return y1[warmup:], y2[warmup:], x[warmup:], v[warmup:]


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


def test_doubled_a1_is_caught():
    got = coef.fit(*simulate(0.4, 0.2, 5 / 7, 2 / 7))
    assert got["a1"] == pytest.approx(0.4, rel=1e-6)
    assert got["b1_over_a1"] == pytest.approx(0.5, rel=1e-6)
    assert got["coef_err_pct"] == pytest.approx(50.0, rel=1e-4)     # b2/(2*a1*a2) = 0.5 too


def test_swapped_dac_or_input_sign_fails():
    with pytest.raises(ValueError, match="not positive"):
        coef.fit(*simulate(0.2, -0.2, 5 / 7, 2 / 7))
    with pytest.raises(ValueError, match="not positive"):
        coef.fit(*simulate(-0.2, 0.2, 5 / 7, 2 / 7))


def test_standard_error_follows_the_noise():
    """40 uV rms on every step of 24 cycles: the ratios are known to about 0.03 %."""
    got = coef.fit(*simulate(0.2, 0.2, 5 / 7, 2 / 7, noise=40e-6, n=24))
    assert 0.018 < got["coef_se_pct"] < 0.036      # 0.030 % over 400 draws
    assert got["coef_err_pct"] < 4 * got["coef_se_pct"]
    quiet = coef.fit(*simulate(0.2, 0.2, 5 / 7, 2 / 7, noise=4e-6, n=24))
    assert quiet["coef_se_pct"] == pytest.approx(got["coef_se_pct"] / 10, rel=0.05)


def test_standard_error_of_either_integrator_counts():
    """Noise on one integrator's steps alone: the larger of the two ratios' errors is taken, in both orders."""
    first = coef.fit(*simulate(0.2, 0.2, 5 / 7, 2 / 7, noise=40e-6, noise2=0.0, n=24))
    second = coef.fit(*simulate(0.2, 0.2, 5 / 7, 2 / 7, noise=0.0, noise2=40e-6, n=24))
    assert first["coef_se_pct"] > 0.005
    assert second["coef_se_pct"] > 0.005


def test_noisy_steps_are_not_judged():
    """0.13 mV rms a step, as with device bypass: a small figure would be the noise's."""
    with pytest.raises(ValueError, match="too large to judge"):
        coef.fit(*simulate(0.2, 0.2, 5 / 7, 2 / 7, noise=130e-6, n=24))


def test_gross_error_is_reported_however_noisy():
    """Cd2 with no phase-1 level carries b2*(v[k] - v[k-1]): the figure must read far off, not fail to fit."""
    got = coef.fit(*cd2_without_phase1_level())
    assert got["coef_se_pct"] > coef.SE_MAX_PCT
    assert got["coef_err_pct"] > 10


def test_inputs_that_do_not_vary_or_are_not_numbers_fail():
    y1, y2, x, v = simulate(0.2, 0.2, 5 / 7, 2 / 7)
    with pytest.raises(ValueError, match="not independent"):
        coef.fit(y1, y2, [0.3] * len(x), v)
    with pytest.raises(ValueError, match="not independent"):
        coef.fit(y1, y2, x, [1] * len(v))
    y1[7] = float("nan")
    with pytest.raises(ValueError, match="not a number"):
        coef.fit(y1, y2, x, v)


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
