"""Helpers shared by the datasheet's plot scripts."""

import io
import re
from pathlib import Path

from PIL import Image

from voudac.logs import MeasurementError

ROOT = Path(__file__).resolve().parents[2]


def save(figure, path):
    # a 64-colour palette keeps the dense traces well under 80 kB
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100)
    path.parent.mkdir(parents=True, exist_ok=True)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(path, optimize=True)


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def view(folder, cell):
    """How the bench simulated the cell, from the heading of its cells.spice."""
    netlist = folder / "cells.spice"
    if not netlist.is_file():
        raise MeasurementError(f"{netlist}: no such file, so the view is unknown")
    text = netlist.read_text(errors="replace")
    if not re.search(rf"^\.subckt\s+{cell}\s", text, re.M | re.I):
        raise MeasurementError(f"{netlist}: no subcircuit {cell}")
    return "extracted core" if re.search(rf"^\*\s*{cell}, extracted", text, re.M) else "schematic core"
