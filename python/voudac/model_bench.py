"""Model bench: the block runs of the fit side by side, the model's parameters from them, then the
model's ramp and sine. The models and cells come from $SIGNOFF_HEADER and $SIGNOFF_NETLIST."""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import decks, fit, ramp
from .logs import MeasurementError, show

FIT_DECKS = {"fit": decks.ROOT / "benches" / "pulse.sp"} | {name: decks.ROOT / "benches" / f"{name}.sp" for name in ("trip", "samp")}


def run_decks(folder, extra=None):
    """Each fit deck, and any extra deck, in a folder of its own, one ngspice process each."""
    prologue, supplied = decks.prologue_from_signoff()
    netlist = os.environ["SIGNOFF_NETLIST"]
    chosen = FIT_DECKS | (extra or {})
    for name, deck in chosen.items():
        decks.write(deck, folder / name, prologue, supplied, netlist)
    with ThreadPoolExecutor(len(chosen)) as pool:
        list(pool.map(decks.simulate, [folder / name for name in chosen]))


def fit_folder(folder):
    """The fit from the decks' logs, written to FOLDER/model.params and printed."""
    found = fit.parameters(folder / "fit" / "run.log", folder / "trip" / "run.log", folder / "samp" / "run.log")
    fit.write(found, folder / "model.params")
    for name, (value, _) in found.items():
        show(name, value)
    print("Note: sigma is the comparator's .noise estimate, not a transient figure.")
    return {name: value for name, (value, _) in found.items()}


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m voudac.model_bench")
    parser.add_argument("--fit-only", action="store_true", help="stop after the fit")
    args = parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        run_decks(folder)
        params = fit_folder(folder)
        if not args.fit_only:
            density, spectrum = ramp.measure(params, folder / "model", ramp.noise_seed())
            ramp.report(density, spectrum)
    except (MeasurementError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
