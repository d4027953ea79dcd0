"""benches/bitstream.py: the triangular mean and the R1 amplitude estimator."""

import math

import numpy as np
import pytest

import bitstream as bs
import gains

A = 10 ** (-3 / 20)


def ideal(x):
    return gains.loop_bits(x, 0.2, 0.5, 0.2)


def sine(amp, phase=0.0, n=32 + 256, f=1 / 256):
    return [amp * math.sin(2 * math.pi * f * k + phase) for k in range(n)]


def test_triangle_sums_to_one_and_peaks_in_the_middle():
    w = bs.triangle()
    assert w.sum() == pytest.approx(1.0)
    assert w[63] == w[64] == w.max() and w[0] == w[-1] == w.min()
    assert bs.triangle_gain(1 / 256) == pytest.approx(0.8079, abs=1e-3)


@pytest.mark.parametrize("dcin", [-0.5, 0.0, 0.5, 0.23])
def test_dc_mean_of_the_ideal_loop(dcin):
    bits = ideal([dcin] * 200)
    assert bs.dc_error_pctfs(bits, dcin) < 0.5


def test_dc_sign_and_factor_two_are_caught():
    bits = ideal([0.25] * 200)
    assert bs.dc_mean(bits) == pytest.approx(0.25, abs=0.005)
    assert bs.dc_error_pctfs(bits, -0.25) == pytest.approx(50, abs=0.5)   # swapped sign
    assert bs.dc_error_pctfs(bits, 0.5) == pytest.approx(25, abs=0.5)     # factor of 2


def test_dc_mean_uses_the_bits_after_settling():
    # 32 ones then alternating bits: the mean of what follows is 0, of all of it is not
    bits = [1] * 32 + [1, 0] * 64
    assert bs.dc_mean(bits, settle=32) == pytest.approx(0.0, abs=1e-12)
    assert bs.dc_mean(bits, settle=0) > 0.1


def test_r1_worst_over_64_start_phases():
    worst = max(abs(bs.sine_gain_error_pct(ideal(sine(A, 2 * math.pi * p / 64)), A, 1 / 256)) for p in range(64))
    assert worst <= 0.3


def test_r1_half_amplitude_reads_minus_50():
    assert bs.sine_gain_error_pct(ideal(sine(A / 2)), A, 1 / 256) == pytest.approx(-50, abs=0.5)


def test_r1_inverted_bitstream_has_the_same_magnitude():
    bits = ideal(sine(A))
    flipped = [1 - b for b in bits]
    assert bs.sine_amplitude(flipped, 1 / 256) == pytest.approx(bs.sine_amplitude(bits, 1 / 256), rel=1e-9)


@pytest.mark.parametrize("bad", [[1, 0] * 50, [0, 1, 2] * 200, [], [0.5] * 400])
def test_short_or_non_binary_records_fail(bad):
    with pytest.raises(ValueError):
        bs.sine_amplitude(bad, 1 / 256)
    with pytest.raises(ValueError):
        bs.dc_mean(bad)


def write_record(path, t, bsv, run, clk):
    rows = [f"{a:.12e} {b:.6e} {a:.12e} {c:.6e} {a:.12e} {d:.6e}" for a, b, c, d in zip(t, bsv, run, clk)]
    path.write_text("\n".join(rows) + "\n")


def synthetic(bits, vdd=1.8, t_run_cycle=3, T=1.0):
    """A record: CLK high in the first half of each cycle, BS changing just after each rise."""
    t, b, r, c = [], [], [], []
    n_all = t_run_cycle + len(bits)
    seq = [1] * t_run_cycle + list(bits)
    for k in range(n_all):
        for frac, clk in ((0.0, 0), (0.01, 1), (0.49, 1), (0.51, 0), (0.99, 0)):
            t.append((k + frac) * T)
            c.append(clk * vdd)
            r.append(vdd if k >= t_run_cycle else 0.0)
            b.append(seq[k] * vdd if frac > 0.02 else (seq[k - 1] if k else 1) * vdd)
    return np.array(t), np.array(b), np.array(r), np.array(c)


def test_sampling_reads_the_bits_after_run(tmp_path):
    bits = [1, 0, 0, 1, 1, 1, 0, 1]
    write_record(tmp_path / "rec.txt", *synthetic(bits))
    got, t_run = bs.sample_bits(*bs.read_record(tmp_path / "rec.txt"), 1.8)
    assert list(got) == bits
    assert t_run == pytest.approx(3.0, abs=0.02)


def test_sampling_fails_without_run(tmp_path):
    t, b, r, c = synthetic([1, 0, 1])
    write_record(tmp_path / "rec.txt", t, b, 0 * r, c)
    with pytest.raises(ValueError, match="RUN never rises"):
        bs.sample_bits(*bs.read_record(tmp_path / "rec.txt"), 1.8)


def test_garbled_or_missing_record_fails(tmp_path):
    (tmp_path / "bad.txt").write_text("0 1 0 1 0 1\n0.1 x 0.1 1 0.1 1\n")
    with pytest.raises(ValueError, match="not a row of numbers"):
        bs.read_record(tmp_path / "bad.txt")
    with pytest.raises(ValueError, match="no record"):
        bs.read_record(tmp_path / "absent.txt")
    (tmp_path / "narrow.txt").write_text("0 1\n1 1\n")
    with pytest.raises(ValueError, match="columns"):
        bs.read_record(tmp_path / "narrow.txt")


def test_main_prints_err_pctfs(tmp_path, capsys):
    bits = ideal([0.5] * 200)
    write_record(tmp_path / "bs.txt", *synthetic(bits))
    assert bs.main(["dc", "--record", str(tmp_path / "bs.txt"), "--vdd", "1.8", "--dcin", "0.5"]) == 0
    out = capsys.readouterr().out
    value = float(out.split("err_pctfs = ")[1].split()[0])
    assert value < 0.5
    assert bs.main(["dc", "--record", str(tmp_path / "none.txt"), "--vdd", "1.8", "--dcin", "0.5"]) == 1
