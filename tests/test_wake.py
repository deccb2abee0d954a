import numpy as np
import pytest

from synthetic import CLOCK, CYCLE, build
from test_startup import with_pulses, DECISIONS
from voudac import wake
from voudac.logs import MeasurementError

VDD = 1.8


def supplies(path, en_rise, valid_rises, idda=-3e-6, iddd=-0.1e-6, step=1e-9, end=None):
    """A wake.dat with en rising once, valid rising at each given time for one cycle, and
    constant supply currents (negative: drawn from the source)."""
    end = end or max(valid_rises) + 2 * CYCLE
    time = np.arange(0, end, step)
    en = np.where(time >= en_rise, VDD, 0.0)
    valid = np.zeros_like(time)
    for rise in valid_rises:
        valid[(time >= rise) & (time < rise + CYCLE)] = VDD
    columns = [time, en, np.zeros_like(time), valid, np.full_like(time, VDD), np.full_like(time, idda),
               np.full_like(time, VDD), np.full_like(time, iddd)]
    with open(path, "w") as out:
        out.write("time v(en) v(start) v(valid) v(vdda) i(vdda) v(vddd) i(vddd)\n")
        for row in zip(*columns):
            out.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


def test_clocks_and_energy(tmp_path):
    en_rise = 1.0e-6
    valid_rise = en_rise + 1000 * CLOCK
    wake_file = supplies(tmp_path / "wake.dat", en_rise + 0.3e-9, [valid_rise + 0.3e-9])
    data = wake.waves.read(wake_file, wake.SUPPLY_COLUMNS)
    begin, end = wake.timing(data)
    assert (end - begin) / CLOCK == pytest.approx(1000, abs=0.05)
    # 3 uA from 1.8 V over 1000 clocks is 84.375 pJ
    assert 1e12 * wake.energy(data, begin, end, "vdda", "idda") == pytest.approx(84.375, rel=1e-3)
    assert 1e12 * wake.energy(data, begin, end, "vddd", "iddd") == pytest.approx(2.8125, rel=1e-3)


def test_valid_before_en_is_not_counted(tmp_path):
    # a valid left over from before power-down must not count as the wake's conversion
    en_rise = 2.0e-6
    early, late = 1.0e-6, en_rise + 1200 * CLOCK
    data = wake.waves.read(supplies(tmp_path / "wake.dat", en_rise, [early, late]), wake.SUPPLY_COLUMNS)
    begin, end = wake.timing(data)
    assert (end - begin) / CLOCK == pytest.approx(1200, abs=0.1)


def test_later_of_two_valids_is_not_picked(tmp_path):
    en_rise = 0.5e-6
    first, second = en_rise + 900 * CLOCK, en_rise + 1700 * CLOCK
    data = wake.waves.read(supplies(tmp_path / "wake.dat", en_rise, [first, second]), wake.SUPPLY_COLUMNS)
    begin, end = wake.timing(data)
    assert (end - begin) / CLOCK == pytest.approx(900, abs=0.1)


def test_whole_folder(tmp_path):
    converter = build(tmp_path / "startup.dat", [(DECISIONS, 0b01010101, [0.0] * 8)], step=1e-9)
    with_pulses(converter, DECISIONS, 1.25e-3, 1.25e-3 * 1.004)
    valid_rise = CYCLE + 9 * CYCLE
    supplies(tmp_path / "wake.dat", 0.1e-6, [valid_rise])
    found = wake.figures(tmp_path)
    assert found["mismatch_pct"] == pytest.approx(200 * 0.004 / 2.004, rel=1e-3)
    assert found["func_errors"] == 0
    assert found["clocks"] == pytest.approx((valid_rise - 0.1e-6) / CLOCK, abs=0.1)
    assert found["energy_pj"] > 0


def test_en_never_rises(tmp_path):
    path = supplies(tmp_path / "wake.dat", 1.0, [1e-6], end=3e-6)
    with pytest.raises(MeasurementError, match="en never rises"):
        wake.timing(wake.waves.read(path, wake.SUPPLY_COLUMNS))


def test_no_valid_after_en(tmp_path):
    path = supplies(tmp_path / "wake.dat", 2e-6, [1e-6], end=3e-6)
    with pytest.raises(MeasurementError, match="no valid"):
        wake.timing(wake.waves.read(path, wake.SUPPLY_COLUMNS))


def test_missing_and_garbled(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        wake.figures(tmp_path)
    path = supplies(tmp_path / "wake.dat", 0.5e-6, [1e-6])
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace(lines[5].split()[3], "nan")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        wake.waves.read(path, wake.SUPPLY_COLUMNS)
