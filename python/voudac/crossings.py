"""Runs the block benches and the whole converter at the crossings, and writes doc/crossings.md."""

import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from .logs import MeasurementError, read_values

ROOT = Path(__file__).resolve().parents[2]
CONFIG = "conditions/voudac.toml"
CROSSINGS = ["ff_1v71_hot", "ss_1v89_cold", "ss_cold_rc_low", "ff_hot_rc_high", "sf_cold", "fs_cold", "ss_1v71_hot"]
CONDITIONS = {
    "ff_1v71_hot": "ff, 1.71 V, 85 C, passives low",
    "ss_1v89_cold": "ss, 1.89 V, -40 C, passives high",
    "ss_cold_rc_low": "ss, 1.71 V, -40 C, passives low",
    "ff_hot_rc_high": "ff, 1.89 V, 85 C, passives high",
    "sf_cold": "sf, 1.71 V, -40 C",
    "fs_cold": "fs, 1.71 V, -40 C",
    "ss_1v71_hot": "ss, 1.71 V, 85 C, passives high",
    "ss": "ss, 1.71 V, -40 C, passives high",
    "tt": "tt, 1.8 V, 27 C",
}

# group, benches, corners, extra arguments
GROUPS = [
    ("blocks", ["iout", "pulse", "comp", "loop"], CROSSINGS, ["--samples", "0"]),
    ("tran_ss", ["tran"], ["ss"], ["--at", "vin=0.955"]),
    ("conv_cold", ["conv"], ["sf_cold", "fs_cold"], []),
    ("range", ["tran"], ["tt"], ["--at", "vin=0.6,1.1"]),
    ("samp", ["samp"], ["ss"], []),
]

# figures that no row names, with their own bound: (least, greatest)
OWN = {
    "tran.func_errors": (None, 0),
    "samp.ron_max_kohm": (None, 10),
}
# figures printed beside the judged ones
PRINTED = ["tran.code", "samp.settle_down_mv", "samp.settle_up_mv", "samp.open_step_low_mv", "samp.open_step_high_mv"]
# inputs beyond the range must clip
CLIPPED = {"0.6": 0, "1.1": 255}


def limits(path=ROOT / "signoff" / "voudac.limits.toml"):
    """Figure -> (row, least, greatest, unit) of every binding row of the locked limits."""
    rows = tomllib.loads(Path(path).read_text())["spec"]
    found = {}
    # a row held at every corner without samples names the figure, before one held at tt alone
    for row in sorted(rows, key=lambda row: ("corners" in row, "samples" in row)):
        if row.get("stretch"):
            continue
        found.setdefault(row["figure"], (row["name"], row.get("min"), row.get("max"), row.get("unit", "")))
    return found


def command(group, benches, corners, extra, jobs):
    return ["signoff", "sim", CONFIG, *benches, "--corner", ",".join(corners), *extra,
            "-j", str(jobs), "--out", f"build/run/crossings/{group}"]


def runs(folder):
    """(bench, case folder name, values) of every run under a signoff sim output folder."""
    found = []
    for run in sorted(Path(folder).glob("spec/*/*")):
        if not run.is_dir():
            continue
        values = {}
        for log in ("run.log", "post.log"):
            if (run / log).is_file():
                values.update(read_values(run / log))
        found.append((run.parent.name, run.name, values))
    return found


def judge(value, least, greatest):
    if value is None or not math.isfinite(value):
        return "no value"
    if least is not None and value < least or greatest is not None and value > greatest:
        return "missed"
    return "met"


def bound(least, greatest):
    if least is not None and greatest is not None:
        return f"{least:g} to {greatest:g}"
    return f"at least {least:g}" if least is not None else f"at most {greatest:g}"


def table(group_runs, rows):
    """Markdown rows: conditions, figure, value, limit, status and the number of the run."""
    lines = []
    for number, (text, found) in enumerate(group_runs, 1):
        if not found:
            lines.append(f"| | | | | no run | {number} |")
        for bench, case, values in found:
            corner = next((name for name in sorted(CONDITIONS, key=len, reverse=True) if case.startswith(name)), case)
            setting = case[len(corner):].strip("_")
            where = CONDITIONS.get(corner, corner) + (f", {setting.replace('_', ' ')}" if setting else "")
            figures = {}
            for figure, (row, least, greatest, unit) in rows.items():
                if figure.split(".")[0] == bench:
                    figures[figure] = (row, least, greatest, unit)
            for figure, (least, greatest) in OWN.items():
                if figure.split(".")[0] == bench and figure not in figures:
                    figures[figure] = ("own", least, greatest, "")
            for figure in PRINTED:
                if figure.split(".")[0] == bench:
                    figures[figure] = ("printed", None, None, "")
            vin = re.search(r"vin_([0-9.]+)", case)
            if bench == "tran" and vin and vin[1] in CLIPPED:
                figures["tran.code"] = ("clipped code", CLIPPED[vin[1]], CLIPPED[vin[1]], "")
            for figure, (row, least, greatest, unit) in figures.items():
                value = values.get(figure.split(".")[1])
                judged = least is not None or greatest is not None
                status = judge(value, least, greatest) if judged else "printed"
                shown = "none" if value is None else f"{value:.4g}"
                limit = bound(least, greatest) if judged else ""
                lines.append(f"| {where} | {figure} ({row}) | {shown} {unit} | {limit} | {status} | {number} |".replace("  |", " |"))
    return lines


def write(document, group_runs, rows):
    lines = [
        "# Crossings",
        "",
        "Generated by `python/voudac/crossings.py` (`make crossings`) from the runs listed below; edit",
        "that script, not this file. Each block bench runs once at each crossing of process, supply,",
        "temperature and passives, and the whole converter at the cases listed. Rows are the",
        "specification's, judged by their own limits; `own` marks a bound of this project that no row",
        "names. The core is simulated as drawn and extracted; the comparator, latch and loop benches",
        "use schematics.",
        "",
        "Runs:",
        "",
        *[f"{number}. `{text}`" for number, (text, _) in enumerate(group_runs, 1)],
        "",
        "| conditions | figure | value | limit | status | run |",
        "|---|---|---|---|---|---|",
        *table(group_runs, rows),
        "",
    ]
    Path(document).write_text("\n".join(lines))
    return [line for line in lines if "| missed |" in line or "| no value |" in line or "| no run |" in line]


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m voudac.crossings")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--document", default=str(ROOT / "doc" / "crossings.md"))
    parser.add_argument("--no-run", action="store_true", help="write the document from the last runs")
    args = parser.parse_args(argv)
    group_runs = []
    for group, benches, corners, extra in GROUPS:
        argv_run = command(group, benches, corners, extra, args.jobs)
        text = " ".join(argv_run[:-4])
        if not args.no_run:
            print(text, flush=True)
            subprocess.run(argv_run, cwd=ROOT)
        try:
            group_runs.append((text, runs(ROOT / "build" / "run" / "crossings" / group)))
        except MeasurementError as error:
            print(f"crossings: {error}", file=sys.stderr)
            group_runs.append((text, []))
    missed = write(args.document, group_runs, limits())
    print(f"wrote {args.document}: {len(missed)} figures missed or not measured")
    for line in missed:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
