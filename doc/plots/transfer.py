"""Draws doc/transfer.png, the model's code against VIN at each corner that a sign-off run holds
(spec/model/CORNER/model/ramp.in and ramp.codes), beside an ideal 1.25 mV/LSB line about 0.85 V.
Run folders default to build/signoff/voudac; corners of several folders are drawn together."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "doc" / "plots"))

from voudac import linearity  # noqa: E402
from voudac.logs import MeasurementError, show  # noqa: E402
from plotting import save, shown  # noqa: E402

RUN = ROOT / "build" / "signoff" / "voudac"
PNG = ROOT / "doc" / "transfer.png"
CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:orange", "ff_hot": "tab:green"}
LSB = 1.25e-3
VCM = 0.85


def read_inputs(path):
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    try:
        values = np.array([float(line) for line in path.read_text().split()])
    except ValueError:
        raise MeasurementError(f"{path}: a line is not a voltage") from None
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError(f"{path}: no voltages")
    return values


def corner_ramps(runs):
    """(corner, run, inputs, codes) of every corner found, in the order of CORNERS."""
    found = {}
    for run in runs:
        if not run.is_dir():
            raise MeasurementError(f"{run}: no such run folder")
        for corner in CORNERS:
            folder = run / "spec" / "model" / corner / "model"
            if not folder.is_dir():
                continue
            if corner in found:
                raise MeasurementError(f"corner {corner} is in both {found[corner][1]} and {run}")
            inputs = read_inputs(folder / "ramp.in")
            codes = linearity.read_codes(folder / "ramp.codes")
            if codes.size != inputs.size:
                raise MeasurementError(f"{folder}: {codes.size} codes for {inputs.size} inputs")
            found[corner] = (corner, run, inputs, codes)
    if not found:
        raise MeasurementError(f"no model ramp at {', '.join(CORNERS)} in {', '.join(map(str, runs))}")
    return [found[corner] for corner in CORNERS if corner in found]


def step_size(inputs, codes):
    """LSB in V and VIN at mid-scale, from a line through the codes off both ends."""
    inner = (codes > 0) & (codes < 255)
    if np.unique(codes[inner]).size < 128:
        raise MeasurementError("fewer than 128 inner codes, so the ramp gives no gain")
    slope, offset = np.polyfit(codes[inner], inputs[inner], 1)
    if slope <= 0:
        raise MeasurementError("codes fall as VIN rises")
    return slope, slope * 127.5 + offset


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("runs", nargs="*", type=Path, default=[RUN], help="sign-off run folders")
    parser.add_argument("--out", type=Path, default=PNG)
    args = parser.parse_args(argv)
    try:
        ramps = corner_ramps(args.runs)
        steps = {corner: step_size(inputs, codes) for corner, _, inputs, codes in ramps}
    except MeasurementError as error:
        print(f"transfer: {error}", file=sys.stderr)
        return 1

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    low = min(inputs.min() for _, _, inputs, _ in ramps)
    high = max(inputs.max() for _, _, inputs, _ in ramps)
    ideal = np.linspace(low, high, 200)
    axes.plot(ideal, np.clip(127.5 + (ideal - VCM) / LSB, 0, 255), "k--", linewidth=1,
              label="ideal, 1.25 mV/LSB")
    for corner, _, inputs, codes in ramps:
        lsb, middle = steps[corner]
        show(f"lsb_mv_{corner}", 1e3 * lsb)
        show(f"mid_v_{corner}", middle)
        axes.plot(inputs, codes, color=COLOURS[corner], linewidth=1.2,
                  label=f"{corner}, {1e3 * lsb:.3f} mV/LSB")
    title = "Transfer curve of the model"
    if len(steps) > 1:
        sizes = [lsb for lsb, _ in steps.values()]
        spread = 100 * (max(sizes) - min(sizes)) / min(sizes)
        show("lsb_spread_pct", spread)
        title += f", LSB differs by {spread:.1f} % across corners"

    axes.set_xlabel("VIN (V)")
    axes.set_ylabel("code")
    axes.set_ylim(-5, 260)
    axes.set_yticks([*range(0, 225, 32), 255])
    axes.grid(alpha=0.3)
    axes.legend(loc="upper left", fontsize=8)
    axes.set_title(title, fontsize=10)
    runs = ", ".join(sorted({shown(run) for _, run, _, _ in ramps}))
    corners = ", ".join(corner for corner, _, _, _ in ramps)
    figure.text(0.01, 0.01, f"{runs}, corners {corners}, real-number model fitted from block runs",
                fontsize=7, color="0.3")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, args.out)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
