import pytest
from voudac import fit
from voudac.logs import MeasurementError

LENGTHS = (1, 4, 16, 64)


def logs(tmp_path, s_p=1.2e-3, b_p=20e-6, s_n=1.1e-3, b_n=-10e-6, droop_mv_us=0.003,
         trip="-4.5", noise="100", samp=("0.016", "-0.032", "-0.05", "0.25")):
    pulse = tmp_path / "pulse.log"
    lines = [f"dvp{t} = {s_p * t + b_p:.9g}" for t in LENGTHS] + [f"dvn{t} = {-s_n * t + b_n:.9g}" for t in LENGTHS]
    lines += [f"droop_mv_us = {droop_mv_us}"]
    pulse.write_text("\n".join(lines) + "\n")
    trip_log = tmp_path / "trip.log"
    trip_log.write_text(f"offset_mv = {trip}\nhysteresis_mv = 0\nnoise_uv = {noise}\n")
    samp_log = tmp_path / "samp.log"
    samp_log.write_text("settle_down_mv = {}\nsettle_up_mv = {}\nopen_step_low_mv = {}\nopen_step_high_mv = {}\n".format(*samp))
    return pulse, trip_log, samp_log


def test_known_parameters(tmp_path):
    found = fit.parameters(*logs(tmp_path))
    value = {name: found[name][0] for name in found}
    assert value["s_p"] == pytest.approx(1.2e-3, rel=1e-6)
    assert value["s_n"] == pytest.approx(1.1e-3, rel=1e-6)
    # droop of 3 mV/ms over one cycle of 1.25 us is 3.75 uV, taken out of each intercept
    assert value["droop"] == pytest.approx(3.0)
    assert value["b_p"] == pytest.approx(20e-6 - 3.75e-6, abs=1e-9)
    assert value["b_n"] == pytest.approx(-10e-6 - 3.75e-6, abs=1e-9)
    assert value["trip"] == pytest.approx(-4.5e-3)
    assert value["sigma"] == pytest.approx(100e-6)
    # 0.016 mV left above the input going down and 0.032 mV below it going up, of 320 mV
    assert value["settle"] == pytest.approx(0.5 * (0.016 + 0.032) / 320)
    assert value["inject_lo"] == pytest.approx(-0.05e-3)
    assert value["inject_hi"] == pytest.approx(0.25e-3)
    assert found["trip"][1].name == "trip.log" and found["s_p"][1].name == "pulse.log"


def test_written_file_reads_back(tmp_path):
    found = fit.parameters(*logs(tmp_path))
    fit.write(found, tmp_path / "model.params")
    assert fit.read(tmp_path / "model.params") == pytest.approx({name: found[name][0] for name in found})
    assert "pulse.log" in (tmp_path / "model.params").read_text()


def test_missing_and_garbled_inputs_fail(tmp_path):
    pulse, trip_log, samp_log = logs(tmp_path, noise="nan")
    with pytest.raises(MeasurementError):
        fit.parameters(pulse, trip_log, samp_log)
    with pytest.raises(MeasurementError):
        fit.parameters(pulse, tmp_path / "absent.log", samp_log)
    pulse, trip_log, samp_log = logs(tmp_path)
    samp_log.write_text("settle_down_mv = 0\n")
    with pytest.raises(MeasurementError):
        fit.parameters(pulse, trip_log, samp_log)


def test_a_mirror_that_moves_cap_the_wrong_way_fails(tmp_path):
    with pytest.raises(MeasurementError):
        fit.parameters(*logs(tmp_path, s_n=-1.1e-3))


def test_garbled_or_short_parameter_file_fails(tmp_path):
    found = fit.parameters(*logs(tmp_path))
    path = tmp_path / "model.params"
    fit.write(found, path)
    text = path.read_text()
    path.write_text(text.replace("s_p = ", "s_p = x"))
    with pytest.raises(MeasurementError):
        fit.read(path)
    path.write_text("\n".join(line for line in text.splitlines() if not line.startswith("sigma")))
    with pytest.raises(MeasurementError):
        fit.read(path)
    with pytest.raises(MeasurementError):
        fit.read(tmp_path / "absent.params")
