"""The model's loop without noise, its parameter file and its input file."""

import numpy as np
import pytest

from model_run import CASES, sim

SETTLE = 32


def write_dc(path, level_v, cycles=4096):
    with open(path, "w") as handle:
        for n in range(cycles):
            handle.write(f"{n} {level_v}\n")
    return path


@pytest.mark.parametrize("fraction", [0.25, -0.25])
def test_dc_input_bit_mean(tmp_path, fraction):
    # +-0.25 FS of the 0.5 V full scale, ideal design values
    source = write_dc(tmp_path / "dc.txt", fraction * 0.5)
    sim("--mode", "agree", "--input", source, "--out", tmp_path)
    bits = np.loadtxt(tmp_path / "bits.txt")
    mean = np.mean(2 * bits[SETTLE:] - 1)
    print(f"dc {fraction:+} FS: bit mean {mean:.5f}")
    assert mean == pytest.approx(fraction, abs=0.005)
    y1 = np.loadtxt(tmp_path / "y1_model.txt")
    assert y1.shape == (4096, 2) and np.array_equal(y1[:, 0], np.arange(4096))


def test_agree_first_cycle(tmp_path):
    # cycle 0 decides v = -1 on y2 = 0, so y1 = a1 * (x + vref) = 0.2 * (0.1 + 0.5);
    # y2 is then b2 * vref = 1/7 V, so cycle 1 decides +1
    source = write_dc(tmp_path / "dc.txt", 0.1, cycles=64)
    sim("--mode", "agree", "--input", source, "--out", tmp_path)
    y1 = np.loadtxt(tmp_path / "y1_model.txt")
    assert y1[0, 1] == pytest.approx(0.12, abs=1e-9)
    assert y1[1, 1] == pytest.approx(0.12 + 0.2 * (0.1 - 0.5), abs=1e-9)


@pytest.mark.parametrize("trip_mv, v0, v1", [(100, -1, 1), (200, -1, -1), (-200, 1, 1), (-100, 1, -1)])
def test_comparator_trip_point(tmp_path, trip_mv, v0, v1):
    # Q rises only above the trip point: cycle 0 decides on y2 = 0, cycle 1 on y2 = -b2*vref*v0 = -v0/7 V
    (tmp_path / "trip.txt").write_text(f"cmp_offset_mv {trip_mv}\n")
    source = write_dc(tmp_path / "dc.txt", 0.1, cycles=64)
    sim("--params", tmp_path / "trip.txt", "--mode", "agree", "--input", source, "--out", tmp_path)
    y1 = np.loadtxt(tmp_path / "y1_model.txt")
    print(f"trip {trip_mv} mV: y1 {y1[0, 1]:.4f} {y1[1, 1]:.4f} V")
    assert y1[0, 1] == pytest.approx(0.2 * (0.1 - v0 * 0.5), abs=1e-9)
    assert y1[1, 1] == pytest.approx(y1[0, 1] + 0.2 * (0.1 - v1 * 0.5), abs=1e-9)


@pytest.mark.parametrize("hysteresis_mv, v0, v1", [(400, -1, -1), (-400, -1, 1)])
def test_comparator_hysteresis(tmp_path, hysteresis_mv, v0, v1):
    # the trip point is the offset for the first decision, offset - hysteresis/2
    # after a +1 and offset + hysteresis/2 after a -1; cycle 1 decides on y2 = 1/7 V
    (tmp_path / "hyst.txt").write_text(f"cmp_hysteresis_mv {hysteresis_mv}\n")
    source = write_dc(tmp_path / "dc.txt", 0.1, cycles=64)
    sim("--params", tmp_path / "hyst.txt", "--mode", "agree", "--input", source, "--out", tmp_path)
    y1 = np.loadtxt(tmp_path / "y1_model.txt")
    print(f"hysteresis {hysteresis_mv} mV: y1 {y1[0, 1]:.4f} {y1[1, 1]:.4f} V")
    assert y1[0, 1] == pytest.approx(0.2 * (0.1 - v0 * 0.5), abs=1e-9)
    assert y1[1, 1] == pytest.approx(y1[0, 1] + 0.2 * (0.1 - v1 * 0.5), abs=1e-9)


def test_measured_coefficients_are_not_shrunk_again(tmp_path):
    # a flat 40 dB OTA1 and OTA2: the steps are a1, b1, a2, b2 as coef measures them, and
    # only the leak p = (1 + 1/A)/(1 + (1 + a)/A) acts on the held value
    (tmp_path / "flat.txt").write_text("ota1_gain -0.4 40\nota1_gain 0.4 40\nota2_a0_db 40\n")
    source = write_dc(tmp_path / "dc.txt", 0.1, cycles=64)
    sim("--params", tmp_path / "flat.txt", "--mode", "agree", "--input", source, "--out", tmp_path)
    y1 = np.loadtxt(tmp_path / "y1_model.txt")[:, 1]
    p1 = (1 + 1 / 100) / (1 + 1.2 / 100)
    print(f"y1 {y1[0]:.6f} {y1[1]:.6f} V")
    # cycle 0: -1 on y2 = 0; cycle 1: +1 on y2 = b2*vref, unshrunk
    assert y1[0] == pytest.approx(0.12, abs=1e-9)
    assert y1[1] == pytest.approx(p1 * 0.12 + 0.2 * (0.1 - 0.5), abs=1e-9)


@pytest.mark.parametrize("case, message", [
    ("model_params_unknown_name.txt", "unknown name ota3_a0_db"),
    ("model_params_garbled_value.txt", "'0.2O' is not a number"),
    ("model_params_garbled_gain.txt", "ota1_gain needs a level in V and a gain in dB"),
    ("model_params_no_noise.txt", "+noise=1 needs"),
    ("model_params_missing.txt", "no parameter file"),
])
def test_bad_parameter_file_fails(tmp_path, case, message):
    result = sim("--params", CASES / case, "--mode", "sndr", "--cycles", 16384, "--noise", 1,
                 "--out", tmp_path, check=False)
    print(result.stdout[-400:], result.stderr[-400:])
    assert result.returncode != 0
    assert message in result.stdout + result.stderr
    assert "sndr_db" not in result.stdout


def test_example_parameter_file_runs(tmp_path):
    source = write_dc(tmp_path / "dc.txt", 0.0, cycles=256)
    sim("--params", CASES / "model_params_example.txt", "--mode", "agree", "--input", source, "--out", tmp_path)
    assert len(np.loadtxt(tmp_path / "y1_model.txt")) == 256


@pytest.mark.parametrize("case", ["model_input_garbled.txt", "model_input_missing.txt"])
def test_bad_input_file_fails(tmp_path, case):
    result = sim("--mode", "agree", "--input", CASES / case, "--out", tmp_path, check=False)
    print(result.stdout[-400:], result.stderr[-400:])
    assert result.returncode != 0
    assert not (tmp_path / "y1_model.txt").exists()


def reference_y1(params, inputs):
    """y1 per cycle from the model's equations, written apart from the model."""
    gain_v = np.array([row[0] for row in params["ota1_gain"]])
    gain_db = np.array([row[1] for row in params["ota1_gain"]])

    def settling_error(step, tau, slew, t):
        size = abs(step)
        if size > slew * tau:
            slew_time = (size - slew * tau) / slew
            left = size - slew * t if t <= slew_time else slew * tau * np.exp(-(t - slew_time) / tau)
        else:
            left = size * np.exp(-t / tau)
        return np.copysign(left, step)

    def leak_and_gain(gain, a):
        return (1 + 1 / gain) / (1 + (1 + a) / gain), 1 / (1 + (1 + a) / gain)

    tau, slew, t = params["int1_tau_ns"], params["int1_slew_vpns"], params["t_phase_ns"]
    vref = params["vref_v"]
    y1 = y2 = 0.0
    v = 0.0
    out = []
    for x in inputs:
        trip = (params["cmp_offset_mv"] - 0.5 * params["cmp_hysteresis_mv"] * v) * 1e-3
        v = 1.0 if y2 > trip else -1.0
        sample = y1 - settling_error(y1, tau, slew, t)
        p1, g1 = leak_and_gain(10 ** (np.interp(y1, gain_v, gain_db) / 20), params["a1"])
        _, g10 = leak_and_gain(10 ** (np.interp(0.0, gain_v, gain_db) / 20), params["a1"])
        target = p1 * y1 + g1 / g10 * (params["a1"] * x - params["b1"] * v * vref)
        y1_next = np.clip(target - settling_error(target - y1, tau, slew, t), -params["ota1_swing_v"],
                          params["ota1_swing_v"])
        p2, _ = leak_and_gain(10 ** (params["ota2_a0_db"] / 20), params["a2"] + params["b2"])
        y2 = np.clip(p2 * y2 + params["a2"] * sample - params["b2"] * v * vref, -params["ota2_swing_v"],
                     params["ota2_swing_v"])
        y1 = y1_next
        out.append(y1)
    return np.array(out)


def read_params(path):
    params = {"ota1_gain": []}
    for line in open(path):
        words = line.split("#")[0].split()
        if not words or words[0] == "corner":
            continue
        if words[0] == "ota1_gain":
            params["ota1_gain"].append((float(words[1]), float(words[2])))
        else:
            params[words[0]] = float(words[1])
    return params


def test_circuit_errors_follow_their_equations(tmp_path):
    cycles = 400
    inputs = 0.3 * np.sin(2 * np.pi * np.arange(cycles) / 97)
    with open(tmp_path / "sine.txt", "w") as handle:
        for n, x in enumerate(inputs):
            handle.write(f"{n} {x:.12e}\n")
    case = CASES / "model_params_strained.txt"
    sim("--params", case, "--mode", "agree", "--input", tmp_path / "sine.txt", "--out", tmp_path / "strained")
    sim("--mode", "agree", "--input", tmp_path / "sine.txt", "--out", tmp_path / "ideal")
    got = np.loadtxt(tmp_path / "strained" / "y1_model.txt")[:, 1]
    ideal = np.loadtxt(tmp_path / "ideal" / "y1_model.txt")[:, 1]
    expected = reference_y1(read_params(case), inputs)
    print(f"largest difference from the equations {np.max(np.abs(got - expected)):.2e} V, "
          f"from the ideal loop {np.max(np.abs(got - ideal)):.3f} V")
    assert np.max(np.abs(got)) == pytest.approx(0.15, abs=1e-12)
    assert np.max(np.abs(got - ideal)) > 0.05
    np.testing.assert_allclose(got, expected, rtol=0, atol=1e-7)
