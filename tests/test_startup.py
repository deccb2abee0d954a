import numpy as np
import pytest

from synthetic import CLOCK, CYCLE, build
from voudac import decks, startup, startup_bench, waves
from voudac.conv import COLUMNS
from voudac.logs import MeasurementError


def with_pulses(path, decisions, s_p, s_n, start=0.80, kicks=()):
    """Rewrite CAP of a one-conversion file so that each pulse moves it by its slope, and CAP
    steps by kicks[k] when clkc rises for decision k, as the comparator's kickback does."""
    data = waves.read(path, COLUMNS)
    lines = path.read_text().splitlines()
    cap = np.full_like(data.time, start)
    conversion = CYCLE  # lead of synthetic.build
    for cycle, kick in enumerate(kicks, start=1):
        cap[data.time >= conversion + cycle * CYCLE + 72 * CLOCK] += kick
    for cycle in range(2, 9):
        clocks = 64 >> (cycle - 2)
        rate = s_p if decisions[cycle - 2] == 0 else -s_n
        begin = conversion + cycle * CYCLE + 2 * CLOCK
        cap += rate * np.clip((data.time - begin) / CLOCK, 0, clocks)
    rows = [lines[0]] + [" ".join([row.split()[0], f"{value:.9e}"] + row.split()[2:]) for row, value in zip(lines[1:], cap)]
    path.write_text("\n".join(rows) + "\n")
    return path


def make(tmp_path, decisions, s_p, s_n, kicks=()):
    path = build(tmp_path / "startup_1.dat", [(decisions, 0, [0.0] * 8)], step=1e-9)
    return with_pulses(path, decisions, s_p, s_n, kicks=kicks)


DECISIONS = [0, 1, 0, 1, 0, 1, 0, 1]  # up 64, dn 32, up 16, dn 8 ... (an input 60 mV under VCM)


def test_known_answer(tmp_path):
    path = make(tmp_path, DECISIONS, 1.25e-3, 1.25e-3 * 1.004)
    value = startup.mismatch_pct(startup.steps(waves.read(path, COLUMNS)))
    assert value == pytest.approx(200 * 0.004 / 2.004, rel=1e-3)


@pytest.mark.parametrize("s_p, s_n", [(1.25e-3, 1.20e-3), (1.20e-3, 1.25e-3)])
def test_either_order(tmp_path, s_p, s_n):
    path = make(tmp_path, DECISIONS, s_p, s_n)
    found = startup.steps(waves.read(path, COLUMNS))
    assert startup.slope(found, "p") == pytest.approx(s_p, rel=1e-6)
    assert startup.slope(found, "n") == pytest.approx(s_n, rel=1e-6)
    assert startup.mismatch_pct(found) == pytest.approx(200 * 0.05 / 2.45, rel=1e-3)


def test_first_kickback_is_left_out(tmp_path):
    # 1 mV of extra kickback at the first decision would add 2.5 % to the 32-clock step after it
    path = make(tmp_path, DECISIONS, 1.25e-3, 1.25e-3, kicks=(-1e-3,))
    found = startup.steps(waves.read(path, COLUMNS))
    assert [clocks for clocks, _, _ in found] == [32, 16, 8, 4, 2, 1]
    assert startup.mismatch_pct(found) == pytest.approx(0, abs=1e-9)


def test_long_pulses_only(tmp_path):
    # extra charge in the 8- and 4-clock steps must not count
    path = make(tmp_path, DECISIONS, 1.25e-3, 1.20e-3, kicks=(0, 0, 0, -1.25e-3, 1.25e-3))
    found = startup.steps(waves.read(path, COLUMNS))
    assert startup.slope(found, "p") == pytest.approx(1.25e-3, rel=1e-6)
    assert startup.slope(found, "n") == pytest.approx(1.20e-3, rel=1e-6)


def test_direction_follows_decision(tmp_path):
    path = make(tmp_path, [1, 0, 1, 1, 1, 1, 1, 1], 1.25e-3, 0.625e-3)
    found = startup.steps(waves.read(path, COLUMNS))
    assert found[0][2] == "p" and found[0][0] == 32 and found[0][1] > 0 and found[1][1] < 0
    assert startup.slope(found, "n") == pytest.approx(0.625e-3, rel=1e-6)


def test_one_direction_only_fails(tmp_path):
    path = make(tmp_path, [0] * 8, 1.25e-3, 1.25e-3)
    with pytest.raises(MeasurementError, match="one direction"):
        startup.mismatch_pct(startup.steps(waves.read(path, COLUMNS)))


def test_worst_of_runs_and_missing_input(tmp_path, capsys):
    make(tmp_path, DECISIONS, 1.25e-3, 1.25e-3)
    second = build(tmp_path / "startup_2.dat", [(DECISIONS, 0, [0.0] * 8)], step=1e-9)
    with_pulses(second, DECISIONS, 1.25e-3, 1.30e-3)
    assert startup.main([str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "mismatch_pct = 3.92157" in printed
    assert startup.main([str(tmp_path / "empty")]) == 1


def test_supplied_cells_are_left_out(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".SUBCKT rdcm_p A B\nM1 A B 0 0 n\n.ends\n.subckt dac_cap CAP VSS\n.ends dac_cap\n")
    supplied = decks.subcircuits(netlist)
    assert supplied == {"rdcm_p", "dac_cap"}
    deck = ["title", ".subckt RDCM_P a b", "m1 a b 0 0 n", ".ends rdcm_p",
            ".subckt voudac_core a b", "xp a b rdcm_p", ".ends", "v1 a 0 1"]
    assert decks.without(deck, supplied) == ["title", ".subckt voudac_core a b", "xp a b rdcm_p", ".ends", "v1 a 0 1"]


def test_missing_case_fails(tmp_path):
    with pytest.raises(MeasurementError):
        startup_bench.measure(tmp_path)


def test_log_errors():
    log = "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n" \
          "Note: True gmin stepping completed\nvp1 = 0.77\n"
    assert decks.log_errors(log) == []
    assert decks.log_errors(log + "Error: no such vector v(cap)\n") == ["Error: no such vector v(cap)"]
    assert decks.log_errors("doAnalyses: TRAN:  Timestep too small\n")
    assert decks.log_errors("meas tran vp1 = failed\n")


def test_probes_follow_a_flat_core(tmp_path):
    lines = [".ic v(xconv.xana.xcore.xp.mg)=0 v(xconv.xana.xcore.xn.mg)=1", "save v(xconv.xana.cap)"]
    flat = tmp_path / "flat.spice"
    flat.write_text(".subckt voudac_core VDDA VSS\nX0 xp_mg a VDDA VDDA p\n.ends\n")
    assert decks.flat_nets(lines, flat) == [
        ".ic v(xconv.xana.xcore.xp_mg)=0 v(xconv.xana.xcore.xn_mg)=1", "save v(xconv.xana.cap)"]
    hierarchical = tmp_path / "schematic.spice"
    hierarchical.write_text(".subckt voudac_core VDDA VSS\nxp VDDA VSS rdcm_p\n.ends\n")
    assert decks.flat_nets(lines, hierarchical) == lines
    assert decks.flat_nets(lines, None) == lines
