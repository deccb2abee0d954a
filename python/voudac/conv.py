"""Codes and function errors of whole-converter runs, from the waveforms that the conv and tran benches write."""

import argparse
import sys
from pathlib import Path

import numpy as np

from . import waves
from .logs import MeasurementError, show

COLUMNS = ["cap", "vcm", "clkc", "comp", "valid"] + [f"data{bit}" for bit in range(8)]
LSB = 1.25e-3
BITS = 8
ROW5_INPUTS = (0.745, 0.852, 0.955)
BAND = 0.6e-3
RESIDUE_MARGIN = 1.25 * LSB


class Conversion:
    """One result: the code at valid, the eight decisions latched at clkc before it, and V(CAP) - V(VCM)
    as each decision began."""

    def __init__(self, code, decisions, values):
        self.code = code
        self.decisions = list(decisions)
        self.values = list(values)

    @property
    def residue(self):
        return self.values[-1] if self.values else float("nan")

    @property
    def decided_code(self):
        return sum(bit << (BITS - 1 - index) for index, bit in enumerate(self.decisions))

    @property
    def bit_errors(self):
        if len(self.decisions) != BITS:
            return BITS
        return bin(self.code ^ self.decided_code).count("1")

    def steps(self):
        """(mirror, clocks, step in V) of each pulse between two decisions: a 1 gives an N pulse next."""
        return [("n" if bit else "p", 64 >> index, after - before)
                for index, (bit, before, after) in enumerate(zip(self.decisions, self.values, self.values[1:]))]


def conversions(data):
    """Every conversion that ends in a valid pulse, in time order."""
    high = float(np.max(data["clkc"]))
    if high < 0.5:
        raise MeasurementError("clkc never rises, so no decision was made")
    threshold = high / 2
    clock_rise = data.edges("clkc", threshold, rising=True)
    clock_fall = data.edges("clkc", threshold, rising=False)
    valid_rise = data.edges("valid", threshold, rising=True)
    valid_fall = data.edges("valid", threshold, rising=False)
    pulses = []
    for rise in clock_rise:
        falls = clock_fall[clock_fall > rise]
        if falls.size:
            pulses.append((rise, falls[0]))
    found, previous = [], -np.inf
    for start in valid_rise:
        ends = valid_fall[valid_fall > start]
        # data is read in the middle of valid, or 20 ns after its rise where the run ends with valid high
        when = (start + ends[0]) / 2 if ends.size else min(start + 20e-9, data.time[-1])
        code = sum(int(data.at(f"data{bit}", when) > threshold) << bit for bit in range(BITS))
        # the decision latched at a clkc pulse is the comparator output when clkc falls; the value
        # decided is V(CAP) - V(VCM) as clkc rises, before the comparator's own kick
        mine = [pulse for pulse in pulses if previous < pulse[0] < start][-BITS:]
        decisions = [int(data.at("comp", fall) > threshold) for _, fall in mine]
        values = [float(data.at("cap", rise) - data.at("vcm", rise)) for rise, _ in mine]
        found.append(Conversion(code, decisions, values))
        previous = start
    return found


def inconsistent_decisions(decisions, values, band=BAND):
    """The fewest decisions that lie more than the band on the wrong side of one common threshold."""
    decisions = np.asarray(decisions, int)
    values = np.asarray(values, float)
    if decisions.size == 0:
        return 0
    # the count only changes where a threshold meets a value plus or minus the band
    candidates = np.concatenate([values - band, values + band])
    wrong = [np.sum((decisions == 1) & (values < level - band)) + np.sum((decisions == 0) & (values > level + band))
             for level in candidates]
    return int(min(wrong))


def trip_interval(decisions, values):
    """From the largest value decided 0 to the smallest decided 1, in order; open where one side is missing."""
    decisions = np.asarray(decisions, int)
    values = np.asarray(values, float)
    zeros, ones = values[decisions == 0], values[decisions == 1]
    largest_zero = zeros.max() if zeros.size else -np.inf
    smallest_one = ones.min() if ones.size else np.inf
    return min(largest_zero, smallest_one), max(largest_zero, smallest_one)


def function_errors(found, expected):
    """Output bits against the latched decisions, decisions off one common threshold, and final
    residues outside the trip interval."""
    found = found[:expected]
    errors = sum(conversion.bit_errors for conversion in found)
    errors += (BITS + 1) * (expected - len(found))
    decisions = [bit for conversion in found for bit in conversion.decisions]
    values = [value for conversion in found for value in conversion.values]
    if not np.all(np.isfinite(values)):
        raise MeasurementError("a decided value is not a number")
    errors += inconsistent_decisions(decisions, values)
    low, high = trip_interval(decisions, values)
    for conversion in found:
        residue = conversion.residue
        if not np.isfinite(residue) or residue < low - RESIDUE_MARGIN or residue > high + RESIDUE_MARGIN:
            errors += 1
    return errors


def step_figures(found):
    """Every step of every conversion, in mV, named by conversion, mirror and pulse length."""
    return {f"step{index}_{mirror}{clocks}_mv": 1e3 * step
            for index, conversion in enumerate(found, 1) for mirror, clocks, step in conversion.steps()}


def line_error(codes, inputs=ROW5_INPUTS):
    """Middle code against the line through the outer two, in LSB."""
    (low, middle, high), (v_low, v_middle, v_high) = codes, inputs
    return abs(middle - (low + (high - low) * (v_middle - v_low) / (v_high - v_low)))


def report(folder, single):
    data = waves.read(Path(folder) / "conv.dat", COLUMNS)
    found = conversions(data)
    for index, conversion in enumerate(found, 1):
        show(f"code{index}", conversion.code)
        show(f"residue{index}_mv", 1e3 * conversion.residue)
    if single:
        if not found:
            raise MeasurementError("the run ended before a valid result")
        show("code", found[0].code)
        show("func_errors", function_errors(found, 1))
        return
    expected = len(ROW5_INPUTS)
    if len(found) >= expected:
        codes = [conversion.code for conversion in found[:expected]]
        for name, code in zip(("code_lo", "code_mid", "code_hi"), codes):
            show(name, code)
        show("mid_err_lsb", line_error(codes))
    for name, value in step_figures(found[:expected]).items():
        show(name, value)
    show("func_errors", function_errors(found, expected))


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m voudac.conv")
    parser.add_argument("folder")
    parser.add_argument("--single", action="store_true", help="one conversion: print its code")
    args = parser.parse_args(argv)
    try:
        report(args.folder, args.single)
    except MeasurementError as error:
        print(f"conv: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
