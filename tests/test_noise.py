"""benches/noise.py: OTA noise figures from a .noise record."""

import math

import numpy as np
import pytest

import noise

DEVICE = "onoise.m.xota1.xm1.msky130_fd_pr__nfet_01v8_lvt"
SWITCH = "onoise.m.xsum1p.xmn.msky130_fd_pr__nfet_01v8_lvt"
FREQUENCY = np.logspace(1, 10, 91)   # 10 Hz to 10 GHz, 10 points a decade, as the deck sweeps


def write(path, columns, frequency=FREQUENCY):
    """A record as ngspice's wrdata writes it with wr_vecnames and wr_singlescale."""
    names = ["frequency"] + list(columns)
    data = np.column_stack([frequency] + [columns[name] for name in columns])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data, fmt="%.9e")
    return path


def ota_columns(white, flicker, frequency=FREQUENCY):
    """One OTA device with a white (id) and a 1/f generator, given as amplitude densities (V/rtHz)."""
    white = np.broadcast_to(white, frequency.shape)
    flicker = np.broadcast_to(flicker, frequency.shape)
    return {
        DEVICE: np.sqrt(white ** 2 + flicker ** 2),
        DEVICE + ".id": white,
        DEVICE + ".1overf": flicker,
    }


def test_known_white_density(tmp_path):
    density = 20e-9
    record = write(tmp_path / "n.txt", ota_columns(density, 1e-15))
    frequency, vectors = noise.read_record(record)
    got = noise.figures(frequency, *noise.split_generators(vectors, "xota1"))
    expected = 1e6 * math.sqrt(density ** 2 * (FREQUENCY[-1] - FREQUENCY[0]) / 128)
    assert got["thermal_uv"] == pytest.approx(expected, rel=1e-6)
    assert got["white_nv"] == pytest.approx(20.0, rel=1e-6)


def test_known_flicker_density(tmp_path):
    k = 4e-12   # V^2: the 1/f power density is k/f
    white = 1e-9
    record = write(tmp_path / "n.txt", ota_columns(white, np.sqrt(k / FREQUENCY)))
    frequency, vectors = noise.read_record(record)
    got = noise.figures(frequency, *noise.split_generators(vectors, "xota1"))
    assert got["flicker_uv"] == pytest.approx(1e6 * math.sqrt(k * math.log(1000)), rel=1e-6)
    assert got["corner_khz"] == pytest.approx(k / white ** 2 / 1e3, rel=1e-3)


def test_band_edges_off_the_grid():
    frequency = np.logspace(math.log10(3), 9, 43)
    k = 1e-12
    assert noise.integrate(frequency, k / frequency, 10, 10e3) == pytest.approx(k * math.log(1000), rel=1e-9)
    assert noise.integrate(frequency, np.full_like(frequency, 2e-16), 10, 10e3) == pytest.approx(2e-16 * 9990, rel=1e-9)
    # a first-order roll-off: S0/(1+(f/fp)^2) integrates to S0*fp*(atan(fmax/fp) - atan(fmin/fp))
    fine = np.logspace(1, 10, 901)
    pole = 30e6
    got = noise.integrate(fine, 1e-16 / (1 + (fine / pole) ** 2), fine[0], fine[-1])
    assert got == pytest.approx(1e-16 * pole * (math.atan(1e10 / pole) - math.atan(10 / pole)), rel=1e-4)


def test_only_the_ota_generators_count(tmp_path):
    columns = ota_columns(20e-9, 1e-15)
    columns[SWITCH] = np.full_like(FREQUENCY, 1e-6)
    columns[SWITCH + ".id"] = np.full_like(FREQUENCY, 1e-6)
    frequency, vectors = noise.read_record(write(tmp_path / "n.txt", columns))
    flicker, white = noise.split_generators(vectors, "xota1")
    assert white == pytest.approx(np.full_like(FREQUENCY, 4e-16), rel=1e-6)
    assert np.all(flicker < 1e-29)


def test_generators_add_in_power_in_both_orders(tmp_path):
    for first, second in ((10e-9, 30e-9), (30e-9, 10e-9)):
        columns = ota_columns(first, 1e-15)
        other = "onoise.m.xota1.xm2.msky130_fd_pr__nfet_01v8_lvt"
        columns[other] = np.full_like(FREQUENCY, second)
        columns[other + ".id"] = np.full_like(FREQUENCY, second)
        frequency, vectors = noise.read_record(write(tmp_path / "n.txt", columns))
        got = noise.figures(frequency, *noise.split_generators(vectors, "xota1"))
        assert got["white_nv"] == pytest.approx(math.hypot(10, 30), rel=1e-6)


def test_main_prints_prefixed_figures(tmp_path, monkeypatch, capsys):
    write(tmp_path / "ota2_noise.txt", ota_columns(20e-9, np.sqrt(4e-12 / FREQUENCY)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise.main(["--record", "ota2_noise.txt", "--instance", "xota1", "--prefix", "ota2_"]) == 0
    out = capsys.readouterr().out
    assert "ota2_thermal_uv = " in out and "ota2_flicker_uv = " in out and "\nthermal_uv" not in out


def test_missing_record_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise.main(["--record", "absent.txt", "--instance", "xota1"]) == 1
    assert "no record" in capsys.readouterr().err


def test_garbled_records_fail(tmp_path):
    good = write(tmp_path / "good.txt", ota_columns(20e-9, 1e-15))
    lines = good.read_text().split("\n")
    cases = {
        "text.txt": "\n".join([lines[0], lines[1].replace("e", "x", 1)] + lines[2:]),
        "no_header.txt": "\n".join(lines[1:]),
        "short_row.txt": "\n".join(lines[:5] + [" ".join(lines[5].split()[:-1])] + lines[6:]),
        "nan.txt": "\n".join(lines[:5] + [lines[5].replace(lines[5].split()[1], "nan")] + lines[6:]),
        "few_rows.txt": "\n".join(lines[:4]),
    }
    for name, text in cases.items():
        (tmp_path / name).write_text(text)
        with pytest.raises(ValueError):
            noise.read_record(tmp_path / name)


def test_record_without_the_ota_fails(tmp_path):
    frequency, vectors = noise.read_record(write(tmp_path / "n.txt", ota_columns(20e-9, 1e-15)))
    with pytest.raises(ValueError):
        noise.split_generators(vectors, "xota2")


def test_band_outside_the_record_fails():
    frequency = np.logspace(2, 9, 71)
    with pytest.raises(ValueError):
        noise.integrate(frequency, np.ones_like(frequency), 10, 10e3)
