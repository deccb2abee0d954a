"""ngspice decks written and run by the command benches: the project's includes written in,
the cells that sign-off supplies taken out, one thread a run."""

import os
import re
import subprocess
from pathlib import Path

from .logs import MeasurementError

ROOT = Path(__file__).resolve().parents[2]
ERRORS = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|"
                    r"could not find a valid modelname|unable to open|no such vector|\bfailed!?\s*$|=\s*failed", re.I | re.M)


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


def write(deck, folder, prologue, supplied, netlist=None, params=None):
    """The deck in FOLDER/run.sp behind the sign-off header and netlist, with .param lines added."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = flat_nets(link_cosim(without(inline(deck), supplied), folder), netlist)
    title, lines = lines[0], [line for line in lines[1:] if line.strip().lower() != ".end"]
    extra = [f".param {name}={value}" for name, value in (params or {}).items()]
    (folder / "run.sp").write_text("\n".join([title, *prologue, *lines, *extra, ".end"]) + "\n")
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\n")
