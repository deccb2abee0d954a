"""Start-up bench: the five start-up cases as separate ngspice runs side by side, then the
P/N slope mismatch of each case's first valid conversion.

Icarus runs once in an ngspice process, so each case needs a process of its own. The models
and cells come from $SIGNOFF_HEADER and $SIGNOFF_NETLIST."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import startup
from .logs import MeasurementError, read_values, show

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "startup.sp"
ERRORS = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|"
                    r"could not find a valid modelname|unable to open|no such vector|\bfailed!?\s*$|=\s*failed", re.I | re.M)

# memory gates at each rail pair, then a supply ramp with RST_N pulsed inside CAL_N
CASES = {
    1: {"gate_p": "0", "gate_n": "0", "tstop": "16.6u"},
    2: {"gate_p": "0", "gate_n": "{vdd}", "tstop": "16.6u"},
    3: {"gate_p": "{vdd}", "gate_n": "0", "tstop": "16.6u"},
    4: {"gate_p": "{vdd}", "gate_n": "{vdd}", "tstop": "16.6u"},
    5: {"ramp": "1", "reset_again": "1", "tstop": "20.2u"},
}


def log_errors(text):
    """Lines of an ngspice log that void the run; warnings and notes (gmin stepping that
    falls back to another method) do not."""
    return [line.strip() for line in text.splitlines()
            if ERRORS.search(line) and not re.match(r"\s*(warning|note)\b", line, re.I)]


def inline(path, seen=()):
    """The deck with the project's own .include files written in, and $ROOT replaced."""
    text = path.read_text().replace("$ROOT", str(ROOT))
    lines = []
    for line in text.splitlines():
        match = re.match(r"""\s*\.inc\w*\s+['"]?([^'"\s]+)""", line, re.I)
        if not match:
            lines.append(line)
            continue
        name = os.path.expandvars(match[1])
        other = (path.parent / name).resolve()
        if not other.is_file():
            raise MeasurementError(f"{path}: cannot find {name}")
        if other not in seen:
            lines.extend(inline(other, (*seen, path.resolve(), other)))
    return lines


def link_cosim(lines, folder):
    """ngspice lowers the case of sim_args, so the Icarus image is reached through a link in the run folder."""
    out = []
    for line in lines:
        match = re.search(r'sim_args\s*=\s*\[\s*"([^"]+)"', line)
        if match and line.lstrip().lower().startswith(".model"):
            image = Path(match[1])
            if not image.is_file():
                raise MeasurementError(f"{image} is missing: run make rtl first")
            link = folder / "cosim.vvp"
            link.symlink_to(image)
            line = line.replace(match[1], "./cosim.vvp")
        out.append(line)
    return out


def subcircuits(path):
    """Names of the subcircuits a netlist defines, in lower case."""
    return {match.lower() for match in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", Path(path).read_text())}


def without(lines, names):
    """The lines with every subcircuit of the given names taken out."""
    out, skipping = [], False
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() in names:
            skipping = True
        if not skipping:
            out.append(line)
        if skipping and words and words[0].lower() == ".ends":
            skipping = False
    return out


def flat_nets(lines, netlist):
    """Probes into the core's mirrors by their extracted names where the netlist gives the
    core flat (xcore.xp.mg becomes xcore.xp_mg)."""
    if netlist is None:
        return lines
    core = re.search(r"(?ims)^\s*\.subckt\s+voudac_core\b.*?^\s*\.ends", Path(netlist).read_text())
    if not core or not re.search(r"\bxp_mg\b", core[0]):
        return lines
    return [re.sub(r"\bxcore\.(x[a-z]+)\.(\w+)", r"xcore.\1_\2", line, flags=re.I) for line in lines]


def body(folder, supplied, netlist=None):
    """The deck with the project's includes written in, less the cells the netlist supplies."""
    lines = without(inline(DECK), supplied)
    lines = flat_nets(link_cosim(lines, folder), netlist)
    return lines[0], [line for line in lines[1:] if line.strip().lower() != ".end"]


def write_case(case, folder, prologue, supplied, netlist=None):
    folder.mkdir(parents=True, exist_ok=True)
    title, lines = body(folder, supplied, netlist)
    settings = CASES[case]
    params = [f".param {name}={value}" for name, value in settings.items()]
    text = "\n".join([title, *prologue, *lines, *params, ".end"]) + "\n"
    (folder / "run.sp").write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\n")


def simulate(folder):
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder), "OPENBLAS_NUM_THREADS": "1"}
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                              stdout=log, stderr=subprocess.STDOUT)
    errors = log_errors((folder / "run.log").read_text(errors="replace"))
    if done.returncode or errors:
        raise MeasurementError(f"{folder}: ngspice failed ({errors[0] if errors else done.returncode})")


def prologue_from_signoff():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    return [f".include {header}", f".include {netlist}"], subcircuits(netlist)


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


def main(argv):
    if argv:
        print("usage: python -m voudac.startup_bench (from a signoff command bench)", file=sys.stderr)
        return 2
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        prologue, supplied = prologue_from_signoff()
        image = ROOT / "build" / "rtl" / "voudac_seq.vvp"
        if not image.is_file():
            raise MeasurementError(f"{image} is missing: run make rtl first")
        for case in CASES:
            write_case(case, folder / f"case{case}", prologue, supplied, os.environ["SIGNOFF_NETLIST"])
        with ThreadPoolExecutor(len(CASES)) as pool:
            list(pool.map(simulate, [folder / f"case{case}" for case in CASES]))
        measure(folder)
    except (MeasurementError, KeyError) as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
