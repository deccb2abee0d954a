"""Draws doc/timing.png, the second conversion (VIN = 0.852 V) of the conv bench at tt on
transistors: the controls at the analog block (spec/conv/tt/timing.dat), clkc, comp and valid
(conv.dat) and V(CAP) - V(VCM). The run folder defaults to build/signoff/voudac."""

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

from voudac import conv, waves  # noqa: E402
from voudac.logs import MeasurementError, show  # noqa: E402
from plotting import save, shown, view  # noqa: E402

RUN = ROOT / "build" / "signoff" / "voudac"
PNG = ROOT / "doc" / "timing.png"
CORNER = "tt"
TIMING = ["samp", "ref", "cal_p", "xfer", "cal_n", "up", "dn"]
CLOCK = 15.625e-9
POWER_ON = 515.625e-9  # cycle 0 of the power-on conversion, from conv.sp
START = POWER_ON + 16.25e-6  # cycle 0 of the second conversion
LENGTH = 800 * CLOCK
EDGE_SLACK = 50e-9
VIN = 0.852
# rows from the top; a pair shares a row, the second drawn thinner
ROWS = [("samp",), ("ref", "cal_p"), ("xfer", "cal_n"), ("up",), ("dn",), ("clkc",), ("comp",), ("valid",)]


def window(data, control):
    """The second conversion's traces from its cycle 0, which samp's rise must confirm."""
    high = float(np.max(data["clkc"]))
    if high < 0.5:
        raise MeasurementError("clkc never rises")
    if data.time[-1] < START + LENGTH or control.time[-1] < START + LENGTH:
        raise MeasurementError(f"the run ends at {1e6 * min(data.time[-1], control.time[-1]):.3f} us, "
                               f"before the second conversion does")
    rises = control.edges("samp", high / 2)
    if not np.any((rises >= START) & (rises < START + EDGE_SLACK)):
        raise MeasurementError(f"samp does not rise within {1e9 * EDGE_SLACK:.0f} ns after "
                               f"{1e6 * START:.4f} us, so the run is not on the conv bench's schedule")
    traces = {}
    for source, names in ((control, TIMING), (data, ["clkc", "comp", "valid", "cap", "vcm"])):
        inside = (source.time >= START) & (source.time <= START + LENGTH)
        for name in names:
            traces[name] = (source.time[inside] - START, source[name][inside])
    return high, traces


def second_code(data):
    """Code of the first result after the second conversion's cycle 0."""
    after = data.time >= START
    found = conv.conversions(waves.Waves(data.time[after], {name: data[name][after] for name in conv.COLUMNS}))
    if not found:
        raise MeasurementError("no valid result after the second conversion's cycle 0")
    return found[0].code


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", nargs="?", type=Path, default=RUN, help="sign-off run folder")
    parser.add_argument("--out", type=Path, default=PNG)
    args = parser.parse_args(argv)
    try:
        if not args.run.is_dir():
            raise MeasurementError(f"{args.run}: no such run folder")
        bench = args.run / "spec" / "conv" / CORNER
        data = waves.read(bench / "conv.dat", conv.COLUMNS)
        control = waves.read(bench / "timing.dat", TIMING)
        netlist = view(bench, "voudac_core")
        high, traces = window(data, control)
        code = second_code(data)
    except MeasurementError as error:
        print(f"timing: {error}", file=sys.stderr)
        return 1
    show("code", code)

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.0), dpi=100,
                                          gridspec_kw={"height_ratios": (3, 2)})
    for row, names in enumerate(ROWS):
        base = (len(ROWS) - 1 - row) * 1.4
        for index, name in enumerate(names):
            time, value = traces[name]
            upper.plot(1e6 * time, base + value / high, linewidth=1.0 if index == 0 else 0.7,
                       color="tab:blue" if index == 0 else "tab:orange")
    upper.set_yticks([(len(ROWS) - 1 - row) * 1.4 + 0.5 for row in range(len(ROWS))],
                     ["/".join(names) for names in ROWS], fontsize=7)
    upper.set_ylim(-0.3, len(ROWS) * 1.4)
    upper.set_title(f"One conversion on transistors, VIN = {VIN} V, code {code}", fontsize=10)

    time, cap = traces["cap"]
    _, vcm = traces["vcm"]
    lower.plot(1e6 * time, 1e3 * (cap - vcm), color="tab:red", linewidth=0.9)
    lower.axhline(0, color="0.5", linewidth=0.6)
    lower.set_ylabel("CAP - VCM (mV)", fontsize=8)
    lower.set_xlabel("time from cycle 0 (us), 80 clocks of 64 MHz a cycle", fontsize=8)
    lower.set_xlim(0, 1e6 * LENGTH)
    lower.set_xticks(np.arange(0, 1e6 * LENGTH + 0.01, 1.25))
    lower.tick_params(labelsize=7)
    for axes in (upper, lower):
        axes.grid(axis="x", alpha=0.3)
    figure.text(0.01, 0.01, f"{shown(args.run)}, corner {CORNER}, conv bench on the {netlist}, "
                f"cycle 0 at {1e6 * START:.4f} us", fontsize=7, color="0.3")
    figure.tight_layout(rect=(0, 0.03, 1, 1), h_pad=0.3)
    save(figure, args.out)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
