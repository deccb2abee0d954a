import argparse
import math
import re
import sys
from pathlib import Path

from .logs import MeasurementError, show

PLACE = Path("sky130hd") / "voudac_seq" / "base"
CORNERS = ("slow", "fast")
RULE = re.compile(r"^={20,}\s*$")
UNDERLINE = re.compile(r"^-{20,}\s*$")


def read(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    return path.read_text(errors="replace").splitlines()


def count(text, source):
    if not re.fullmatch(r"\d+", text):
        raise MeasurementError(f"{source}: '{text}' is not a count")
    return int(text)


def number(text, source):
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"{source}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{source}: '{text}' is not a finite number")
    return value


# ROUTING LOG

def route_violations(path):
    """(routing DRC violations, antenna nets) at the end of the detailed-route step."""
    lines = read(path)
    done = [index for index, line in enumerate(lines) if "[INFO DRT-0198] Complete detail routing." in line]
    if not done:
        raise MeasurementError(f"{path}: detailed routing never completed")

    drc = [line for line in lines[:done[-1]] if "[INFO DRT-0199]" in line]
    if not drc:
        raise MeasurementError(f"{path}: no violation count from the detailed router")
    match = re.search(r"Number of violations = (\S*?)\.?\s*$", drc[-1])
    if not match:
        raise MeasurementError(f"{path}: cannot read '{drc[-1].strip()}'")
    routing = count(match[1], path)

    # The antenna check that follows the last routing pass is the final one.
    antenna = [line for line in lines[done[-1]:] if "[INFO ANT-0002]" in line]
    if not antenna:
        raise MeasurementError(f"{path}: no antenna check after detailed routing")
    match = re.search(r"Found (\S*) net violations\.?\s*$", antenna[-1])
    if not match:
        raise MeasurementError(f"{path}: cannot read '{antenna[-1].strip()}'")
    return routing, count(match[1], path)


# SLACK REPORTS

def sections(lines, source):
    """Body lines of each titled section, framed as in the flow's own reports."""
    found = {}
    title = None
    for index, line in enumerate(lines):
        if (RULE.match(line) and index + 2 < len(lines) and lines[index + 1].strip()
                and UNDERLINE.match(lines[index + 2])):
            title = lines[index + 1].strip()
            if title in found:
                raise MeasurementError(f"{source}: section '{title}' appears twice")
            found[title] = []
        elif title is not None and not UNDERLINE.match(line):
            found[title].append(line)
    return found


def worst_slack(path, corner, kind):
    title = f"{corner} report_worst_slack -{kind}"
    body = sections(read(path), path).get(title)
    if body is None:
        raise MeasurementError(f"{path}: no section '{title}'")
    values = [line.split()[-1] for line in body if line.startswith(f"worst slack {kind} ")]
    if len(values) != 1:
        raise MeasurementError(f"{path}: section '{title}' holds {len(values)} slack lines, not one")
    return number(values[0], f"{path}: {title}")


def corner_slack(path, corner):
    """Worst of setup and hold slack at one corner, in ns."""
    return min(worst_slack(path, corner, "max"), worst_slack(path, corner, "min"))


def report(work):
    work = Path(work)
    routing, antenna = route_violations(work / "logs" / PLACE / "5_2_route.log")
    slacks = {corner: corner_slack(work / "reports" / PLACE / f"6_slack_{corner}.rpt", corner) for corner in CORNERS}
    show("violations", routing + antenna)
    for corner in CORNERS:
        show(f"slack_{corner}_ns", slacks[corner])


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m voudac.flow")
    parser.add_argument("work", help="the flow's WORK_HOME, build/flow")
    args = parser.parse_args(argv)
    try:
        report(args.work)
    except MeasurementError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
