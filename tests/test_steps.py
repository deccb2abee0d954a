import pytest

from voudac import steps
from voudac.logs import MeasurementError

PULSE = {"s_p": 1.26, "b_p": 0.01, "s_n": 1.25, "b_n": -0.02}


def test_known_answer():
    found = steps.deviations(PULSE, {"step1_p64_mv": 64 * 1.26 + 0.01 + 0.03, "step2_n64_mv": -64 * 1.25 - 0.02})
    assert found["step1_p64_mv"] == pytest.approx(0.03)
    assert found["step2_n64_mv"] == pytest.approx(0.0)


@pytest.mark.parametrize("p_extra, n_extra", [(0.2, -0.05), (-0.05, 0.2)])
def test_worst_either_mirror(tmp_path, capsys, p_extra, n_extra):
    (tmp_path / "pulse.log").write_text("".join(f"{name} = {value}\n" for name, value in PULSE.items()))
    (tmp_path / "conv.log").write_text(f"step3_p32_mv = {32 * 1.26 + 0.01 + p_extra}\n"
                                       f"step1_n32_mv = {-32 * 1.25 - 0.02 + n_extra}\nfunc_errors = 0\n")
    assert steps.main([str(tmp_path / "pulse.log"), str(tmp_path / "conv.log")]) == 0
    assert "step_dev_max_mv = 0.2\n" in capsys.readouterr().out


def test_sign_of_n_step():
    # an N step printed with the wrong sign is off by twice its size
    found = steps.deviations(PULSE, {"step2_n8_mv": 8 * 1.25})
    assert found["step2_n8_mv"] == pytest.approx(2 * 8 * 1.25 + 0.02)


def test_missing_and_garbled_inputs(tmp_path):
    with pytest.raises(MeasurementError):
        steps.deviations({"s_p": 1.26}, {"step1_p1_mv": 1.27})
    with pytest.raises(MeasurementError):
        steps.deviations(PULSE, {"func_errors": 0})
    (tmp_path / "pulse.log").write_text("s_p = abc\nb_p = 0\ns_n = 1\nb_n = 0\n")
    (tmp_path / "conv.log").write_text("step1_p1_mv = 1.2\n")
    assert steps.main([str(tmp_path / "pulse.log"), str(tmp_path / "conv.log")]) == 1
    assert steps.main([str(tmp_path / "none.log"), str(tmp_path / "conv.log")]) == 1
