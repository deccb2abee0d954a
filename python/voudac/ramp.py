"""The real-number model in Icarus: conversions of a list of inputs, and the code-density ramp and
coherent sine that give DNL, INL and SNDR."""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import fit, linearity
from .logs import MeasurementError, show

ROOT = Path(__file__).resolve().parents[2]
SOURCES = [ROOT / "rtl" / "voudac_seq.sv", ROOT / "model" / "voudac_model.sv", ROOT / "model" / "voudac_run.sv"]
HITS_PER_CODE = 64             # least mean hits of an inner code
RAMP_HITS = 68                 # points a mean step, for codes a little narrower than the step
OVERDRIVE = 1.08               # ramp span against full scale
SINE_SAMPLES = 4096
SINE_CYCLES = 67               # prime
SINE_LEVEL = 127.0 / 128       # amplitude against half of full scale


def noise_seed():
    """The comparator noise's seed: sign-off's seed of the run, 1 at nominal."""
    return int(os.environ.get("SIGNOFF_SEED") or 1)


def compile_model(folder):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "model.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES)],
                          capture_output=True, text=True)
    if done.returncode or not image.is_file():
        raise MeasurementError(f"iverilog failed: {done.stderr.strip() or done.stdout.strip()}")
    return image


def convert(image, inputs, folder, name, params, seed=1):
    """Codes of the model for each input, in order."""
    image, folder = Path(image).resolve(), Path(folder).resolve()
    source, target = folder / f"{name}.in", folder / f"{name}.codes"
    source.write_text("".join(f"{value:.9f}\n" for value in inputs))
    target.unlink(missing_ok=True)
    args = [f"+{key}={value:.9g}" for key, value in params.items()] + [f"+seed={seed}"]
    done = subprocess.run(["vvp", "-n", str(image), f"+inputs={source}", f"+codes={target}", *args],
                          capture_output=True, text=True, cwd=folder)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    count = re.search(r"^conversions = (\d+)$", done.stdout, re.M)
    if done.returncode or not count:
        raise MeasurementError(f"the model run {name} failed: {(done.stdout + done.stderr).strip()[-300:]}")
    codes = linearity.read_codes(target)
    if len(codes) != len(inputs) or int(count[1]) != len(inputs):
        raise MeasurementError(f"the model run {name} gave {len(codes)} codes for {len(inputs)} inputs")
    return [int(code) for code in codes]


def full_scale(params):
    """Middle and width of the input range: the search spans 256 mean steps about the trip point."""
    step = 0.5 * (params["s_p"] + params["s_n"])
    return params["vcm"] + params["trip"], 256 * step


def measure(params, folder, seed=1):
    """DNL and INL of a code-density ramp and SNDR of a full-scale sine, with the codes behind them."""
    params = {"vcm": 0.85, **params}
    image = compile_model(folder)
    middle, width = full_scale(params)
    # the span overdrives both ends, so its slices are wider than a code
    ramp_in = linearity.ramp_inputs(middle - OVERDRIVE * width / 2, middle + OVERDRIVE * width / 2,
                                    RAMP_HITS * OVERDRIVE)
    sine_in = linearity.sine_inputs(middle, SINE_LEVEL * width / 2, SINE_CYCLES, SINE_SAMPLES)
    with ThreadPoolExecutor(2) as pool:
        ramp_job = pool.submit(convert, image, ramp_in, folder, "ramp", params, seed)
        sine_job = pool.submit(convert, image, sine_in, folder, "sine", params, seed)
        ramp_codes, sine_codes = ramp_job.result(), sine_job.result()
    density = linearity.code_density(ramp_codes)
    inner = sum(1 for code in ramp_codes if 0 < code < 255) / 254
    if inner < HITS_PER_CODE:
        raise MeasurementError(f"the ramp gave {inner:.1f} hits a code, fewer than {HITS_PER_CODE}")
    spectrum = linearity.sndr(sine_codes, SINE_CYCLES)
    return density, spectrum


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m voudac.ramp")
    parser.add_argument("params", help="model parameters that make fit wrote")
    parser.add_argument("--out", required=True, help="folder for the inputs and codes")
    args = parser.parse_args(argv)
    try:
        params = fit.read(args.params)
        density, spectrum = measure(params, Path(args.out), noise_seed())
    except MeasurementError as error:
        print(f"ramp: {error}", file=sys.stderr)
        return 1
    report(density, spectrum)
    return 0


def report(density, spectrum):
    show("dnl_lsb", density.dnl_max)
    show("inl_lsb", density.inl_max)
    show("sndr_db", spectrum.sndr_db)
    show("sfdr_db", spectrum.sfdr_db)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
