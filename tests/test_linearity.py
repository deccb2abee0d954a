from pathlib import Path

import numpy as np
import pytest

from voudac import linearity
from voudac.logs import MeasurementError

CASES = Path(__file__).parent / "cases" / "linearity"
LSB = 1.1e-3  # off nominal on purpose
V_ZERO = 0.85 - 128 * LSB
CYCLES = 1021  # third harmonic folds back below Nyquist


def quantise(volts):
    return np.clip(np.floor((volts - V_ZERO) / LSB), 0, 255).astype(int)


def ramp_codes():
    return quantise(linearity.ramp_inputs(0.65, 1.05, 64))


def from_counts(counts):
    return np.repeat(np.arange(counts.size), counts)


# CODE DENSITY

def test_ideal_ramp():
    density = linearity.code_density(ramp_codes())
    assert density.dnl_max < 0.05
    assert density.inl_max < 0.05
    assert np.isnan(density.dnl[0]) and np.isnan(density.dnl[255]) and np.isnan(density.inl[0])
    assert density.inl[1] == pytest.approx(0, abs=1e-12)
    assert density.inl[255] == pytest.approx(0, abs=1e-12)


def test_ramp_hits():
    volts = linearity.ramp_inputs(0.7, 1.0, 20)
    assert volts[0] == 0.7 and volts[-1] == 1.0
    assert np.all(np.diff(volts) > 0)
    assert np.ptp(np.diff(volts)) < 1e-12
    assert volts.size - 1 >= 20 * 256
    assert volts.size < 2 * 20 * 256


@pytest.mark.parametrize("wide, missing", [(100, 101), (101, 100)])
def test_wide_code_beside_missing_one(wide, missing):
    codes = ramp_codes()
    codes[codes == missing] = wide
    density = linearity.code_density(codes)
    assert density.dnl[wide] == pytest.approx(1, abs=0.05)
    assert density.dnl[missing] == -1
    others = np.delete(density.dnl[1:255], [wide - 1, missing - 1])
    assert np.max(np.abs(others)) < 0.05

    # transition between the pair is late if the wide code is below
    assert density.inl[max(wide, missing)] == pytest.approx(1 if wide < missing else -1, abs=0.05)
    assert density.inl_max == pytest.approx(1, abs=0.05)


@pytest.mark.parametrize("missing", [200, 254])
def test_missing_code(missing):
    codes = ramp_codes()
    chosen = codes == missing
    volts = linearity.ramp_inputs(0.65, 1.05, 64)
    middle = V_ZERO + (missing + 0.5) * LSB
    codes[chosen & (volts < middle)] = missing - 1
    codes[chosen & (volts >= middle)] = missing + 1
    density = linearity.code_density(codes)
    assert density.dnl[missing] == -1
    assert density.dnl[missing - 1] == pytest.approx(0.5, abs=0.05)
    assert density.dnl_max == 1


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("positions", [(50, 150, 200), (200, 150, 50)])
def test_worst_of_unequal_errors(sign, positions):
    counts = np.full(256, 100)
    for code, extra in zip(positions, (60, -20, -40)):
        counts[code] += sign * extra
    density = linearity.code_density(from_counts(counts))
    assert density.dnl[positions[0]] == pytest.approx(sign * 0.6)
    assert density.dnl[positions[2]] == pytest.approx(-sign * 0.4)
    assert density.dnl_max == pytest.approx(0.6)
    assert density.inl_max == pytest.approx(0.6)
    if positions[0] < positions[1]:
        assert density.inl[151] == pytest.approx(sign * 0.4)
    else:
        assert density.inl[151] == pytest.approx(sign * -0.6)


def test_ramp_not_overdriven():
    with pytest.raises(MeasurementError, match="end code 0"):
        linearity.code_density(quantise(linearity.ramp_inputs(V_ZERO + 1.5 * LSB, 1.05, 64)))
    with pytest.raises(MeasurementError, match="end code 255"):
        linearity.code_density(quantise(linearity.ramp_inputs(0.65, V_ZERO + 254.5 * LSB, 64)))


def test_bad_codes():
    with pytest.raises(MeasurementError, match="fewer than 16"):
        linearity.code_density(quantise(linearity.ramp_inputs(0.65, 1.05, 8)))
    with pytest.raises(MeasurementError, match="outside"):
        linearity.code_density(np.append(ramp_codes(), 256))
    with pytest.raises(MeasurementError, match="outside"):
        linearity.code_density(np.append(ramp_codes(), -1))
    with pytest.raises(MeasurementError, match="not integers"):
        linearity.code_density(np.append(ramp_codes(), 12.5))
    with pytest.raises(MeasurementError):
        linearity.code_density([])
    with pytest.raises(MeasurementError):
        linearity.ramp_inputs(1.0, 0.7, 64)


# SINE

def test_ideal_sine():
    volts = linearity.sine_inputs(0.85, 127.9 * LSB, CYCLES, 4096)
    assert volts.size == 4096
    spectrum = linearity.sndr(quantise(volts), CYCLES)
    assert spectrum.sndr_db == pytest.approx(49.9, abs=0.2)
    assert spectrum.sfdr_db > 60


@pytest.mark.parametrize("order", [2, 3])
def test_known_harmonic(order):
    amplitude = 126 * LSB
    phase = 2 * np.pi * CYCLES * np.arange(4096) / 4096
    volts = 0.85 + amplitude * (np.sin(phase) + 0.01 * np.sin(order * phase))
    spectrum = linearity.sndr(quantise(volts), CYCLES)
    assert spectrum.harmonic_order == order
    assert spectrum.harmonic_dbc == pytest.approx(-40, abs=1)
    assert spectrum.sfdr_db == pytest.approx(40, abs=1)

    # quantisation noise of 1/12 LSB squared plus the harmonic
    signal = 126**2 / 2
    expected = 10 * np.log10(signal / (1 / 12 + signal * 1e-4))
    assert spectrum.sndr_db == pytest.approx(expected, abs=0.3)


@pytest.mark.parametrize("second, third", [(-40, -50), (-50, -40)])
def test_larger_harmonic_wins(second, third):
    phase = 2 * np.pi * CYCLES * np.arange(4096) / 4096
    wave = np.sin(phase) + 10 ** (second / 20) * np.sin(2 * phase) + 10 ** (third / 20) * np.sin(3 * phase)
    spectrum = linearity.sndr(quantise(0.85 + 125 * LSB * wave), CYCLES)
    assert spectrum.harmonic_order == (2 if second > third else 3)
    assert spectrum.harmonic_dbc == pytest.approx(-40, abs=1)


def test_bad_sine():
    with pytest.raises(MeasurementError, match="share a factor"):
        linearity.sine_inputs(0.85, 0.1, 64, 4096)
    with pytest.raises(MeasurementError, match="fewer than"):
        linearity.sine_inputs(0.85, 0.1, 67, 2048)
    with pytest.raises(MeasurementError, match="Nyquist"):
        linearity.sine_inputs(0.85, 0.1, 2049, 4096)
    codes = quantise(linearity.sine_inputs(0.85, 100 * LSB, CYCLES, 4096))
    with pytest.raises(MeasurementError, match="share a factor"):
        linearity.sndr(codes, 1024)
    with pytest.raises(MeasurementError, match="outside"):
        linearity.sndr(np.append(codes[1:], 300), CYCLES)
    with pytest.raises(MeasurementError, match="no sine"):
        linearity.sndr(np.full(4096, 128), CYCLES)


# FILES AND COMMAND

def test_read_codes():
    assert linearity.read_codes(CASES / "good.codes").tolist() == [12, 13, 14, 0, 255]


@pytest.mark.parametrize("name", ["none.codes", "empty.codes", "comments.codes", "garbled.codes", "fraction.codes"])
def test_unreadable_codes(name):
    with pytest.raises(MeasurementError):
        linearity.read_codes(CASES / name)


def test_command(tmp_path, capsys):
    ramp = ramp_codes()
    ramp[ramp == 101] = 100
    (tmp_path / "ramp.codes").write_text("".join(f"{code}\n" for code in ramp))
    assert linearity.main(["ramp", str(tmp_path / "ramp.codes")]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[0].startswith("dnl_lsb = 1") and float(out[1].split("=")[1]) == pytest.approx(1, abs=0.05)

    sine = quantise(linearity.sine_inputs(0.85, 127.9 * LSB, CYCLES, 4096))
    (tmp_path / "sine.codes").write_text("".join(f"{code}\n" for code in sine))
    assert linearity.main(["sine", str(tmp_path / "sine.codes"), str(CYCLES)]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(out["sndr_db"]) == pytest.approx(49.9, abs=0.2)
    assert float(out["sfdr_db"]) > 60


def test_command_failures(tmp_path, capsys):
    assert linearity.main(["ramp", str(CASES / "garbled.codes")]) == 1
    assert "garbled.codes:3" in capsys.readouterr().err
    assert linearity.main(["ramp", str(CASES / "none.codes")]) == 1
    assert "no such file" in capsys.readouterr().err

    sine = quantise(linearity.sine_inputs(0.85, 127.9 * LSB, CYCLES, 4096))
    (tmp_path / "sine.codes").write_text("".join(f"{code}\n" for code in sine))
    assert linearity.main(["sine", str(tmp_path / "sine.codes"), "x"]) == 1
    assert "cycle count" in capsys.readouterr().err
    assert linearity.main(["sine", str(tmp_path / "sine.codes"), "1024"]) == 1
    assert "share a factor" in capsys.readouterr().err
    assert linearity.main(["sine", str(tmp_path / "sine.codes")]) == 2
    assert linearity.main([]) == 2
    assert capsys.readouterr().out == ""
