import shutil
from pathlib import Path

import pytest
from voudac import ramp
from voudac.logs import MeasurementError

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus")

STEP = 1.25e-3
IDEAL = {"vcm": 0.85, "s_p": STEP, "b_p": 0.0, "s_n": STEP, "b_n": 0.0, "droop": 0.0, "settle": 0.0,
         "inject_lo": 0.0, "inject_hi": 0.0, "trip": 0.0, "sigma": 0.0}


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return ramp.compile_model(tmp_path_factory.mktemp("model"))


def codes(image, tmp_path, inputs, **changes):
    return ramp.convert(image, inputs, tmp_path, "case", IDEAL | changes)


def test_ideal_search_gives_the_ideal_code(image, tmp_path):
    # the transition into code k lies at VCM + (k - 128) steps
    inputs = [0.85 + (k - 128 + offset) * STEP for k in (1, 60, 127, 128, 129, 200, 255) for offset in (0.3, 0.7)]
    assert codes(image, tmp_path, inputs) == [1, 1, 60, 60, 127, 127, 128, 128, 129, 129, 200, 200, 255, 255]
    assert codes(image, tmp_path, [0.6, 1.1]) == [0, 255]


def test_trip_point_and_injection_shift_the_transfer(image, tmp_path):
    # a trip point 2 steps below VCM and a gate step of +1 step each move every code up by 2 or 1
    base = [0.85 + (k - 128 + 0.5) * STEP for k in (100, 150)]
    assert codes(image, tmp_path, base, trip=-2 * STEP) == [102, 152]
    assert codes(image, tmp_path, base, inject_lo=STEP, inject_hi=STEP) == [101, 151]


def test_n_steps_longer_than_p_steps_widen_code_128(image, tmp_path):
    # code 128 runs from VCM to VCM + 64 S_N - 63 S_P: 1.64 steps with S_N 1 % above S_P,
    # 0.36 steps with S_P 1 % above S_N
    inputs = [0.85 + x * STEP for x in (0.2, 0.5, 1.5, 1.8)]
    assert codes(image, tmp_path, inputs, s_n=1.01 * STEP) == [128, 128, 128, 129]
    assert codes(image, tmp_path, inputs, s_p=1.01 * STEP) == [128, 129, 130, 130]


def test_intercepts_add_to_each_pulse(image, tmp_path):
    # B_P of +0.5 step on each of seven P pulses lifts the bottom of the range by 3.5 steps
    assert codes(image, tmp_path, [0.85 - 127.5 * STEP + 0.2 * STEP], b_p=0.5 * STEP) == [3]


def test_relative_folders_as_make_ramp_gives_them(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    image = ramp.compile_model(Path("build") / "ramp")
    assert ramp.convert(Path("build") / "ramp" / "model.vvp", [0.85 + 0.5 * STEP], Path("build") / "ramp", "case",
                        IDEAL) == [128]
    assert image.is_absolute()


def test_a_model_run_that_fails_is_an_error(image, tmp_path):
    with pytest.raises(MeasurementError):
        ramp.convert(tmp_path / "absent.vvp", [0.85], tmp_path, "case", IDEAL)
