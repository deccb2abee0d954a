import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from synthetic import CYCLE, HIGH, behavioural, build

PLOTS = Path(__file__).resolve().parents[1] / "doc" / "plots"
NAMES = ["transfer", "linearity", "spectrum", "pulse_fit", "timing", "tdec", "wake"]


def load(name):
    spec = importlib.util.spec_from_file_location(f"plot_{name}", PLOTS / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def printed(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def cells(folder, cell, extracted):
    heading = f"* {cell}, extracted by Magic" if extracted else f"* {cell}"
    (folder / "cells.spice").write_text(f"* The cells of bench x\n{heading}\n.subckt {cell} A B\n.ends\n")


# SYNTHETIC MODEL RUNS

def model_ramp(run, corner, lsb, middle=0.85):
    folder = run / "spec" / "model" / corner / "model"
    folder.mkdir(parents=True)
    inputs = np.linspace(middle - 140 * lsb, middle + 140 * lsb, 64 * 280 + 1)
    codes = np.clip(np.floor((inputs - middle) / lsb + 128), 0, 255).astype(int)
    (folder / "ramp.in").write_text("".join(f"{value:.9f}\n" for value in inputs))
    (folder / "ramp.codes").write_text("".join(f"{code}\n" for code in codes))
    return codes


def values_csv(run, rows):
    text = "row,where,value,unit,netlist\n" + "".join(f"dnl,{where},{value},LSB,schematic\n" for where, value in rows)
    (run / "spec").mkdir(parents=True, exist_ok=True)
    (run / "spec" / "values.csv").write_text(text)
    return run / "spec" / "values.csv"


# MISSING INPUTS

@pytest.mark.parametrize("name", NAMES)
def test_missing_run_folder(name, tmp_path, capsys):
    out = tmp_path / "plot.png"
    assert load(name).main([str(tmp_path / "nowhere"), "--out", str(out)]) == 1
    assert "nowhere" in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("name", NAMES)
def test_empty_run_folder(name, tmp_path):
    out = tmp_path / "plot.png"
    assert load(name).main([str(tmp_path), "--out", str(out)]) == 1
    assert not out.exists()


# MODEL

@pytest.mark.parametrize("tt, ss_cold", [(1.25, 1.0), (1.0, 1.25)])
def test_transfer_gains(tt, ss_cold, tmp_path, capsys):
    model_ramp(tmp_path, "tt", 1e-3 * tt)
    model_ramp(tmp_path, "ss_cold", 1e-3 * ss_cold, middle=0.84)
    out = tmp_path / "transfer.png"
    assert load("transfer").main([str(tmp_path), "--out", str(out)]) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["lsb_mv_tt"] == pytest.approx(tt, abs=0.005)
    assert figures["lsb_mv_ss_cold"] == pytest.approx(ss_cold, abs=0.005)
    assert figures["mid_v_ss_cold"] == pytest.approx(0.84, abs=0.5e-3)
    assert figures["lsb_spread_pct"] == pytest.approx(25, abs=0.5)
    assert out.stat().st_size > 5000


def test_transfer_falling_codes(tmp_path):
    folder = tmp_path / "spec" / "model" / "tt" / "model"
    model_ramp(tmp_path, "tt", 1.25e-3)
    codes = (folder / "ramp.codes").read_text().split()
    (folder / "ramp.codes").write_text("".join(f"{255 - int(code)}\n" for code in codes))
    assert load("transfer").main([str(tmp_path), "--out", str(tmp_path / "x.png")]) == 1


@pytest.mark.parametrize("rows", [[("tt", 0.2), ("ss_cold", 0.5)], [("ss_cold", 0.5), ("tt", 0.2)]])
def test_worst_corner_either_order(rows, tmp_path):
    assert load("linearity").worst_corner(values_csv(tmp_path, rows)) == ("ss_cold", 0.5)


@pytest.mark.parametrize("value", ["", "abc", "nan"])
def test_worst_corner_garbled(value, tmp_path):
    path = values_csv(tmp_path, [("tt", 0.2), ("ss_cold", value)])
    with pytest.raises(load("linearity").MeasurementError):
        load("linearity").worst_corner(path)


def test_linearity_needs_values_csv(tmp_path, capsys):
    model_ramp(tmp_path, "tt", 1.25e-3)
    assert load("linearity").main([str(tmp_path), "--out", str(tmp_path / "x.png")]) == 1
    assert "values.csv" in capsys.readouterr().err


def test_linearity_codes_of_another_run(tmp_path, capsys):
    model_ramp(tmp_path, "tt", 1.25e-3)
    values_csv(tmp_path, [("tt", 0.5)])
    assert load("linearity").main([str(tmp_path), "--out", str(tmp_path / "x.png")]) == 1
    assert "not that run's" in capsys.readouterr().err


def test_spectrum_level(tmp_path, capsys):
    spectrum = load("spectrum")
    folder = tmp_path / "spec" / "model" / "tt" / "model"
    folder.mkdir(parents=True)
    samples, cycles = 4096, 67
    codes = np.round(127.5 + 64 * np.sin(2 * np.pi * cycles * np.arange(samples) / samples)).astype(int)
    (folder / "sine.codes").write_text("".join(f"{code}\n" for code in codes))
    out = tmp_path / "spectrum.png"
    assert spectrum.main([str(tmp_path), "--out", str(out)]) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["signal_dbfs"] == pytest.approx(20 * math.log10(64 / 128), abs=0.05)
    assert out.is_file()


# PULSE BENCH

def pulse_log(folder, p_slope=1.2, p_icpt=0.01, n_slope=1.1, n_icpt=0.02, garble=None):
    folder.mkdir(parents=True)
    lines = []
    for length in (1, 2, 4, 8, 16, 32, 64):
        lines.append(f"dvp{length} = {1e-3 * (p_slope * length + p_icpt):.10e}")
        lines.append(f"dvn{length} = {1e-3 * (-n_slope * length + n_icpt):.10e}")
    if garble:
        lines = [f"{garble} = abc" if line.startswith(f"{garble} ") else line for line in lines]
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    cells(folder, "voudac_core", extracted=True)


def test_pulse_fit_draws(tmp_path, capsys):
    pulse_log(tmp_path / "spec" / "pulse" / "tt")
    out = tmp_path / "pulse_fit.png"
    assert load("pulse_fit").main([str(tmp_path), "--out", str(out)]) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["s_p"] == pytest.approx(1.2, rel=1e-6)
    assert figures["s_n"] == pytest.approx(1.1, rel=1e-6)
    assert figures["b_n"] == pytest.approx(0.02, abs=1e-6)
    assert out.stat().st_size < 80_000


def test_pulse_fit_garbled(tmp_path):
    pulse_log(tmp_path / "spec" / "pulse" / "tt", garble="dvn4")
    assert load("pulse_fit").main([str(tmp_path), "--out", str(tmp_path / "x.png")]) == 1


def test_pulse_fit_unknown_view(tmp_path):
    pulse_log(tmp_path / "spec" / "pulse" / "tt")
    (tmp_path / "spec" / "pulse" / "tt" / "cells.spice").unlink()
    assert load("pulse_fit").main([str(tmp_path), "--out", str(tmp_path / "x.png")]) == 1


# WAVEFORMS OF THE CONV BENCH

def conv_run(run, timing, samp_delay=1e-9):
    """The first two conversions, 0.745 V then 0.852 V, with the second's cycle 0 where timing.py
    expects it; returns the second's code."""
    folder = run / "spec" / "conv" / "tt"
    folder.mkdir(parents=True)
    first, second = behavioural(0.745), behavioural(0.852)
    build(folder / "conv.dat", [first, second], step=5e-9, lead=timing.START - 10 * CYCLE)
    time = np.arange(0, timing.START + 11 * CYCLE, 5e-9)
    samp = np.zeros_like(time)
    for start in (timing.START - 10 * CYCLE, timing.START):
        samp[(time >= start + samp_delay) & (time < start + 78 * timing.CLOCK)] = HIGH
    table = np.column_stack([time, samp] + [np.zeros_like(time)] * 6)
    header = "time " + " ".join(f"v(xconv.{name})" for name in timing.TIMING)
    np.savetxt(folder / "timing.dat", table, fmt="%.8e", header=header, comments="")
    cells(folder, "voudac_core", extracted=True)
    return second[1]


def test_timing_draws_second_conversion(tmp_path, capsys):
    timing = load("timing")
    code = conv_run(tmp_path, timing)
    assert code != behavioural(0.745)[1]
    out = tmp_path / "timing.png"
    assert timing.main([str(tmp_path), "--out", str(out)]) == 0
    assert printed(capsys.readouterr().out)["code"] == code
    assert out.stat().st_size < 80_000


def test_timing_off_schedule(tmp_path, capsys):
    timing = load("timing")
    conv_run(tmp_path, timing, samp_delay=1e-6)
    assert timing.main([str(tmp_path), "--out", str(tmp_path / "x.png")]) == 1
    assert "schedule" in capsys.readouterr().err


# DECISION TIME

def tdec_run(run, corner, positive, negative, drop=None):
    folder = run / "spec" / "tdec" / corner
    folder.mkdir(parents=True)
    lines = ["trip_after_pos_mv = -4.9", "trip_after_neg_mv = -4.9"]
    for index, (magnitude, up, down) in enumerate(zip((1e-5, 1e-3, 1e-1), positive, negative), 1):
        lines += [f"dv_{index} = {magnitude:g}", f"t_pos_{index} = {up}", f"t_neg_{index} = {down}"]
    lines = [line for line in lines if not (drop and line.startswith(f"{drop} "))]
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    for cell in ("strongarm", "srlatch"):
        with (folder / "cells.spice").open("a") as netlist:
            netlist.write(f"* {cell}\n.subckt {cell} A B\n.ends\n")


def test_tdec_slowest_either_sign(tmp_path, capsys):
    tdec_run(tmp_path / "a", "tt", (12, 9, 5), (11, 9, 6))
    tdec_run(tmp_path / "b", "ss_cold", (14, 10, 6), (15, 10, 7))
    out = tmp_path / "tdec.png"
    assert load("tdec").main([str(tmp_path / "a"), str(tmp_path / "b"), "--out", str(out)]) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["t_slowest_ns_tt"] == 12
    assert figures["t_slowest_ns_ss_cold"] == 15
    assert figures["t_fastest_ns_tt"] == 5
    assert out.is_file()


def test_tdec_missing_point(tmp_path, capsys):
    tdec_run(tmp_path, "tt", (12, 9, 5), (11, 9, 6), drop="t_neg_2")
    assert load("tdec").main([str(tmp_path), "--out", str(tmp_path / "x.png")]) == 1
    assert "t_neg_2" in capsys.readouterr().err


# WAKE FROM POWER-DOWN

WAKE_EN = 0.505e-6
WAKE_CLOCKS = 900


def levels(time, spans, edge=0.2e-9):
    """HIGH inside each (rise, fall) span, with linear edges centred on its times."""
    value = np.zeros_like(time)
    for rise, fall in spans:
        value = np.maximum(value, np.interp(time, [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2],
                                            [0, HIGH, HIGH, 0], left=0, right=0))
    return value


def wake_run(run, plot, clkc_shift=0.0, garble=False):
    """A wake with en rising at WAKE_EN, a one-clock request 0.3 us later, the first clkc where the
    power-on calibration must put it and valid WAKE_CLOCKS clocks after en. IDDA is 1 nA before en
    and 2 uA after it, with a 20 uA spike of 1 ns inside clock 100."""
    folder = run / "spec" / "wake" / "tt"
    (folder / "wake").mkdir(parents=True)
    clock = plot.CLOCK
    valid = WAKE_EN + WAKE_CLOCKS * clock
    first_clkc = (np.floor(WAKE_EN / clock) + 3 + 320 + 72) * clock + 1e-9 + clkc_shift
    spike = WAKE_EN + 100 * clock + 5e-9
    stop = valid + 0.15e-6
    marks = [WAKE_EN, WAKE_EN + 0.3e-6, valid, first_clkc, spike, spike + 1e-9]
    time = np.union1d(np.arange(0, stop, 5e-9), np.concatenate([[mark - 0.1e-9, mark + 0.1e-9] for mark in marks]))
    en = levels(time, [(WAKE_EN, 1)])
    start = levels(time, [(WAKE_EN + 0.3e-6, WAKE_EN + 0.3e-6 + clock)])
    valid_trace = levels(time, [(valid, 1)])
    clkc = levels(time, [(first_clkc + index * 80 * clock, first_clkc + (index * 80 + 8) * clock) for index in range(8)])
    idda = -np.where(time < WAKE_EN, 1e-9, 2e-6) - levels(time, [(spike, spike + 1e-9)], edge=0.2e-9) / HIGH * 20e-6
    supplies = [en, start, valid_trace, np.full_like(time, 1.8), idda, np.full_like(time, 1.8), np.full_like(time, -0.1e-6)]
    header = "time v(xconv.en) v(xconv.start) v(xconv.valid) v(vdda) i(vdda) v(vddd) i(vddd)"
    np.savetxt(folder / "wake" / "wake.dat", np.column_stack([time] + supplies), fmt="%.10e", header=header, comments="")
    if garble:
        lines = (folder / "wake" / "wake.dat").read_text().splitlines()
        lines[50] = lines[50].replace(lines[50].split()[5], "abc")
        (folder / "wake" / "wake.dat").write_text("\n".join(lines) + "\n")
    cap = np.full_like(time, 0.79)
    converter = [cap, np.full_like(time, 0.85), clkc, np.zeros_like(time), valid_trace] + [np.zeros_like(time)] * 8
    header = "time " + " ".join(f"c{index}" for index in range(len(converter)))
    np.savetxt(folder / "wake" / "startup.dat", np.column_stack([time] + converter), fmt="%.10e", header=header, comments="")
    cells(folder, "voudac_core", extracted=True)


def zero_column(path, index):
    lines = path.read_text().splitlines()
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        row[index] = "0"
    path.write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")


def test_wake_draws(tmp_path, capsys):
    plot = load("wake")
    wake_run(tmp_path, plot)
    out = tmp_path / "wake.png"
    assert plot.main([str(tmp_path), "--out", str(out)]) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["clocks"] == pytest.approx(WAKE_CLOCKS, abs=1e-3)
    assert figures["request_us"] == pytest.approx(0.3, abs=1e-4)
    # 2 uA from 1.8 V for 900 clocks, and the spike's 20 fC
    assert figures["energy_pj"] == pytest.approx(1.8 * (2e-6 * WAKE_CLOCKS * plot.CLOCK + 20e-15) * 1e12, rel=1e-3)
    # the spike's charge spread over its clock
    assert figures["idda_peak_ua"] == pytest.approx(2 + 20 / 15.625, rel=1e-3)
    assert out.stat().st_size < 80_000


def test_wake_off_schedule(tmp_path, capsys):
    plot = load("wake")
    wake_run(tmp_path, plot, clkc_shift=80 * plot.CLOCK)
    assert plot.main([str(tmp_path), "--out", str(tmp_path / "x.png")]) == 1
    assert "schedule" in capsys.readouterr().err


def test_wake_garbled(tmp_path, capsys):
    plot = load("wake")
    wake_run(tmp_path, plot, garble=True)
    assert plot.main([str(tmp_path), "--out", str(tmp_path / "x.png")]) == 1
    assert "wake.dat" in capsys.readouterr().err
    assert not (tmp_path / "x.png").exists()


def test_wake_without_request(tmp_path, capsys):
    plot = load("wake")
    wake_run(tmp_path, plot)
    zero_column(tmp_path / "spec" / "wake" / "tt" / "wake" / "wake.dat", 2)
    assert plot.main([str(tmp_path), "--out", str(tmp_path / "x.png")]) == 1
    assert "request" in capsys.readouterr().err


def test_wake_without_clkc(tmp_path, capsys):
    plot = load("wake")
    wake_run(tmp_path, plot)
    zero_column(tmp_path / "spec" / "wake" / "tt" / "wake" / "startup.dat", 3)
    assert plot.main([str(tmp_path), "--out", str(tmp_path / "x.png")]) == 1
    assert "clkc never rises" in capsys.readouterr().err
