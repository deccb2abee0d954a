"""Agreement bench: the fit's block runs and the whole converter on transistors side by side, then
the model on the same three inputs of row 5."""

import os
import sys
from pathlib import Path

from . import conv, decks, model_bench, ramp, waves
from .logs import MeasurementError, show

CONV_DECK = decks.ROOT / "benches" / "conv.sp"


def transistor_codes(folder):
    found = conv.conversions(waves.read(folder / "conv.dat", conv.COLUMNS))
    if len(found) < len(conv.ROW5_INPUTS):
        raise MeasurementError(f"{folder}: {len(found)} conversions, {len(conv.ROW5_INPUTS)} needed")
    return [conversion.code for conversion in found[:len(conv.ROW5_INPUTS)]]


def disagreement(model, transistors):
    """Largest |model code - transistor code| over inputs taken in the same order."""
    if len(model) != len(transistors) or not model:
        raise MeasurementError(f"{len(model)} model codes against {len(transistors)} transistor codes")
    return max(abs(a - b) for a, b in zip(model, transistors))


def main(argv):
    if argv:
        print("usage: python -m voudac.agree_bench (from a signoff command bench)", file=sys.stderr)
        return 2
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        model_bench.run_decks(folder, {"conv": CONV_DECK})
        params = model_bench.fit_folder(folder)
        image = ramp.compile_model(folder / "model")
        model = ramp.convert(image, conv.ROW5_INPUTS, folder / "model", "row5", {"vcm": 0.85, **params},
                             ramp.noise_seed())
        transistors = transistor_codes(folder / "conv")
        error_lsb = disagreement(model, transistors)
    except (MeasurementError, KeyError) as error:
        print(f"agree: {error}", file=sys.stderr)
        return 1
    for name, model_code, transistor_code in zip(("lo", "mid", "hi"), model, transistors):
        show(f"model_{name}", model_code)
        show(f"transistor_{name}", transistor_code)
    show("err_lsb", error_lsb)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
