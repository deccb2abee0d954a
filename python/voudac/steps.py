"""Each step of the conv bench's conversions against its pulse-bench value S*T + B."""

import re
import sys

from .logs import MeasurementError, need, read_values, show

STEP = re.compile(r"step\d+_([pn])(\d+)_mv$")


def deviations(pulse, conv):
    """Measured step less S*T + B for its mirror, in mV, for every step that conv printed."""
    s_p, b_p, s_n, b_n = need(pulse, ["s_p", "b_p", "s_n", "b_n"], "pulse fit")
    found = {}
    for name, value in conv.items():
        match = STEP.match(name)
        if not match:
            continue
        mirror, clocks = match[1], int(match[2])
        expected = s_p * clocks + b_p if mirror == "p" else -s_n * clocks + b_n
        found[name] = value - expected
    if not found:
        raise MeasurementError("conv printed no step")
    return found


def main(argv):
    if len(argv) != 2:
        print("usage: python -m voudac.steps PULSE_POST_LOG CONV_POST_LOG", file=sys.stderr)
        return 2
    try:
        found = deviations(read_values(argv[0]), read_values(argv[1]))
    except MeasurementError as error:
        print(f"steps: {error}", file=sys.stderr)
        return 1
    for name, value in sorted(found.items()):
        show(f"{name[:-3]}_dev_mv", value)
    show("step_dev_max_mv", max(abs(value) for value in found.values()))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
