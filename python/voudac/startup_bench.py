"""Start-up bench: the five start-up cases as separate ngspice runs side by side, then the
P/N slope mismatch of each case's first valid conversion.

Icarus runs once in an ngspice process, so each case needs a process of its own. The models
and cells come from $SIGNOFF_HEADER and $SIGNOFF_NETLIST."""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import decks, startup, wake
from .logs import MeasurementError, read_values, show

DECK = decks.ROOT / "benches" / "startup.sp"

# memory gates at each rail pair, then a supply ramp with RST_N pulsed inside CAL_N
CASES = {
    1: {"gate_p": "0", "gate_n": "0", "tstop": "16.6u"},
    2: {"gate_p": "0", "gate_n": "{vdd}", "tstop": "16.6u"},
    3: {"gate_p": "{vdd}", "gate_n": "0", "tstop": "16.6u"},
    4: {"gate_p": "{vdd}", "gate_n": "{vdd}", "tstop": "16.6u"},
    5: {"ramp": "1", "reset_again": "1", "tstop": "20.2u"},
}

# supplies up, en low from the start with each memory gate at its off rail, then en rising and a
# request; the run stops just after the first valid
WAKE = {"gate_p": "{vdd}", "gate_n": "0", "wake": "1", "tstop": "17.2u"}


def measure(folder):
    """Gathers each case's waveforms as startup_K.dat and prints the mismatch of each and the worst."""
    for case in CASES:
        source = folder / f"case{case}" / "startup.dat"
        if not source.is_file():
            raise MeasurementError(f"{source}: no such file")
        target = folder / f"startup_{case}.dat"
        target.unlink(missing_ok=True)
        target.symlink_to(source)
    ramp = read_values(folder / f"case{max(CASES)}" / "run.log")
    for name in ("gate_p_start", "gate_n_start"):
        if name in ramp:
            show(f"{name}_ramp", ramp[name])
    if startup.main([str(folder)]):
        raise MeasurementError("the first valid conversion of a case could not be measured")


def measure_wake(folder):
    for name, value in wake.figures(folder).items():
        show(name, value)


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m voudac.startup_bench",
                                     description="run from a signoff command bench")
    parser.add_argument("--wake", action="store_true", help="the wake from power-down alone")
    args = parser.parse_args(argv)
    cases = {"wake": WAKE} if args.wake else {f"case{case}": CASES[case] for case in CASES}
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        prologue, supplied = decks.prologue_from_signoff()
        image = decks.ROOT / "build" / "rtl" / "voudac_seq.vvp"
        if not image.is_file():
            raise MeasurementError(f"{image} is missing: run make rtl first")
        for name, parameters in cases.items():
            decks.write(DECK, folder / name, prologue, supplied, os.environ["SIGNOFF_NETLIST"], parameters)
        with ThreadPoolExecutor(len(cases)) as pool:
            list(pool.map(decks.simulate, [folder / name for name in cases]))
        if args.wake:
            measure_wake(folder / "wake")
        else:
            measure(folder)
    except (MeasurementError, KeyError) as error:
        print(f"{'wake' if args.wake else 'startup'}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
