import math
import re
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from .logs import MeasurementError, show

CODE = re.compile(r"[-+]?\d+")
MIN_HITS = 16
MIN_SAMPLES = 4096
HARMONICS = range(2, 11)


class Density(NamedTuple):
    dnl: np.ndarray  # by code, nan at both end codes
    inl: np.ndarray  # at the lower transition of each code, nan at code 0
    dnl_max: float
    inl_max: float


class Spectrum(NamedTuple):
    sndr_db: float
    sfdr_db: float
    harmonic_dbc: float  # largest of harmonics 2 to 10, negative
    harmonic_order: int


def ramp_inputs(v_low, v_high, hits_per_code, codes=256):
    """Uniform ramp with at least hits_per_code points in each of `codes` equal slices of the span.

    The converter's own codes are narrower than a slice when the span overdrives both ends, so they get
    proportionally fewer hits. code_density refuses fewer than 16 a code."""
    if not v_high > v_low:
        raise MeasurementError(f"ramp from {v_low} V to {v_high} V does not rise")
    if hits_per_code <= 0 or codes < 2:
        raise MeasurementError("ramp needs a positive hit count and at least 2 codes")
    points = math.ceil(hits_per_code * codes) + 1
    return np.linspace(v_low, v_high, points)


def as_codes(codes, bits):
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size == 0:
        raise MeasurementError("no codes")
    if codes.dtype.kind not in "iu":
        if codes.dtype.kind != "f" or not np.all(np.isfinite(codes)) or np.any(codes != np.round(codes)):
            raise MeasurementError("codes are not integers")
        codes = codes.astype(np.int64)
    top = 2**bits - 1
    outside = codes[(codes < 0) | (codes > top)]
    if outside.size:
        raise MeasurementError(f"{outside.size} codes outside 0 to {top}, first {outside[0]}")
    return codes


def code_density(codes, bits=8):
    codes = as_codes(codes, bits)
    top = 2**bits - 1
    hits = np.bincount(codes, minlength=top + 1).astype(float)

    # overdrive check
    for end in (0, top):
        if hits[end] == 0:
            raise MeasurementError(f"end code {end} never hit, so the ramp does not overdrive the range")
    inner = hits[1:top]
    mean = inner.mean()
    if mean < MIN_HITS:
        raise MeasurementError(f"{mean:.3g} hits a code on average, fewer than {MIN_HITS}")

    dnl = np.full(top + 1, np.nan)
    dnl[1:top] = inner / mean - 1

    # transitions 1 to top, end-point line removed
    edges = np.concatenate(([0.0], np.cumsum(dnl[1:top])))
    edges -= np.linspace(edges[0], edges[-1], edges.size)
    inl = np.full(top + 1, np.nan)
    inl[1:] = edges

    return Density(dnl, inl, float(np.nanmax(np.abs(dnl))), float(np.nanmax(np.abs(inl))))


def coherent(cycles, samples):
    if samples < MIN_SAMPLES:
        raise MeasurementError(f"{samples} samples, fewer than {MIN_SAMPLES}")
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)):
        raise MeasurementError(f"cycle count {cycles!r} is not an integer")
    if not 0 < cycles < samples / 2:
        raise MeasurementError(f"{cycles} cycles in {samples} samples is not between DC and Nyquist")
    if math.gcd(int(cycles), samples) != 1:
        raise MeasurementError(f"{cycles} cycles and {samples} samples share a factor")


def sine_inputs(v_mid, amplitude, cycles, samples):
    coherent(cycles, samples)
    return v_mid + amplitude * np.sin(2 * np.pi * cycles * np.arange(samples) / samples)


def sndr(codes, cycles, bits=8):
    """SNDR, SFDR and largest harmonic of a coherently sampled sine, without a window."""
    codes = as_codes(codes, bits).astype(float)
    samples = codes.size
    coherent(cycles, samples)

    # one-sided power, DC dropped
    power = np.abs(np.fft.rfft(codes)) ** 2
    power[1:] *= 2
    if samples % 2 == 0:
        power[-1] /= 2
    power[0] = 0.0

    signal = power[cycles]
    rest = power.copy()
    rest[cycles] = 0.0
    if signal == 0 or rest.sum() == 0:
        raise MeasurementError("codes hold no sine or no noise, so SNDR cannot be measured")

    # harmonics folded into the first Nyquist zone
    levels = {}
    for order in HARMONICS:
        bin_ = order * cycles % samples
        bin_ = min(bin_, samples - bin_)
        if bin_ not in (0, cycles):
            levels[order] = power[bin_]
    order = max(levels, key=levels.get)

    return Spectrum(
        float(10 * np.log10(signal / rest.sum())),
        float(10 * np.log10(signal / rest.max())),
        float(10 * np.log10(max(levels[order], np.finfo(float).tiny) / signal)),
        order,
    )


def read_codes(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    codes = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        if not CODE.fullmatch(line):
            raise MeasurementError(f"{path}:{number}: not a code: {line[:40]!r}")
        codes.append(int(line))
    if not codes:
        raise MeasurementError(f"{path}: no codes")
    return np.array(codes, dtype=np.int64)


def main(argv):
    usage = "usage: python -m voudac.linearity ramp CODES_FILE | sine CODES_FILE CYCLES"
    if not argv or (argv[0], len(argv)) not in (("ramp", 2), ("sine", 3)):
        print(usage, file=sys.stderr)
        return 2
    try:
        codes = read_codes(argv[1])
        if argv[0] == "ramp":
            density = code_density(codes)
            show("dnl_lsb", density.dnl_max)
            show("inl_lsb", density.inl_max)
        else:
            if not re.fullmatch(r"\d+", argv[2]):
                raise MeasurementError(f"cycle count {argv[2]!r} is not an integer")
            spectrum = sndr(codes, int(argv[2]))
            show("sndr_db", spectrum.sndr_db)
            show("sfdr_db", spectrum.sfdr_db)
    except MeasurementError as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
