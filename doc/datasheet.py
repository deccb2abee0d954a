"""Writes doc/datasheet.md from a sign-off run of signoff/voudac.toml: the rows from its
spec/values.csv, offset, gain and input range from the model bench's fits, power-down and wake
from the pd and wake benches, the code widths about the MSB carry from doc/carry.md and the
mismatch statistics from doc/mismatch.md.

    python doc/datasheet.py [RUN_FOLDER]      default build/signoff/voudac
"""

import csv
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from voudac import fit  # noqa: E402
from voudac.logs import NUMBER, MeasurementError, need, read_values  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
CORNER_NAMES = {"tt": "tt, 1.8 V, 27 C", "ss_cold": "ss, 1.71 V, -40 C, R and C high",
                "ff_hot": "ff, 1.89 V, 85 C, R and C low"}
ROW5 = (0.745, 0.852, 0.955)
CLOCK = 15.625e-9
RATES = (1e3, 10e3)

# row: (short name, view, bench)
ROWS = {
    "iout_p": ("P mirror current over OUT 0.69 to 1.01 V", "extracted", "iout"),
    "iout_n": ("N mirror current over OUT 0.69 to 1.01 V", "extracted", "iout"),
    "slope": ("P/N slope mismatch", "extracted", "pulse"),
    "slope_mc": ("P/N slope mismatch, worst of 20 mismatch samples at tt", "extracted", "pulse"),
    "intercept": ("P/N intercept mismatch", "extracted", "pulse"),
    "intercept_mc": ("P/N intercept mismatch, worst of 20 mismatch samples at tt", "extracted", "pulse"),
    "comp_delay": ("comparator decision time, +-0.6 mV", "schematic", "comp"),
    "comp_errors": ("comparator wrong decisions", "schematic", "comp"),
    "mid_code": ("middle code against the line through the outer two", "extracted", "conv"),
    "power": ("analog power at 80 kS/s", "extracted", "conv"),
    "dnl": ("largest DNL", "model", "model"),
    "sndr": ("SNDR, full-scale sine (stretch)", "model", "model"),
    "function_tt": ("function errors at tt", "extracted", "conv"),
    "function": ("function errors", "extracted", "conv"),
    "stability": ("least phase margin of every loop", "schematic, extracted wiring", "loop"),
    "startup": ("slope mismatch of the first conversion after start-up", "extracted", "startup"),
    "agreement": ("model against transistors on the inputs of row 5", "model and extracted", "agree"),
    "logic_bench": ("failed checks of the logic bench", "RTL and model", "logic"),
    "logic_reset": ("unknown output bits after reset", "RTL", "logic"),
    "flow_violations": ("routing DRC and antenna violations", "routed sequencer", "flow"),
    "flow_slack_slow": ("worst slack, slow corner, 5 % derate", "routed sequencer", "flow"),
    "flow_slack_fast": ("worst slack, fast corner, 5 % derate", "routed sequencer", "flow"),
    "pd": ("VDDA current with en low", "extracted", "pd"),
    "pd_delay": ("en at the pin to en at both mirrors", "extracted", "pd"),
    "wake": ("slope mismatch of the first conversion after en rises", "extracted", "wake"),
    "wake_function": ("function errors of that conversion", "extracted", "wake"),
    "wake_clocks": ("clocks from en rising to the first valid", "extracted", "wake"),
}


def number(value, digits=3):
    value = float(value)
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.{digits}g}"


def limits():
    """Bounds of the locked rows and of the project's own rows in signoff/voudac.toml."""
    rows = []
    for name in ("voudac.limits.toml", "voudac.toml"):
        rows += tomllib.loads((ROOT / "signoff" / name).read_text()).get("spec", [])
    found = {}
    for row in rows:
        bound = f"<= {number(row['max'])}" if "max" in row else f">= {number(row['min'])}"
        found[row["name"]] = (bound, row.get("unit", ""))
    return found


def values(folder):
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file, run signoff run signoff/voudac.toml first")
    table = {}
    with path.open() as handle:
        for line in csv.DictReader(handle):
            table.setdefault(line["row"], []).append((line["where"], float(line["value"])))
    return table


def worst(name, entries, bound):
    """The worst entry against the row's bound."""
    if bound.startswith("<="):
        return max(entries, key=lambda entry: entry[1])
    return min(entries, key=lambda entry: entry[1])


def results_table(table):
    bounds = limits()
    lines = ["| row | limit | tt | ss_cold | ff_hot | unit | view | bench |",
             "|---|---|---|---|---|---|---|---|"]
    for name, (title, view, bench) in ROWS.items():
        bound, unit = bounds[name]
        entries = table.get(name)
        if not entries:
            cells = ["not measured", "", ""]
        elif name.endswith("_mc"):
            where, value = worst(name, entries, bound)
            cells = [f"{number(value)} ({where})", "", ""]
        else:
            by_corner = dict(entries)
            cells = [number(by_corner[corner]) if corner in by_corner else "" for corner in CORNERS]
        lines.append(f"| {title} | {bound} | {' | '.join(cells)} | {unit} | {view} | `{bench}` |")
    return lines


def transfer_table(folder):
    """Offset, gain and unclipped input range of each corner from its model fit, with row 5's codes."""
    lines = ["| corner | step (mV) | gain against 1.25 mV | offset (mV) | unclipped input (V) | codes of 0.745, 0.852, 0.955 V |",
             "|---|---|---|---|---|---|"]
    for corner in CORNERS:
        params = fit.read(folder / "spec" / "model" / corner / "model.params")
        step = 0.5 * (params["s_p"] + params["s_n"])
        inject = 0.5 * (params["inject_lo"] + params["inject_hi"])
        # the transition into code 128 lies where the sampled CAP meets VCM plus the trip point
        offset = params["trip"] - inject
        low, high = 0.85 + offset - 127 * step, 0.85 + offset + 127 * step
        codes = read_values(folder / "spec" / "conv" / corner / "post.log")
        row5 = ", ".join(number(codes[name]) for name in ("code_lo", "code_mid", "code_hi"))
        lines.append(f"| {corner} | {1e3 * step:.4f} | {1.25e-3 / step:.3f} | {1e3 * offset:+.2f} | "
                     f"{low:.3f} to {high:.3f} | {row5} |")
    return lines


def comparator_table(folder):
    lines = ["| corner | trip point (mV) | noise, .noise estimate (uV rms) | digital supply power (uW) |",
             "|---|---|---|---|"]
    for corner in CORNERS:
        comp = read_values(folder / "spec" / "comp" / corner / "run.log")
        conv = read_values(folder / "spec" / "conv" / corner / "run.log")
        lines.append(f"| {corner} | {comp['offset_mv']:.2f} | {comp['noise_uv']:.0f} | {conv['power_dig_uw']:.2f} |")
    return lines


# POWER-DOWN AND WAKE

def corner_value(table, row, corner):
    found = dict(table.get(row, []))
    if corner not in found:
        raise MeasurementError(f"values.csv has no {row} row at {corner}")
    if not math.isfinite(found[corner]):
        raise MeasurementError(f"values.csv: {row} at {corner} is not a number")
    return found[corner]


def supplies(folder, corner):
    """VDDA and VDDD of the pd bench at one corner, from its deck."""
    path = folder / "spec" / "pd" / corner / "run.sp"
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file, so the supplies are unknown")
    text = path.read_text(errors="replace")
    found = []
    for name in ("vdd", "vddd"):
        settings = {float(value) for value in re.findall(rf"^\.param\s+{name}\s*=\s*({NUMBER})\s*$", text, re.M | re.I)}
        if len(settings) != 1:
            raise MeasurementError(f"{path}: {name} is set {len(settings)} ways, expected one")
        found.append(settings.pop())
    return found


def power_down(folder, table, corner):
    """VDDA and VDDD current in nA, en delay and time to power-down in ns."""
    path = folder / "spec" / "pd" / corner / "run.log"
    iddd, t_off = need(read_values(path), ["iddd_na", "t_off_ns"], path)
    return {"idda_na": corner_value(table, "pd", corner), "iddd_na": iddd,
            "t_en_ns": corner_value(table, "pd_delay", corner), "t_off_ns": t_off}


def wake(folder, table, corner):
    path = folder / "spec" / "wake" / corner / "command.log"
    energy, energy_dig = need(read_values(path), ["energy_pj", "energy_dig_pj"], path)
    return {"mismatch_pct": corner_value(table, "wake", corner),
            "func_errors": corner_value(table, "wake_function", corner),
            "clocks": corner_value(table, "wake_clocks", corner),
            "energy_pj": energy, "energy_dig_pj": energy_dig}


def demand_power(rate, woken, down, vdda, vddd):
    """Mean VDDA and VDDD power in W at a conversion rate, with en low from each valid until the
    next wake: one wake's energy a conversion, and the power-down current for the rest."""
    busy = woken["clocks"] * CLOCK
    if rate * busy >= 1:
        raise MeasurementError(f"a wake takes {1e6 * busy:.2f} us, too long for {number(rate)} S/s")
    idle = 1 - rate * busy
    return (1e-12 * woken["energy_pj"] * rate + 1e-9 * down["idda_na"] * vdda * idle,
            1e-12 * woken["energy_dig_pj"] * rate + 1e-9 * down["iddd_na"] * vddd * idle)


def power_down_table(folder, table):
    lines = ["| corner | VDDA current (nA) | VDDD current (nA) | en to both mirrors (ns) | en falling to below 100 nA (ns) |",
             "|---|---|---|---|---|"]
    for corner in CORNERS:
        down = power_down(folder, table, corner)
        lines.append(f"| {corner} | {down['idda_na']:.3g} | {down['iddd_na']:.3g} | {down['t_en_ns']:.3g} | "
                     f"{down['t_off_ns']:.3g} |")
    return lines


def wake_table(folder, table):
    lines = ["| corner | slope mismatch (%) | function errors | clocks from en to valid | energy, VDDA (pJ) | energy, VDDD (pJ) |",
             "|---|---|---|---|---|---|"]
    for corner in CORNERS:
        woken = wake(folder, table, corner)
        lines.append(f"| {corner} | {woken['mismatch_pct']:.3f} | {number(woken['func_errors'])} | "
                     f"{woken['clocks']:.0f} | {woken['energy_pj']:.1f} | {woken['energy_dig_pj']:.2f} |")
    return lines


def demand_table(folder, table):
    lines = ["| corner | rate (kS/s) | VDDA (nW) | VDDD (nW) | total (nW) |", "|---|---|---|---|---|"]
    for corner in CORNERS:
        woken, down = wake(folder, table, corner), power_down(folder, table, corner)
        vdda, vddd = supplies(folder, corner)
        for rate in RATES:
            analog, digital = demand_power(rate, woken, down, vdda, vddd)
            lines.append(f"| {corner} | {number(rate / 1e3)} | {1e9 * analog:.3g} | {1e9 * digital:.3g} | "
                         f"{1e9 * (analog + digital):.3g} |")
    return lines


# MISMATCH STATISTICS

def table_at(lines, start, path):
    """The markdown table that begins at or after line start, as (first line, line after it)."""
    begin = next((index for index in range(start, len(lines) - 1) if lines[index].startswith("|")
                  and re.match(r"^\|\s*:?-{3,}", lines[index + 1])), None)
    if begin is None:
        raise MeasurementError(f"{path}: no markdown table")
    end = begin
    while end < len(lines) and lines[end].startswith("|"):
        end += 1
    return begin, end


def mismatch_section(path=ROOT / "doc" / "mismatch.md"):
    """The run table of doc/mismatch.md with the lines before it that name the run and its
    generator, and the statistics table under its heading "Rows 2 and 3"."""
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file, run make mc first")
    lines = path.read_text(errors="replace").splitlines()
    start, end = table_at(lines, 0, path)
    generator = [match[1] for match in (re.match(r"Generated by (.+?)(?:;|\.(?:\s|$))", line) for line in lines[:start]) if match]
    if not generator:
        raise MeasurementError(f"{path}: no 'Generated by' line before its first table")
    heading = next((index for index, line in enumerate(lines) if re.match(r"^#+\s*Rows 2 and 3\s*$", line)), None)
    if heading is None:
        raise MeasurementError(f"{path}: no heading 'Rows 2 and 3'")
    rows_start, rows_end = table_at(lines, heading, path)
    prose = [line for line in lines[:start] if not line.startswith(("#", "Generated by", "<!--"))]
    while prose and not prose[0].strip():
        prose.pop(0)
    while prose and not prose[-1].strip():
        prose.pop()
    intro = f"From `doc/mismatch.md`, generated by {generator[0]}."
    return [intro, ""] + prose + ([""] if prose else []) + lines[start:end] + [""] + lines[rows_start:rows_end]


def commit(folder):
    done = subprocess.run(["git", "-C", str(folder), "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    return done.stdout.strip() or "unknown"


def carry_section():
    path = ROOT / "doc" / "carry.md"
    if not path.is_file():
        return ["`make carry` has not been run, so no transistor code widths are given."]
    body = path.read_text().split("\n", 1)[1].strip()
    lines = [line.replace("## ", "### ", 1) if line.startswith("## ") else line
             for line in body.splitlines() if not line.startswith("Generated by")]
    return lines[1:] if lines and not lines[0] else lines


def document(folder):
    table = values(folder)
    text = (ROOT / "doc" / "datasheet_text.md").read_text()
    return (text.replace("{{run}}", f"`signoff run signoff/voudac.toml` at commit {commit(folder)}")
                .replace("{{results}}", "\n".join(results_table(table)))
                .replace("{{transfer}}", "\n".join(transfer_table(folder)))
                .replace("{{comparator}}", "\n".join(comparator_table(folder)))
                .replace("{{power_down}}", "\n".join(power_down_table(folder, table)))
                .replace("{{wake}}", "\n".join(wake_table(folder, table)))
                .replace("{{demand}}", "\n".join(demand_table(folder, table)))
                .replace("{{mismatch}}", "\n".join(mismatch_section()))
                .replace("{{carry}}", "\n".join(carry_section())))


def main(argv):
    folder = Path(argv[0]) if argv else ROOT / "build" / "signoff" / "voudac"
    try:
        text = document(folder.resolve())
    except (MeasurementError, KeyError, OSError, ValueError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    (ROOT / "doc" / "datasheet.md").write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
