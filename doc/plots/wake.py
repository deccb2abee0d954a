"""Draws doc/wake.png, the wake bench at tt: en, start, valid and clkc, V(CAP) - V(VCM) and the
VDDA current from power-down to the first valid. The run folder defaults to build/signoff/voudac."""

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

from voudac import conv, waves, wake  # noqa: E402
from voudac.logs import MeasurementError, show  # noqa: E402
from plotting import save, shown, view  # noqa: E402

RUN = ROOT / "build" / "signoff" / "voudac"
PNG = ROOT / "doc" / "wake.png"
BENCH = "wake"
CORNER = "tt"
CLOCK = wake.CLOCK
CALIBRATION = 320  # clocks of the power-on cycle 0
RETIME = 3  # the power-on cycle 0 starts at the third rising edge after en
FIRST_CLKC = 72  # clkc of cycle 1 rises at its clock 72
EDGE_SLACK = 5e-9
LEAD = 0.25e-6
ROWS = ["en", "start", "clkc", "valid"]


def schedule(supplies, converter):
    """Times of en rising, the request, the power-on calibration and the first valid. The clock
    rises at multiples of CLOCK in the bench, and the first clkc after the calibration must
    confirm where it ended."""
    en_rise, valid_rise = wake.timing(supplies)
    threshold = float(np.max(supplies["vddd"])) / 2
    requests = supplies.edges("start", threshold)
    requests = requests[(requests > en_rise) & (requests < valid_rise)]
    if not requests.size:
        raise MeasurementError("no request between en rising and the first valid")
    begin = (np.floor(en_rise / CLOCK) + RETIME) * CLOCK
    end = begin + CALIBRATION * CLOCK
    high = float(np.max(converter["clkc"]))
    if high < 0.5:
        raise MeasurementError("clkc never rises")
    clkc = converter.edges("clkc", high / 2)
    clkc = clkc[clkc > en_rise]
    expected = end + FIRST_CLKC * CLOCK
    if not clkc.size or abs(clkc[0] - expected) > EDGE_SLACK:
        raise MeasurementError(f"the first clkc after en does not rise within {1e9 * EDGE_SLACK:.0f} ns of "
                               f"{1e6 * expected:.4f} us, so the run is not on the wake bench's schedule")
    return {"en": en_rise, "request": float(requests[0]), "begin": begin, "end": end, "valid": valid_rise}


def clock_mean(data, name, start, stop):
    """Mean of a column over each clock from start, from its integral, so that the short spikes at
    the switching edges keep their charge without filling the axis."""
    integral = np.concatenate([[0], np.cumsum((data[name][1:] + data[name][:-1]) / 2 * np.diff(data.time))])
    bounds = np.arange(start, stop, CLOCK)
    if bounds.size < 2:
        raise MeasurementError("the run holds less than one clock after en rises")
    charge = np.interp(bounds, data.time, integral)
    return bounds[:-1] + CLOCK / 2, np.diff(charge) / CLOCK


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", nargs="?", type=Path, default=RUN, help="sign-off run folder")
    parser.add_argument("--out", type=Path, default=PNG)
    args = parser.parse_args(argv)
    try:
        if not args.run.is_dir():
            raise MeasurementError(f"{args.run}: no such run folder")
        bench = args.run / "spec" / BENCH / CORNER
        supplies = waves.read(bench / "wake" / "wake.dat", wake.SUPPLY_COLUMNS)
        converter = waves.read(bench / "wake" / "startup.dat", conv.COLUMNS)
        netlist = view(bench, "voudac_core")
        marks = schedule(supplies, converter)
        stop = min(supplies.time[-1], converter.time[-1])
        middle, current = clock_mean(supplies, "idda", marks["en"], stop)
        energy = wake.energy(supplies, marks["en"], marks["valid"], "vdda", "idda")
    except MeasurementError as error:
        print(f"wake: {error}", file=sys.stderr)
        return 1
    clocks = (marks["valid"] - marks["en"]) / CLOCK
    show("clocks", clocks)
    show("request_us", 1e6 * (marks["request"] - marks["en"]))
    show("energy_pj", 1e12 * energy)
    show("idda_peak_ua", -1e6 * float(np.min(current)))

    high = float(np.max(supplies["vddd"]))
    origin = marks["en"]
    start = origin - LEAD
    figure, (logic, analog, supply) = plt.subplots(3, 1, sharex=True, figsize=(6.4, 4.8), dpi=100,
                                                   gridspec_kw={"height_ratios": (5, 2, 2)})

    # LOGIC TRACES
    for row, name in enumerate(ROWS):
        source = converter if name == "clkc" else supplies
        inside = (source.time >= start) & (source.time <= stop)
        base = (len(ROWS) - 1 - row) * 1.4
        logic.plot(1e6 * (source.time[inside] - origin), base + source[name][inside] / high,
                   linewidth=0.9, color="tab:blue")
    logic.set_yticks([(len(ROWS) - 1 - row) * 1.4 + 0.5 for row in range(len(ROWS))], ROWS, fontsize=7)
    logic.set_ylim(-0.3, len(ROWS) * 1.4 + 0.6)
    logic.set_title(f"Wake from power-down, first valid after {clocks:.0f} clocks", fontsize=10)

    # MARKS
    for axes in (logic, analog, supply):
        axes.axvspan(1e6 * (marks["begin"] - origin), 1e6 * (marks["end"] - origin), color="tab:green", alpha=0.12)
        for name in ("request", "valid"):
            axes.axvline(1e6 * (marks[name] - origin), color="tab:orange", linewidth=0.8)
        axes.grid(axis="x", alpha=0.3)
        axes.tick_params(labelsize=7)
    top = len(ROWS) * 1.4 + 0.3
    logic.text(1e6 * (marks["request"] - origin), (len(ROWS) - 2) * 1.4 + 0.45, " request", fontsize=7, va="center")
    logic.text(1e6 * (0.5 * (marks["begin"] + marks["end"]) - origin), top, "power-on calibration",
               fontsize=7, va="center", ha="center")
    logic.text(1e6 * (marks["valid"] - origin), top, "first valid ", fontsize=7, va="center", ha="right")

    # CAP AND SUPPLY
    inside = (converter.time >= start) & (converter.time <= stop)
    analog.plot(1e6 * (converter.time[inside] - origin),
                1e3 * (converter["cap"][inside] - converter["vcm"][inside]), color="tab:red", linewidth=0.9)
    analog.axhline(0, color="0.5", linewidth=0.6)
    analog.set_ylabel("CAP - VCM (mV)", fontsize=8)

    supply.plot(1e6 * (middle - origin), -1e6 * current, color="tab:purple", linewidth=0.8)
    supply.set_ylabel("IDDA (uA),\nclock mean", fontsize=8)
    supply.set_xlabel("time from en rising (us), 64 MHz clock", fontsize=8)
    supply.set_xlim(-1e6 * LEAD, 1e6 * (stop - origin))
    figure.text(0.01, 0.01, f"{shown(args.run)}, corner {CORNER}, {BENCH} bench on the {netlist}, "
                f"VDDA energy to valid {1e12 * energy:.1f} pJ", fontsize=7, color="0.3")
    figure.tight_layout(rect=(0, 0.03, 1, 1), h_pad=0.3)
    save(figure, args.out)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
