"""Typical-corner bench runs."""

import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.report import MeasureError  # noqa: E402

CONFIGURATION = ROOT / "signoff" / "saddlenoise.toml"
CORNER = "tt"
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\n"


def read_configuration():
    """Return the leaf cells, the spice options and the typical corner from the sign-off configuration."""
    if not CONFIGURATION.is_file():
        raise MeasureError(f"the configuration {CONFIGURATION} is missing")
    tables = [tomllib.loads(CONFIGURATION.read_text())]
    # Follow the included files
    included = tables[0].get("include", [])
    for name in [included] if isinstance(included, str) else included:
        path = ROOT / name
        if not path.is_file():
            raise MeasureError(f"the included configuration {path} is missing")
        tables.append(tomllib.loads(path.read_text()))
    # Take the cells and the options
    library = tables[0].get("library", {})
    cells, pattern = library.get("cells"), library.get("schematic")
    if not cells or not pattern:
        raise MeasureError(f"{CONFIGURATION.name} gives no [library] cells and schematic")
    options = tables[0].get("spice", {}).get("options", "")
    # Find the typical corner
    corners = [corner for table in tables for corner in table.get("corner", []) if corner.get("name") == CORNER]
    if len(corners) != 1:
        raise MeasureError(f"the configuration gives {len(corners)} corners named {CORNER}, not one")
    corner = corners[0]
    if corner.get("process") != CORNER or "vdd" not in corner or "temp" not in corner:
        raise MeasureError(f"the corner {CORNER} is not the typical process with a vdd and a temp")
    return [ROOT / pattern.format(cell=cell) for cell in cells], options, corner


def build_deck(deck, replace=None):
    """Return a bench deck at the typical corner with the models and cells loaded, and some lines replaced."""
    cells, options, corner = read_configuration()
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise MeasureError("PDK_ROOT is not set")
    library = Path(pdk) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise MeasureError(f"the model library {library} is missing")
    for cell in cells:
        if not cell.is_file():
            raise MeasureError(f"the cell file {cell} is missing")
    if not deck.is_file():
        raise MeasureError(f"the bench {deck} is missing")
    title, *body = deck.read_text().splitlines()
    # Replace the lines asked for, each of which must stand exactly once
    for old, new in (replace or {}).items():
        matches = [number for number, line in enumerate(body) if line.strip() == old]
        if len(matches) != 1:
            raise MeasureError(f"{deck.name} holds the line {old!r} {len(matches)} times, not once")
        body[matches[0]] = new
    header = [title, f".lib {library} {CORNER}", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    if options:
        header.append(f".options {options}")
    header += [f".include {cell}" for cell in cells]
    text = "\n".join(header + body) + "\n"
    return text.replace("$ROOT", str(ROOT))


def simulate(folder, name, deck, outputs=()):
    """Run the deck in folder with plain ngspice, check its log and return its lines."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise MeasureError("ngspice is not on the PATH")
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(deck)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run([ngspice, "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    # Refuse a failed run or one that logged an error
    lines = (folder / "run.log").read_text(errors="replace").splitlines()
    errors = [line for line in lines if line.lower().lstrip().startswith("error")]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit status {result.returncode}"
        raise MeasureError(f"ngspice failed on the {name} bench ({detail}); see {folder / 'run.log'}")
    return lines
