"""Parameters of the real-number model from the block runs at one corner: the fit deck's pulses,
the comparator's trip deck and the sampling bench."""

import math
import sys
from pathlib import Path

from . import pulse
from .logs import MeasurementError, need, read_values

CLOCK_S = 15.625e-9
CYCLE_CLOCKS = 80
V_LOW, V_HIGH = 0.69, 1.01              # the sampling bench's two input levels

# model parameter, unit in the file, and what it is
NAMES = {
    "s_p": "V per clock of a P pulse",
    "b_p": "V per P pulse, net of one cycle's droop",
    "s_n": "V per clock of an N pulse",
    "b_n": "V per N pulse, net of one cycle's droop",
    "droop": "V/s on CAP in hold",
    "settle": "fraction of the sampled step left as the gate opens",
    "inject_lo": "V, step of CAP as the gate opens at 0.69 V",
    "inject_hi": "V, step of CAP as the gate opens at 1.01 V",
    "trip": "V, CAP - VCM at which decisions change",
    "sigma": "V rms, comparator noise (.noise estimate)",
}


def parameters(pulse_log, trip_log, samp_log):
    """Each parameter with the run that gave it."""
    pulse_log, trip_log, samp_log = Path(pulse_log), Path(trip_log), Path(samp_log)
    values = read_values(pulse_log)
    p_steps = need(values, [f"dvp{length}" for length in pulse.LENGTHS], pulse_log)
    n_steps = need(values, [f"dvn{length}" for length in pulse.LENGTHS], pulse_log)
    fitted = pulse.figures([1e3 * step for step in p_steps], [1e3 * step for step in n_steps], pulse.LENGTHS)
    droop = need(values, ["droop_mv_us"], pulse_log)[0] * 1e-3 / 1e-6
    cycle = droop * CYCLE_CLOCKS * CLOCK_S

    trip = read_values(trip_log)
    offset_mv, noise_uv = need(trip, ["offset_mv", "noise_uv"], trip_log)

    samp = read_values(samp_log)
    settle_down, settle_up, step_low, step_high = need(
        samp, ["settle_down_mv", "settle_up_mv", "open_step_low_mv", "open_step_high_mv"], samp_log)
    swing_mv = 1e3 * (V_HIGH - V_LOW)
    # CAP starts 0.32 V above the input going down, and as far below going up
    settle = 0.5 * (settle_down - settle_up) / swing_mv

    found = {
        "s_p": (1e-3 * fitted["s_p"], pulse_log),
        "b_p": (1e-3 * fitted["b_p"] - cycle, pulse_log),
        "s_n": (1e-3 * fitted["s_n"], pulse_log),
        "b_n": (1e-3 * fitted["b_n"] - cycle, pulse_log),
        "droop": (droop, pulse_log),
        "settle": (settle, samp_log),
        "inject_lo": (1e-3 * step_low, samp_log),
        "inject_hi": (1e-3 * step_high, samp_log),
        "trip": (1e-3 * offset_mv, trip_log),
        "sigma": (1e-6 * noise_uv, trip_log),
    }
    if found["s_p"][0] <= 0 or found["s_n"][0] <= 0:
        raise MeasurementError(f"{pulse_log}: a mirror does not move CAP the right way")
    if found["sigma"][0] < 0:
        raise MeasurementError(f"{trip_log}: negative noise")
    return found


def write(found, path):
    lines = [f"{name} = {value:.9g}  # {NAMES[name]}; {source}" for name, (value, source) in found.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def read(path):
    """The parameters of a file that write() made; every one must be there, as a number."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file, run make fit first")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        name, equals, value = text.partition("=")
        try:
            values[name.strip()] = float(value)
        except ValueError:
            raise MeasurementError(f"{path}:{number}: cannot read '{line}'") from None
        if not equals or not math.isfinite(values[name.strip()]):
            raise MeasurementError(f"{path}:{number}: cannot read '{line}'")
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise MeasurementError(f"{path}: no value for {', '.join(missing)}")
    return values


def main(argv):
    if len(argv) != 4:
        print("usage: python -m voudac.fit PULSE_LOG TRIP_LOG SAMP_LOG OUT", file=sys.stderr)
        return 2
    try:
        write(parameters(*argv[:3]), argv[3])
    except MeasurementError as error:
        print(f"fit: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
