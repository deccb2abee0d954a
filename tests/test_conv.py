import numpy as np
import pytest

from synthetic import LSB, behavioural, build, code_bits
from voudac import conv
from voudac.logs import MeasurementError

ROW5 = conv.ROW5_INPUTS


def converted(inputs=ROW5, **options):
    return [behavioural(vin, **options) for vin in inputs]


def score(results):
    return conv.function_errors([conv.Conversion(code, decisions, values) for decisions, code, values in results], len(results))


def run(tmp_path, conversions, capsys, single=False, **options):
    build(tmp_path / "conv.dat", conversions, **options)
    conv.report(tmp_path, single)
    printed = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in printed.splitlines()}


# WHOLE RECORD

def test_three_ideal_conversions(tmp_path, capsys):
    # 0.955 V lies exactly on a transition, so the comparator trips 0.1 mV low to take it up
    values = run(tmp_path, converted(offset=-0.1e-3), capsys)
    # floor((vin - 0.85) / 1.25 mV) + 128
    assert (values["code_lo"], values["code_mid"], values["code_hi"]) == (44, 129, 212)
    assert values["func_errors"] == 0
    # line through 44 and 212 at 0.852 V lies at 129.6
    assert values["mid_err_lsb"] == pytest.approx(abs(129 - (44 + 168 * 0.107 / 0.21)), abs=1e-9)


def test_steps_of_each_mirror(tmp_path, capsys):
    values = run(tmp_path, converted(gain=1.02), capsys)
    # 0.745 V starts with an up pulse of 64 clocks, 0.852 V and 0.955 V with a down pulse
    assert values["step1_p64_mv"] == pytest.approx(64 * 1.25 * 1.02, rel=1e-4)
    assert values["step2_n64_mv"] == pytest.approx(-64 * 1.25 * 1.02, rel=1e-4)
    assert values["step3_n64_mv"] == pytest.approx(-64 * 1.25 * 1.02, rel=1e-4)
    # code 44 ends 0, 0, 1, 0, 1, 1, 0, 0: its last pulse is up, one clock
    assert values["step1_p1_mv"] == pytest.approx(1.25 * 1.02, rel=1e-4)
    assert len([name for name in values if name.startswith("step")]) == 21


def test_line_error_known_answer():
    assert conv.line_error((0, 100, 200), (0.0, 0.5, 1.0)) == pytest.approx(0)
    assert conv.line_error((0, 102, 200), (0.0, 0.5, 1.0)) == pytest.approx(2)
    assert conv.line_error((0, 98, 200), (0.0, 0.5, 1.0)) == pytest.approx(2)
    assert conv.line_error((44, 129, 212)) == pytest.approx(0.6, abs=0.01)


def test_output_bit_against_decision(tmp_path, capsys):
    results = converted()
    decisions, code, values = results[1]
    results[1] = (decisions, code ^ 0b100, values)
    assert run(tmp_path, results, capsys)["func_errors"] == 1


def test_decision_is_read_when_clkc_falls(tmp_path, capsys):
    # alternating decisions: a reading at the rising edge would take the previous decision and miss every bit
    alternating = []
    for code in (0b10101010, 0b01010101, 0b10101010):
        bits = code_bits(code)
        alternating.append((bits, code, [(2e-3 if bit else -2e-3) / (index + 1) for index, bit in enumerate(bits)]))
    assert run(tmp_path, alternating, capsys)["func_errors"] == 0


# ANY OFFSET AND GAIN OF AN EXACT SEARCH

@pytest.mark.parametrize("offset", np.linspace(-10e-3, 10e-3, 9))
@pytest.mark.parametrize("gain", np.linspace(0.85, 1.15, 7))
def test_offset_and_gain_score_zero(offset, gain):
    assert score(converted(offset=offset, gain=gain)) == 0


@pytest.mark.parametrize("fault", ["dead_p", "dead_n", "stuck_0", "stuck_1", "swapped", "reversed"])
def test_fault_scores(fault):
    assert score(converted(fault=fault)) >= 1


@pytest.mark.parametrize("fault", ["dead_p", "dead_n", "stuck_0", "stuck_1", "swapped", "reversed"])
def test_fault_scores_with_offset_and_gain(fault):
    assert score(converted(offset=-7e-3, gain=0.9, fault=fault)) >= 1
    assert score(converted(offset=7e-3, gain=1.1, fault=fault)) >= 1


# EACH TERM ALONE

def test_decisions_off_one_threshold():
    # a 1 at -0.5 mV and a 0 at +0.5 mV agree with a threshold at 0 within the band; at 1 mV they cannot
    assert conv.inconsistent_decisions([1, 0], [-0.5e-3, 0.5e-3]) == 0
    assert conv.inconsistent_decisions([1, 0], [-1e-3, 1e-3]) == 1
    assert conv.inconsistent_decisions([0, 1], [-1e-3, 1e-3]) == 0
    # a threshold at 0 leaves two wrong, one at 4.5 mV only the 1 at -5 mV
    assert conv.inconsistent_decisions([1, 1, 0, 0], [5e-3, -5e-3, 4e-3, -4e-3]) == 1
    assert conv.inconsistent_decisions([0, 0, 1, 1], [5e-3, -5e-3, 4e-3, -4e-3]) == 1
    assert conv.inconsistent_decisions([], []) == 0


def test_trip_interval_either_order():
    assert conv.trip_interval([0, 1, 0, 1], [-1e-3, 2e-3, -3e-3, 4e-3]) == (-1e-3, 2e-3)
    assert conv.trip_interval([1, 0], [-1e-3, 2e-3]) == (-1e-3, 2e-3)
    low, high = conv.trip_interval([0, 0], [-1e-3, 2e-3])
    assert (low, high) == (2e-3, np.inf)


def test_residue_outside_trip_interval():
    results = converted()
    decisions, code, values = results[0]
    # the final decision of the first conversion is 0, so its value may sit at most 1.25 LSB below the interval
    low, _ = conv.trip_interval([bit for d, _, _ in results for bit in d], [v for _, _, vs in results for v in vs])
    for shift, errors in ((1.2 * LSB, 0), (1.3 * LSB, 1)):
        moved = values[:-1] + [low - shift]
        assert score([(decisions, code, moved)] + results[1:]) == errors


# SHORT OR BROKEN RECORDS

def test_missing_conversion_counts(tmp_path, capsys):
    values = run(tmp_path, converted()[:2], capsys)
    assert values["func_errors"] == 9
    assert "mid_err_lsb" not in values


def test_single_conversion_code(tmp_path, capsys):
    values = run(tmp_path, converted((0.852,)), capsys, single=True)
    assert values["code"] == 129
    assert values["func_errors"] == 0


def test_garbled_file_fails(tmp_path):
    (tmp_path / "conv.dat").write_text("time v(a)\n0 1\n1 x\n2 3\n")
    with pytest.raises(MeasurementError):
        conv.report(tmp_path, False)
    assert conv.main([str(tmp_path)]) == 1


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        conv.report(tmp_path, False)


def test_dead_clock_fails(tmp_path):
    build(tmp_path / "conv.dat", [])
    with pytest.raises(MeasurementError, match="clkc"):
        conv.report(tmp_path, False)
