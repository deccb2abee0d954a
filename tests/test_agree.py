import pytest

from synthetic import behavioural, build
from voudac import agree_bench, conv
from voudac.logs import MeasurementError


def test_transistor_codes_of_row5(tmp_path):
    build(tmp_path / "conv.dat", [behavioural(vin, offset=-0.1e-3) for vin in conv.ROW5_INPUTS])
    assert agree_bench.transistor_codes(tmp_path) == [44, 129, 212]


def test_too_few_conversions_fail(tmp_path):
    build(tmp_path / "conv.dat", [behavioural(vin) for vin in conv.ROW5_INPUTS[:2]])
    with pytest.raises(MeasurementError):
        agree_bench.transistor_codes(tmp_path)
    with pytest.raises(MeasurementError):
        agree_bench.transistor_codes(tmp_path / "absent")


def test_largest_difference_either_way():
    assert agree_bench.disagreement([44, 129, 212], [44, 131, 211]) == 2
    assert agree_bench.disagreement([44, 131, 211], [44, 129, 212]) == 2
    assert agree_bench.disagreement([44, 129, 212], [44, 129, 212]) == 0
    with pytest.raises(MeasurementError):
        agree_bench.disagreement([44, 129], [44, 129, 212])
