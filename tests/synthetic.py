"""Hand-built converter waveforms with known decisions, codes and decided values, and a behavioural converter."""

import numpy as np

CLOCK = 15.625e-9
CYCLE = 80 * CLOCK
HIGH = 1.8
VCM = 0.85
LSB = 1.25e-3


def code_bits(code):
    return [(code >> (7 - index)) & 1 for index in range(8)]


def behavioural(vin, offset=0.0, gain=1.0, fault=None):
    """Decisions, output code and V(CAP) - V(VCM) at each decision of an exact binary search with a
    comparator offset and a DAC gain error, or with one fault in it."""
    value = vin - VCM
    decisions, values = [], []
    for index in range(8):
        values.append(value)
        bit = int(value > offset)
        if fault == "stuck_0":
            bit = 0
        elif fault == "stuck_1":
            bit = 1
        elif fault == "swapped":
            bit = int(value < offset)
        decisions.append(bit)
        if index < 7:
            step = gain * (64 >> index) * LSB
            if bit and fault != "dead_n":
                value -= step
            elif not bit and fault != "dead_p":
                value += step
    code = sum(bit << (7 - index) for index, bit in enumerate(decisions))
    if fault == "reversed":
        code = sum(bit << index for index, bit in enumerate(decisions))
    return decisions, code, values


def conversion_rows(start, decisions, code):
    """Logic breakpoints of one conversion of ten cycles from start (cycle 0 at start)."""
    points = []
    for cycle in range(1, 9):
        rise = start + cycle * CYCLE + 72 * CLOCK
        fall = start + cycle * CYCLE + 80 * CLOCK
        points.append((rise, "clkc", 1))
        points.append((fall, "clkc", 0))
        # the latch takes the new decision 20 ns after clkc rises
        points.append((rise + 20e-9, "comp", decisions[cycle - 1]))
    valid_rise = start + 9 * CYCLE
    points.append((valid_rise, "valid", 1))
    points.append((valid_rise + CYCLE, "valid", 0))
    for bit in range(8):
        points.append((valid_rise, f"data{bit}", (code >> bit) & 1))
    return points


def build(path, conversions, step=2e-9, lead=CYCLE):
    """conversions: (decisions, code, V(CAP) - V(VCM) at each decision). CAP holds each value through
    the cycle of its decision. Writes a wrdata-style file and returns its path."""
    end = lead + len(conversions) * 10 * CYCLE + CYCLE
    time = np.arange(0, end, step)
    logic = {name: np.zeros_like(time) for name in ["clkc", "comp", "valid"] + [f"data{bit}" for bit in range(8)]}
    cap = np.full_like(time, VCM + 0.05)
    for index, (decisions, code, values) in enumerate(conversions):
        start = lead + index * 10 * CYCLE
        for cycle, value in enumerate(values, 1):
            cap[time >= start + (0 if cycle == 1 else cycle) * CYCLE] = VCM + value
        for when, name, value in sorted(conversion_rows(start, decisions, code)):
            logic[name][time >= when] = value * HIGH
    header = ["time", "v(xana.cap)", "v(vcm)", "v(clkc)", "v(comp)", "v(valid)"] + [f"v(data{bit})" for bit in range(8)]
    columns = [time, cap, np.full_like(time, VCM), logic["clkc"], logic["comp"], logic["valid"]] + [logic[f"data{bit}"] for bit in range(8)]
    with open(path, "w") as out:
        out.write(" ".join(header) + "\n")
        for row in zip(*columns):
            out.write(" ".join(f"{value:.8e}" for value in row) + "\n")
    return path
