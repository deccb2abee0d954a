"""Self-checking logic bench: the sequencer and the real-number model in Icarus, and its two counts."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

from .logs import MeasurementError, show

ROOT = Path(__file__).resolve().parents[2]
TOP = "logic_tb"
SOURCES = [ROOT / "benches" / "logic_tb.sv", ROOT / "rtl" / "voudac_seq.sv", ROOT / "model" / "voudac_model.sv"]
NAMES = ("failures", "x_outputs")
LOG = "logic.log"


def counts(text, source):
    """The two counts the bench prints last, each on exactly one line as `name = N`."""
    found = {}
    for name in NAMES:
        lines = re.findall(rf"^{name}\s*=(.*)$", text, re.M)
        if not lines:
            raise MeasurementError(f"{source}: no {name} line")
        if len(lines) > 1:
            raise MeasurementError(f"{source}: {len(lines)} {name} lines")
        value = lines[0].strip()
        if not re.fullmatch(r"\d+", value):
            raise MeasurementError(f"{source}: {name} is not a count: {value!r}")
        found[name] = int(value)
    return found


def read_counts(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    return counts(path.read_text(errors="replace"), path)


def execute(command, folder, what):
    # the bench bounds its own simulated time (+limit_us), so no wall-clock limit is set here
    try:
        return subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise MeasurementError(f"{what}: {command[0]} is not installed") from None


def run(folder, sources=SOURCES, plusargs=()):
    """Compile and run the bench in the folder, keep its output in logic.log and return the counts.
    The model runs without comparator noise, so every code is repeatable."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "logic_tb.vvp"
    log = folder / LOG

    built = execute(["iverilog", "-g2012", "-s", TOP, "-o", str(image), *map(str, sources)], folder, "iverilog")
    if built.returncode != 0:
        log.write_text(built.stdout + built.stderr)
        raise MeasurementError(f"iverilog failed ({built.returncode}): {built.stderr.strip()[-800:]}")

    done = execute(["vvp", "-n", str(image), "+sigma=0", *plusargs], folder, "vvp")
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise MeasurementError(f"vvp failed ({done.returncode}), see {log}")
    return counts(done.stdout, log)


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m voudac.logic")
    parser.add_argument("folder", help="run folder, for the compiled bench and logic.log")
    args = parser.parse_args(argv)
    try:
        found = run(args.folder)
    except MeasurementError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    # the bench's failure lines go to stderr, so only the counts read as figures
    text = (Path(args.folder) / LOG).read_text(errors="replace")
    for line in text.splitlines():
        if line.startswith(("fail at", "further failures")):
            print(line, file=sys.stderr)
    for name in NAMES:
        show(name, found[name], digits=12)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
