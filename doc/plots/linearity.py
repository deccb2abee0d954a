"""Draws doc/linearity.png, DNL and INL of the model's code-density ramp at the corner with the
largest dnl in the sign-off run's spec/values.csv. The run folder defaults to build/signoff/voudac."""

import argparse
import csv
import math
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
PNG = ROOT / "doc" / "linearity.png"
AGREE_LSB = 1e-3  # values.csv against the codes, which hold the same figure to 6 digits


def worst_corner(path):
    """(corner, dnl) of the largest dnl row in values.csv."""
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise MeasurementError(f"{path}: no row, where and value columns")
        rows = [row for row in reader if row["row"] == "dnl"]
    if not rows:
        raise MeasurementError(f"{path}: no dnl row")
    found = []
    for row in rows:
        try:
            value = float(row["value"])
        except (TypeError, ValueError):
            value = math.nan
        if not math.isfinite(value) or not row["where"]:
            raise MeasurementError(f"{path}: dnl row {row['where']!r} has no number: {row['value']!r}")
        found.append((row["where"], value))
    return max(found, key=lambda item: item[1])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", nargs="?", type=Path, default=RUN, help="sign-off run folder")
    parser.add_argument("--out", type=Path, default=PNG)
    args = parser.parse_args(argv)
    try:
        if not args.run.is_dir():
            raise MeasurementError(f"{args.run}: no such run folder")
        corner, listed = worst_corner(args.run / "spec" / "values.csv")
        codes = linearity.read_codes(args.run / "spec" / "model" / corner / "model" / "ramp.codes")
        density = linearity.code_density(codes)
        if abs(density.dnl_max - listed) > AGREE_LSB:
            raise MeasurementError(f"the ramp at {corner} gives DNL {density.dnl_max:.6g} LSB, "
                                   f"values.csv {listed:.6g} LSB, so the codes are not that run's")
    except MeasurementError as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1
    show("corner_dnl_lsb", density.dnl_max)
    show("corner_inl_lsb", density.inl_max)

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.0), dpi=100)
    codes_axis = np.arange(density.dnl.size)
    upper.plot(codes_axis, density.dnl, color="tab:blue", linewidth=0.9)
    upper.set_ylabel("DNL (LSB)")
    lower.plot(codes_axis, density.inl, color="tab:red", linewidth=0.9)
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    lower.set_xlim(0, 255)
    lower.set_xticks([*range(0, 225, 32), 255])
    for axes in (upper, lower):
        axes.axhline(0, color="0.5", linewidth=0.6)
        axes.grid(alpha=0.3)
    upper.set_title(f"Model linearity at {corner}, the corner of the largest DNL", fontsize=10)
    figure.text(0.01, 0.01, f"{shown(args.run)}, corner {corner}, real-number model, "
                f"|DNL| max {density.dnl_max:.3f} LSB, |INL| max {density.inl_max:.3f} LSB",
                fontsize=7, color="0.3")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, args.out)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
