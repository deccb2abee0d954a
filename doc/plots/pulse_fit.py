"""Draws doc/pulse_fit.png, the steps of CAP for P and N pulses of 1 to 64 clocks from the pulse
bench at tt (spec/pulse/tt/run.log), with the lines S*T + B of voudac.pulse and their residuals.
The run folder defaults to build/signoff/voudac."""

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

from voudac import pulse  # noqa: E402
from voudac.logs import MeasurementError, need, read_values, show  # noqa: E402
from plotting import save, shown, view  # noqa: E402

RUN = ROOT / "build" / "signoff" / "voudac"
PNG = ROOT / "doc" / "pulse_fit.png"
CORNER = "tt"


def steps(log):
    """P and N steps in mV by pulse length, N negative."""
    values = read_values(log)
    p_steps = need(values, [f"dvp{length}" for length in pulse.LENGTHS], log)
    n_steps = need(values, [f"dvn{length}" for length in pulse.LENGTHS], log)
    return 1e3 * np.array(p_steps), 1e3 * np.array(n_steps)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", nargs="?", type=Path, default=RUN, help="sign-off run folder")
    parser.add_argument("--out", type=Path, default=PNG)
    args = parser.parse_args(argv)
    try:
        if not args.run.is_dir():
            raise MeasurementError(f"{args.run}: no such run folder")
        bench = args.run / "spec" / "pulse" / CORNER
        p_steps, n_steps = steps(bench / "run.log")
        if np.any(p_steps <= 0) or np.any(n_steps >= 0):
            raise MeasurementError(f"{bench / 'run.log'}: a P step is not positive or an N step not negative")
        found = pulse.figures(p_steps, n_steps)
        netlist = view(bench, "voudac_core")
    except MeasurementError as error:
        print(f"pulse_fit: {error}", file=sys.stderr)
        return 1
    lengths = np.array(pulse.LENGTHS, float)
    p_line = found["s_p"] * lengths + found["b_p"]
    n_line = -found["s_n"] * lengths + found["b_n"]
    p_residual = 1e3 * (p_steps - p_line)
    n_residual = 1e3 * (n_steps - n_line)
    for name in ("s_p", "b_p", "s_n", "b_n", "fit_rms_p_mv", "fit_rms_n_mv"):
        show(name, found[name])

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.0), dpi=100,
                                          gridspec_kw={"height_ratios": (3, 2)})
    dense = np.geomspace(lengths[0], lengths[-1], 100)
    upper.plot(dense, found["s_p"] * dense + found["b_p"], color="tab:red", linewidth=1,
               label=f"P fit, S = {found['s_p']:.4f} mV/clock, B = {1e3 * found['b_p']:+.1f} uV")
    upper.plot(dense, found["s_n"] * dense - found["b_n"], color="tab:blue", linewidth=1,
               label=f"N fit, S = {found['s_n']:.4f} mV/clock, B = {1e3 * found['b_n']:+.1f} uV")
    upper.plot(lengths, p_steps, "o", color="tab:red", markersize=4, label="P steps")
    upper.plot(lengths, -n_steps, "s", color="tab:blue", markersize=4, fillstyle="none", label="N steps")
    upper.set_xscale("log", base=2)
    upper.set_yscale("log")
    upper.set_ylabel("|dV| (mV)")
    upper.legend(fontsize=7, loc="upper left")
    upper.set_title("DAC steps against pulse length, with dV = +S_P T + B_P and -S_N T + B_N",
                    fontsize=10)

    lower.axhline(0, color="0.5", linewidth=0.6)
    lower.plot(lengths, p_residual, "o-", color="tab:red", markersize=4, linewidth=0.8, label="P")
    lower.plot(lengths, n_residual, "s--", color="tab:blue", markersize=4, linewidth=0.8,
               fillstyle="none", label="N")
    lower.set_ylabel("residual (uV)")
    lower.set_xlabel("pulse length T (clocks of 15.625 ns)")
    lower.set_xticks(lengths, [str(int(length)) for length in lengths])
    lower.legend(fontsize=7, loc="lower left", ncol=2)
    for axes in (upper, lower):
        axes.grid(alpha=0.3, which="both")
    figure.text(0.01, 0.01, f"{shown(args.run)}, corner {CORNER}, pulse bench on the {netlist}, "
                f"fit rms P {1e3 * found['fit_rms_p_mv']:.1f} uV, N {1e3 * found['fit_rms_n_mv']:.1f} uV",
                fontsize=7, color="0.3")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, args.out)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
