import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
import pytest

from voudac import logic
from voudac.logs import MeasurementError

CASES = Path(__file__).resolve().parent / "cases" / "logic"


# PARSER

def test_clean_run():
    assert logic.read_counts(CASES / "good.log") == {"failures": 0, "x_outputs": 0}


def test_counts_above_zero_keep_their_names():
    assert logic.read_counts(CASES / "failing.log") == {"failures": 3, "x_outputs": 17}


def test_missing_line_fails():
    with pytest.raises(MeasurementError, match="no x_outputs line"):
        logic.read_counts(CASES / "missing_x_outputs.log")


@pytest.mark.parametrize("name", ["garbled_failures.log", "garbled_x_outputs.log"])
def test_garbled_count_fails(name):
    with pytest.raises(MeasurementError, match="not a count"):
        logic.read_counts(CASES / name)


def test_repeated_line_fails():
    with pytest.raises(MeasurementError, match="2 failures lines"):
        logic.counts("failures = 0\nfailures = 4\nx_outputs = 0\n", "repeated")


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        logic.read_counts(tmp_path / "logic.log")


# BENCH

def test_compile_error_fails(tmp_path):
    with pytest.raises(MeasurementError, match="iverilog failed"):
        logic.run(tmp_path, sources=[*logic.SOURCES[:2], tmp_path / "nothing.sv"])


def test_time_out_is_a_failure(tmp_path):
    # 30 us ends in the second conversion after the second release, with no failure before it
    assert logic.run(tmp_path, plusargs=["+limit_us=30"]) == {"failures": 1, "x_outputs": 0}
    assert "time-out after 30 us" in (tmp_path / "logic.log").read_text()


def test_sequencer_passes(tmp_path, capsys):
    assert logic.main([str(tmp_path)]) == 0
    assert capsys.readouterr().out == "failures = 0\nx_outputs = 0\n"
