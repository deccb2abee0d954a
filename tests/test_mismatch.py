import pytest

from voudac import mismatch
from voudac.logs import MeasurementError


def write_sample(run, corner, index, s_p, s_n, b_p, b_n, garble=None, drop=None):
    folder = run / "spec" / "pulse" / f"{corner}_sample_{index}"
    folder.mkdir(parents=True)
    lines = []
    for name, value in (("s_p", s_p), ("s_n", s_n), ("b_p", b_p), ("b_n", b_n), ("bc", (b_p + b_n) / 2)):
        if name == drop:
            continue
        lines.append(f"{name} = {'nan' if name == garble else value}")
    (folder / "post.log").write_text("\n".join(lines) + "\n")
    return folder


def test_known_answer(tmp_path):
    # slope: +0.8 % and 0 %; intercepts: P less N of +0.03 and -0.01 mV
    write_sample(tmp_path, "tt", 10001, 1.01, 1.002, 0.05, 0.02)
    write_sample(tmp_path, "tt", 10002, 1.2, 1.2, 0.00, 0.01)
    samples = mismatch.read_run(tmp_path, "tt", 2)
    first = samples["tt_sample_10001"]
    assert first["slope_pn"] == pytest.approx(200 * 0.008 / 2.012, rel=1e-9)
    assert first["icpt_pn"] == pytest.approx(0.03, abs=1e-12)

    stats = mismatch.statistics(samples, "icpt_pn", signed=True)
    assert stats["mean"] == pytest.approx(0.01, abs=1e-12)
    assert stats["sigma"] == pytest.approx(0.02 * 2**0.5, rel=1e-9)
    assert stats["bound"] == pytest.approx(0.01 + 3 * 0.02 * 2**0.5, rel=1e-9)
    assert stats["worst"] == pytest.approx(0.03, abs=1e-12)
    assert stats["worst_sample"] == "tt_sample_10001"


def test_intercept_sign_is_p_less_n(tmp_path):
    write_sample(tmp_path, "tt", 1, 1.2, 1.2, -0.04, 0.02)
    write_sample(tmp_path, "tt", 2, 1.2, 1.2, -0.04, 0.02)
    stats = mismatch.statistics(mismatch.read_run(tmp_path, "tt", 2), "icpt_pn", signed=True)
    assert stats["mean"] == pytest.approx(-0.06, abs=1e-12)
    assert stats["bound"] == pytest.approx(0.06, abs=1e-12)


@pytest.mark.parametrize("first, second", [(-0.09, 0.05), (0.05, -0.09)])
def test_worst_signed_in_either_order(tmp_path, first, second):
    write_sample(tmp_path, "tt", 1, 1.2, 1.2, first, 0.0)
    write_sample(tmp_path, "tt", 2, 1.2, 1.2, second, 0.0)
    samples = mismatch.read_run(tmp_path, "tt", 2)
    signed = mismatch.statistics(samples, "icpt_pn", signed=True)
    assert signed["worst"] == pytest.approx(-0.09, abs=1e-12)
    absolute = mismatch.statistics(samples, "icpt_abs", signed=False)
    assert absolute["worst"] == pytest.approx(0.09, abs=1e-12)
    assert absolute["worst_sample"] == signed["worst_sample"]


@pytest.mark.parametrize("first, second", [(1.19, 1.20), (1.20, 1.19)])
def test_worst_slope_in_either_order(tmp_path, first, second):
    write_sample(tmp_path, "tt", 1, first, 1.2, 0.0, 0.0)
    write_sample(tmp_path, "tt", 2, second, 1.2, 0.0, 0.0)
    stats = mismatch.statistics(mismatch.read_run(tmp_path, "tt", 2), "slope_abs", signed=False)
    assert stats["worst"] == pytest.approx(200 * 0.01 / 2.39, rel=1e-9)


def test_missing_sample_fails(tmp_path):
    write_sample(tmp_path, "tt", 1, 1.2, 1.2, 0.0, 0.0)
    with pytest.raises(MeasurementError, match="1 samples at tt, expected 2"):
        mismatch.read_run(tmp_path, "tt", 2)


def test_missing_post_log_fails(tmp_path):
    write_sample(tmp_path, "tt", 1, 1.2, 1.2, 0.0, 0.0)
    (tmp_path / "spec" / "pulse" / "tt_sample_2").mkdir()
    with pytest.raises(MeasurementError, match="no such file"):
        mismatch.read_run(tmp_path, "tt", 2)


@pytest.mark.parametrize("garble, drop", [("b_n", None), (None, "s_p")])
def test_garbled_sample_fails(tmp_path, garble, drop):
    write_sample(tmp_path, "tt", 1, 1.2, 1.2, 0.0, 0.0)
    write_sample(tmp_path, "tt", 2, 1.2, 1.2, 0.0, 0.0, garble=garble, drop=drop)
    with pytest.raises(MeasurementError):
        mismatch.read_run(tmp_path, "tt", 2)


def test_other_corner_is_not_counted(tmp_path):
    write_sample(tmp_path, "tt", 1, 1.2, 1.2, 0.0, 0.0)
    write_sample(tmp_path, "tt", 2, 1.2, 1.2, 0.0, 0.0)
    write_sample(tmp_path, "ff_hot", 3, 1.2, 1.2, 0.0, 0.0)
    assert sorted(mismatch.read_run(tmp_path, "tt", 2)) == ["tt_sample_1", "tt_sample_2"]


def test_report_names_the_run_and_the_verdicts(tmp_path):
    write_sample(tmp_path, "tt", 1, 1.2, 1.2, 0.03, 0.0)
    write_sample(tmp_path, "tt", 2, 1.2, 1.2, -0.03, 0.0)
    samples = mismatch.read_run(tmp_path, "tt", 2)
    text = mismatch.report([("tt", "1", "build/run/mc-tt", samples)], "make mc", "abc1234",
                           {"slope": 0.5, "intercept": 0.08})
    assert "`make mc`" in text and "abc1234" in text and "voudac.mismatch" in text
    header = [line for line in text.splitlines() if line.startswith("| corner | figure | mean")][0]
    assert len(header.replace("\\|", "").split("|")) == 11
    rows = [line for line in text.splitlines() if line.startswith("| tt | P/N intercept mismatch, P less N")]
    # sigma 0.0424, bound 0.127 mV against 0.08 mV
    assert "missed" in rows[0]
    slope = [line for line in text.splitlines() if line.startswith("| tt | P/N slope mismatch, P less N")]
    assert "met with margin" in slope[0]


def test_row_limits_come_from_the_locked_file():
    assert mismatch.row_limits() == {"slope": 0.5, "intercept": 0.08}


def test_bad_run_argument_fails():
    with pytest.raises(SystemExit):
        mismatch.main(["tt:many:1:build/run/x", "--command", "make mc"])
