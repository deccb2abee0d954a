"""Wake from power-down: the first valid conversion after en rises, its slope mismatch and
function, the clocks it took and the energy it drew from each supply."""

import sys
from pathlib import Path

import numpy as np

from . import conv, startup, waves
from .logs import MeasurementError, show

CLOCK = 15.625e-9
SUPPLY_COLUMNS = ["en", "start", "valid", "vdda", "idda", "vddd", "iddd"]


def energy(data, begin, end, volts, amps):
    """Energy drawn from one supply between two times, in J; a source's current is negative
    while it delivers power."""
    inside = (data.time > begin) & (data.time < end)
    time = np.concatenate([[begin], data.time[inside], [end]])
    power = -np.concatenate([[data.at(volts, begin) * data.at(amps, begin)],
                             data[volts][inside] * data[amps][inside],
                             [data.at(volts, end) * data.at(amps, end)]])
    return float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(time)))


def timing(data):
    """Time of the first rise of en, and of the first rise of valid after it."""
    threshold = float(np.max(data["vddd"])) / 2
    if threshold < 0.5:
        raise MeasurementError("VDDD never rises")
    en_rises = data.edges("en", threshold, rising=True)
    if not en_rises.size:
        raise MeasurementError("en never rises")
    valid_rises = data.edges("valid", threshold, rising=True)
    valid_rises = valid_rises[valid_rises > en_rises[0]]
    if not valid_rises.size:
        raise MeasurementError("no valid conversion after en rises")
    return float(en_rises[0]), float(valid_rises[0])


def figures(folder):
    folder = Path(folder)
    converter = waves.read(folder / "startup.dat", conv.COLUMNS)
    supplies = waves.read(folder / "wake.dat", SUPPLY_COLUMNS)
    en_rise, valid_rise = timing(supplies)
    found = conv.conversions(converter)
    if not found:
        raise MeasurementError("no conversion ends in valid")
    return {
        "mismatch_pct": startup.mismatch_pct(startup.steps(converter)),
        "func_errors": conv.function_errors(found, 1),
        "clocks": (valid_rise - en_rise) / CLOCK,
        "energy_pj": 1e12 * energy(supplies, en_rise, valid_rise, "vdda", "idda"),
        "energy_dig_pj": 1e12 * energy(supplies, en_rise, valid_rise, "vddd", "iddd"),
    }


def main(argv):
    if len(argv) != 1:
        print("usage: python -m voudac.wake RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        found = figures(argv[0])
    except MeasurementError as error:
        print(f"wake: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        show(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
