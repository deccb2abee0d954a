import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def load():
    spec = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


datasheet = load()
MeasurementError = datasheet.MeasurementError

SUPPLIES = {"tt": (1.8, 1.8), "ss_cold": (1.71, 1.71), "ff_hot": (1.89, 1.89)}


def pd_run(run, corner, idda=4.0, iddd=0.5, t_en=0.4, t_off=140.0, vdd=None, drop=None):
    folder = run / "spec" / "pd" / corner
    folder.mkdir(parents=True)
    lines = [f"iddd_na = {iddd}", f"t_off_ns = {t_off}"]
    (folder / "run.log").write_text("".join(f"{line}\n" for line in lines if not (drop and line.startswith(drop))))
    vdda, vddd = vdd or SUPPLIES[corner]
    (folder / "run.sp").write_text(f"* run at {corner}\n.param vdd={vdda}\n.param vddd={vddd}\n.include cells.spice\n")
    return [("pd", corner, idda), ("pd_delay", corner, t_en)]


def wake_run(run, corner, energy=80.0, energy_dig=4.0, clocks=960, mismatch=0.2):
    folder = run / "spec" / "wake" / corner
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(f"mismatch_pct = {mismatch}\nclocks = {clocks}\n"
                                        f"energy_pj = {energy}\nenergy_dig_pj = {energy_dig}\n")
    return [("wake", corner, mismatch), ("wake_function", corner, 0), ("wake_clocks", corner, clocks)]


def values_csv(run, rows):
    text = "row,where,value,unit,netlist\n" + "".join(f"{row},{where},{value},x,schematic\n" for row, where, value in rows)
    (run / "spec" / "values.csv").write_text(text)
    return datasheet.values(run)


def whole_run(run, overrides=None):
    overrides = overrides or {}
    rows = []
    for corner in datasheet.CORNERS:
        rows += pd_run(run, corner, **overrides.get(("pd", corner), {}))
        rows += wake_run(run, corner, **overrides.get(("wake", corner), {}))
    return values_csv(run, rows)


# ENERGY ON DEMAND

WOKEN = {"energy_pj": 80.0, "energy_dig_pj": 4.0, "clocks": 960}
DOWN = {"idda_na": 4.0, "iddd_na": 0.5}


@pytest.mark.parametrize("rate, analog, digital", [
    # a wake of 960 clocks is 15 us, so power-down fills 98.5 % of 1 ms and 85 % of 100 us
    (1e3, 80e-9 + 4e-9 * 1.8 * 0.985, 4e-9 + 0.5e-9 * 1.7 * 0.985),
    (10e3, 800e-9 + 4e-9 * 1.8 * 0.85, 40e-9 + 0.5e-9 * 1.7 * 0.85),
])
def test_demand_power(rate, analog, digital):
    found = datasheet.demand_power(rate, WOKEN, DOWN, vdda=1.8, vddd=1.7)
    assert found == pytest.approx((analog, digital), rel=1e-9)


def test_demand_faster_than_a_wake():
    with pytest.raises(MeasurementError, match="too long"):
        datasheet.demand_power(70e3, WOKEN, DOWN, vdda=1.8, vddd=1.8)


def test_demand_table(tmp_path):
    table = whole_run(tmp_path, {("pd", "ss_cold"): {"idda": 3.0, "iddd": 1.0},
                                   ("wake", "ff_hot"): {"energy": 90.0, "energy_dig": 2.0}})
    rows = {tuple(cell.strip() for cell in line.strip("|").split("|")[:2]): line
            for line in datasheet.demand_table(tmp_path, table)[2:]}
    assert len(rows) == 6
    # 80 pJ at 1 kS/s and 3 nA from 1.71 V for 98.5 % of the time
    assert f"| {80 + 3 * 1.71 * 0.985:.3g} |" in rows[("ss_cold", "1")]
    assert f"| {4 + 1.0 * 1.71 * 0.985:.3g} |" in rows[("ss_cold", "1")]
    assert f"| {900 + 4 * 1.89 * 0.85:.3g} |" in rows[("ff_hot", "10")]
    assert f"| {20 + 0.5 * 1.89 * 0.85:.3g} |" in rows[("ff_hot", "10")]


def test_supplies_set_twice(tmp_path):
    pd_run(tmp_path, "tt")
    with (tmp_path / "spec" / "pd" / "tt" / "run.sp").open("a") as deck:
        deck.write(".param vdd=1.71\n")
    with pytest.raises(MeasurementError, match="vdd is set 2 ways"):
        datasheet.supplies(tmp_path, "tt")


# POWER-DOWN AND WAKE TABLES

def test_power_down_table(tmp_path):
    table = whole_run(tmp_path, {("pd", "ff_hot"): {"idda": 16.0, "t_off": 95.0}})
    lines = datasheet.power_down_table(tmp_path, table)
    assert lines[4] == "| ff_hot | 16 | 0.5 | 0.4 | 95 |"


def test_power_down_without_a_figure(tmp_path):
    rows = pd_run(tmp_path, "tt", drop="t_off_ns")
    table = values_csv(tmp_path, rows)
    with pytest.raises(MeasurementError, match="t_off_ns"):
        datasheet.power_down(tmp_path, table, "tt")


def test_power_down_garbled(tmp_path):
    rows = pd_run(tmp_path, "tt", iddd="abc")
    table = values_csv(tmp_path, rows)
    with pytest.raises(MeasurementError, match="iddd_na"):
        datasheet.power_down(tmp_path, table, "tt")


def test_wake_without_its_row(tmp_path):
    rows = [row for row in wake_run(tmp_path, "tt") if row[0] != "wake_clocks"]
    table = values_csv(tmp_path, rows)
    with pytest.raises(MeasurementError, match="wake_clocks"):
        datasheet.wake(tmp_path, table, "tt")


def test_wake_table(tmp_path):
    table = whole_run(tmp_path, {("wake", "tt"): {"energy": 76.84, "energy_dig": 3.444, "clocks": 962.7}})
    assert datasheet.wake_table(tmp_path, table)[2] == "| tt | 0.200 | 0 | 963 | 76.8 | 3.44 |"


# LIMITS AND ROWS

def test_limits_hold_project_rows():
    bounds = datasheet.limits()
    assert bounds["wake_clocks"] == ("<= 2000", "clocks")
    assert bounds["pd"] == ("<= 100", "nA")
    assert "slope" in bounds


def test_results_table_has_every_row():
    lines = datasheet.results_table({"pd": [("tt", 3.95)]})
    assert len(lines) == 2 + len(datasheet.ROWS)
    assert "| VDDA current with en low | <= 100 | 3.95 |  |  | nA | extracted | `pd` |" in lines


# MISMATCH STATISTICS

MISMATCH = """# Mismatch yield of rows 2 and 3

Generated by `python -m voudac.mismatch` (`make mc`); do not edit by hand.

The pulse bench on the extracted core, run by `signoff sim x` at commit abc1234.

| corner | samples | seed | folder |
|---|---|---|---|
| tt | 100 | 7 | `build/mc/tt` |

## Rows 2 and 3

| corner | figure | mean |
|---|---|---|
| tt | slope | 0.01 |
"""


def test_mismatch_tables(tmp_path):
    path = tmp_path / "mismatch.md"
    path.write_text(MISMATCH)
    lines = datasheet.mismatch_section(path)
    assert lines[0] == "From `doc/mismatch.md`, generated by `python -m voudac.mismatch` (`make mc`)."
    assert "run by `signoff sim x` at commit abc1234" in "\n".join(lines)
    table = lines.index("| corner | samples | seed | folder |")
    assert lines[table:table + 3] == ["| corner | samples | seed | folder |", "|---|---|---|---|", "| tt | 100 | 7 | `build/mc/tt` |"]
    assert lines[-3:] == ["| corner | figure | mean |", "|---|---|---|", "| tt | slope | 0.01 |"]
    assert not any(line.startswith("#") for line in lines)


def test_mismatch_without_statistics(tmp_path):
    path = tmp_path / "mismatch.md"
    path.write_text(MISMATCH.split("## Rows 2 and 3")[0])
    with pytest.raises(MeasurementError, match="Rows 2 and 3"):
        datasheet.mismatch_section(path)


def test_mismatch_missing(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        datasheet.mismatch_section(tmp_path / "mismatch.md")


def test_mismatch_without_table(tmp_path):
    path = tmp_path / "mismatch.md"
    path.write_text(MISMATCH.split("| corner")[0])
    with pytest.raises(MeasurementError, match="no markdown table"):
        datasheet.mismatch_section(path)


def test_mismatch_without_generator(tmp_path):
    path = tmp_path / "mismatch.md"
    path.write_text(MISMATCH.replace("Generated by", "Made by"))
    with pytest.raises(MeasurementError, match="Generated by"):
        datasheet.mismatch_section(path)


def test_datasheet_fails_without_mismatch(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(datasheet, "document", lambda folder: datasheet.mismatch_section(tmp_path / "none.md"))
    assert datasheet.main([str(tmp_path)]) == 1
    assert "none.md: no such file" in capsys.readouterr().err
