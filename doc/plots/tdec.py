"""Draws doc/tdec.png, the comparator's decision time (clkc rise to Q toggling) against
|INP - trip point| for both signs, from benches/tdec.sp at tt, ss_cold and ff_hot.

The run folders default to build/run/tdec-CORNER, which `make tdec CORNER=tt` (and ss_cold, ff_hot)
fills by running
    signoff sim conditions/voudac.toml --corner CORNER --samples 0 tdec --out build/run/tdec-CORNER
Other run folders may be given instead; each corner is read from spec/tdec/CORNER/run.log."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "doc" / "plots"))

from voudac.logs import MeasurementError, need, read_values, show  # noqa: E402
from plotting import save, shown  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
RUNS = [ROOT / "build" / "run" / f"tdec-{corner}" for corner in CORNERS]
PNG = ROOT / "doc" / "tdec.png"
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:orange", "ff_hot": "tab:green"}


def view(folder, cell="strongarm"):
    """How the bench simulated the cell, from the heading of its cells.spice."""
    netlist = folder / "cells.spice"
    if not netlist.is_file():
        raise MeasurementError(f"{netlist}: no such file, so the view is unknown")
    text = netlist.read_text(errors="replace")
    if not re.search(rf"^\.subckt\s+{cell}\s", text, re.M | re.I):
        raise MeasurementError(f"{netlist}: no subcircuit {cell}")
    return "extracted" if re.search(rf"^\*\s*{cell}, extracted", text, re.M) else "schematic"


def points(log):
    """Magnitudes in V and times in ns of the positive and the negative tests, by magnitude."""
    values = read_values(log)
    count = 0
    while f"dv_{count + 1}" in values:
        count += 1
    if count < 2:
        raise MeasurementError(f"{log}: fewer than two magnitudes dv_N")
    indices = range(1, count + 1)
    magnitudes = np.array(need(values, [f"dv_{index}" for index in indices], log))
    positive = np.array(need(values, [f"t_pos_{index}" for index in indices], log))
    negative = np.array(need(values, [f"t_neg_{index}" for index in indices], log))
    if np.any(magnitudes <= 0) or np.any(np.diff(magnitudes) <= 0):
        raise MeasurementError(f"{log}: the magnitudes do not rise from above zero")
    if np.any(positive <= 0) or np.any(negative <= 0):
        raise MeasurementError(f"{log}: a decision time is not positive")
    return magnitudes, positive, negative


def benches(runs):
    """(corner, run, bench folder) of every corner in the run folders, in the order of CORNERS."""
    found = {}
    for run in runs:
        if not run.is_dir():
            hint = f", which make tdec CORNER={run.name[5:]} fills" if run in RUNS else ""
            raise MeasurementError(f"{run}: no such run folder{hint}")
        folders = sorted(path for path in (run / "spec" / "tdec").glob("*") if path.is_dir())
        if not folders:
            raise MeasurementError(f"{run}: no spec/tdec/CORNER folder")
        for folder in folders:
            if folder.name in found:
                raise MeasurementError(f"corner {folder.name} is in both {found[folder.name][1]} and {run}")
            found[folder.name] = (folder.name, run, folder)
    order = [corner for corner in CORNERS if corner in found] + sorted(set(found) - set(CORNERS))
    return [found[corner] for corner in order]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("runs", nargs="*", type=Path, default=RUNS, help="tdec run folders")
    parser.add_argument("--out", type=Path, default=PNG)
    args = parser.parse_args(argv)
    try:
        corners = []
        for corner, run, folder in benches(args.runs):
            netlist = "/".join(sorted({view(folder, "strongarm"), view(folder, "srlatch")}))
            corners.append((corner, run, netlist, *points(folder / "run.log")))
    except MeasurementError as error:
        print(f"tdec: {error}", file=sys.stderr)
        return 1

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for corner, _, _, magnitudes, positive, negative in corners:
        colour = COLOURS.get(corner, "0.3")
        axes.plot(magnitudes, positive, "o-", color=colour, markersize=4, linewidth=1,
                  label=f"{corner}, INP above")
        axes.plot(magnitudes, negative, "s--", color=colour, markersize=4, linewidth=1,
                  fillstyle="none", label=f"{corner}, INP below")
        show(f"t_slowest_ns_{corner}", max(positive.max(), negative.max()))
        show(f"t_fastest_ns_{corner}", min(positive.min(), negative.min()))
    axes.set_xscale("log")
    axes.set_xlabel("|INP - trip point| (V)")
    axes.set_ylabel("clkc rise to Q toggling (ns)")
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7, ncol=len(corners), loc="upper right")
    axes.set_ylim(bottom=0, top=1.25 * max(max(p.max(), n.max()) for *_, p, n in corners))
    axes.set_title("Comparator decision time after a 160 mV decision of the opposite sign", fontsize=10)
    runs = list(dict.fromkeys(shown(run) for _, run, *_ in corners))
    parents = {str(Path(run).parent) for run in runs}
    if len(runs) > 1 and len(parents) == 1:
        runs = [f"{parents.pop()}/{{{', '.join(Path(run).name for run in runs)}}}"]
    names = ", ".join(corner for corner, *_ in corners)
    views = sorted({netlist for _, _, netlist, *_ in corners})
    figure.text(0.01, 0.01, f"{', '.join(runs)}, corners {names}, comparator and latch "
                f"{' and '.join(views)}", fontsize=7, color="0.3")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, args.out)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
