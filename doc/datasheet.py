"""Writes doc/datasheet.md from a sign-off run of signoff/voudac.toml: the rows from its
spec/values.csv, offset, gain and input range from the model bench's fits, and the code widths
about the MSB carry from doc/carry.md.

    python doc/datasheet.py [RUN_FOLDER]      default build/signoff/voudac
"""

import csv
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from voudac import fit  # noqa: E402
from voudac.logs import MeasurementError, read_values  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
CORNER_NAMES = {"tt": "tt, 1.8 V, 27 C", "ss_cold": "ss, 1.71 V, -40 C, R and C high",
                "ff_hot": "ff, 1.89 V, 85 C, R and C low"}
ROW5 = (0.745, 0.852, 0.955)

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
}


def number(value, digits=3):
    value = float(value)
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.{digits}g}"


def limits():
    rows = tomllib.loads((ROOT / "signoff" / "voudac.limits.toml").read_text())["spec"]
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
                .replace("{{carry}}", "\n".join(carry_section())))


def main(argv):
    folder = Path(argv[0]) if argv else ROOT / "build" / "signoff" / "voudac"
    try:
        text = document(folder.resolve())
    except (MeasurementError, KeyError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    (ROOT / "doc" / "datasheet.md").write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
