"""Fit of the pulse bench: dV = +S_P*T + B_P for P pulses and dV = -S_N*T + B_N for N pulses."""

import sys

import numpy as np

from .logs import MeasurementError, need, read_values, show

CLOCK_NS = 15.625
LENGTHS = (1, 4, 16, 64)


def fit(lengths, steps_mv):
    """Least-squares line through (T, dV); returns slope and intercept in mV/clock and mV."""
    lengths = np.asarray(lengths, float)
    steps_mv = np.asarray(steps_mv, float)
    if lengths.size < 3 or lengths.size != steps_mv.size:
        raise MeasurementError("a fit needs three or more pulse lengths, each with its step")
    slope, intercept = np.polyfit(lengths, steps_mv, 1)
    residual = steps_mv - (slope * lengths + intercept)
    return slope, intercept, float(np.sqrt(np.mean(residual**2)))


def figures(p_steps_mv, n_steps_mv, lengths=LENGTHS):
    s_p, b_p, rms_p = fit(lengths, p_steps_mv)
    slope_n, b_n, rms_n = fit(lengths, n_steps_mv)
    s_n = -slope_n
    if abs(s_p) + abs(s_n) == 0:
        raise MeasurementError("neither mirror moved CAP")
    return {
        "s_p": s_p,
        "s_n": s_n,
        "b_p": b_p,
        "b_n": b_n,
        "bc": (b_p + b_n) / 2,
        # a pulse dt too long gives B_P = +S*dt but B_N = -S*dt
        "dt_p": b_p / s_p * CLOCK_NS if s_p else float("nan"),
        "dt_n": -b_n / s_n * CLOCK_NS if s_n else float("nan"),
        "slope_mismatch_pct": 200 * abs(s_p - s_n) / (abs(s_p) + abs(s_n)),
        "icpt_mismatch_mv": abs(b_p - b_n),
        "fit_rms_p_mv": rms_p,
        "fit_rms_n_mv": rms_n,
    }


def from_log(path):
    values = read_values(path)
    p_steps = need(values, [f"dvp{length}" for length in LENGTHS], path)
    n_steps = need(values, [f"dvn{length}" for length in LENGTHS], path)
    return figures([1e3 * step for step in p_steps], [1e3 * step for step in n_steps])


def main(argv):
    if len(argv) != 1:
        print("usage: python -m voudac.pulse RUN_LOG", file=sys.stderr)
        return 2
    try:
        result = from_log(argv[0])
    except MeasurementError as error:
        print(f"pulse fit: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        show(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
