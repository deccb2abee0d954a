"""Draws doc/spectrum.png, the spectrum of the model's coherent sine (spec/model/tt/model/sine.codes)
in dBFS against frequency at 80 kS/s, with SNDR and SFDR. The run folder defaults to
build/signoff/voudac."""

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

from voudac import linearity, ramp  # noqa: E402
from voudac.logs import MeasurementError, show  # noqa: E402
from plotting import save, shown  # noqa: E402

RUN = ROOT / "build" / "signoff" / "voudac"
PNG = ROOT / "doc" / "spectrum.png"
CORNER = "tt"
RATE_KHZ = 80.0  # 800 clocks of 64 MHz a conversion
FULL_SCALE = 128.0  # amplitude of a full-scale sine in codes
FLOOR_DBFS = -140.0


def dbfs(codes):
    """Amplitude of every bin from 1 to Nyquist against a full-scale sine, without a window."""
    codes = np.asarray(codes, float)
    amplitude = np.abs(np.fft.rfft(codes)) / codes.size
    amplitude[1:] *= 2
    if codes.size % 2 == 0:
        amplitude[-1] /= 2
    level = 20 * np.log10(np.maximum(amplitude[1:] / FULL_SCALE, 10 ** (FLOOR_DBFS / 20)))
    return np.arange(1, amplitude.size), level


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", nargs="?", type=Path, default=RUN, help="sign-off run folder")
    parser.add_argument("--out", type=Path, default=PNG)
    args = parser.parse_args(argv)
    try:
        if not args.run.is_dir():
            raise MeasurementError(f"{args.run}: no such run folder")
        source = args.run / "spec" / "model" / CORNER / "model" / "sine.codes"
        codes = linearity.read_codes(source)
        if codes.size != ramp.SINE_SAMPLES:
            raise MeasurementError(f"{source}: {codes.size} codes, expected {ramp.SINE_SAMPLES}")
        spectrum = linearity.sndr(codes, ramp.SINE_CYCLES)
    except MeasurementError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1
    bins, level = dbfs(codes)
    signal = level[ramp.SINE_CYCLES - 1]
    show("signal_dbfs", signal)
    show("sndr_db", spectrum.sndr_db)
    show("sfdr_db", spectrum.sfdr_db)

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    frequency = bins * RATE_KHZ / codes.size
    axes.plot(frequency, level, color="tab:blue", linewidth=0.7)
    axes.set_xlim(0, RATE_KHZ / 2)
    axes.set_ylim(-130, 5)
    axes.set_xlabel("frequency (kHz) at 80 kS/s")
    axes.set_ylabel("dBFS")
    axes.grid(alpha=0.3)
    tone = ramp.SINE_CYCLES * RATE_KHZ / codes.size
    axes.set_title(f"Model output spectrum, {tone:.3f} kHz sine at {signal:.2f} dBFS, "
                   f"{codes.size} points", fontsize=10)
    axes.text(0.98, 0.95, f"SNDR {spectrum.sndr_db:.1f} dB\nSFDR {spectrum.sfdr_db:.1f} dB\n"
              f"largest harmonic: HD{spectrum.harmonic_order} at {spectrum.harmonic_dbc:.1f} dBc",
              transform=axes.transAxes, ha="right", va="top", fontsize=8,
              bbox={"facecolor": "white", "edgecolor": "0.7"})
    figure.text(0.01, 0.01, f"{shown(args.run)}, corner {CORNER}, real-number model, "
                f"{ramp.SINE_CYCLES} cycles, no window", fontsize=7, color="0.3")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, args.out)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
