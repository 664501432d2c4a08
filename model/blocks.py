"""Block simulations for the model."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

from measure.report import MeasureError, say
from measure.wrdata import read_wrdata
from model.netlist import ROOT, partitions

DECKS = ROOT / "model" / "decks"
SCHEMATIC_CELLS = ["inductor", "esd_clamp", "lna_core", "bias_mirror", "tank_match", "detector", "current_replica"]
TIMEOUT_SECONDS = 1800


class Corner:
    """The files and settings signoff gives one corner's run."""

    def __init__(self, environment=os.environ):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_CORNER") if not environment.get(name)]
        if missing:
            raise MeasureError(f"the model runs under signoff, and {', '.join(missing)} is not set")
        self.header = Path(environment["SIGNOFF_HEADER"])
        self.netlist = Path(environment["SIGNOFF_NETLIST"])
        self.folder = Path(environment["SIGNOFF_DIR"])
        self.name = environment["SIGNOFF_CORNER"]
        self.temperature = float(environment["SIGNOFF_TEMP"])
        for path in (self.header, self.netlist, self.folder):
            if not path.exists():
                raise MeasureError(f"{path} does not exist")
        # Write the top cell's partitions and the schematic cells beside the runs
        (self.folder / "partitions.spice").write_text(partitions())
        schematic = [(ROOT / "cells" / f"{cell}.spice").read_text() for cell in SCHEMATIC_CELLS]
        (self.folder / "schematic.spice").write_text("\n".join(schematic))


def compose(corner, deck, name, netlist, values):
    """Write one run deck: the deck's title, the corner's header and a netlist, then the deck's body."""
    title, _, body = deck.read_text().partition("\n")
    body = body.replace("$ROOT", str(ROOT))
    for key, value in values.items():
        body = body.replace(f"${key}", value)
    # Refuse a placeholder left unfilled
    leftover = sorted(set(re.findall(r"\$[A-Z_]+", body)))
    if leftover:
        raise MeasureError(f"{deck.name} keeps placeholders the model did not fill: {', '.join(leftover)}")
    path = corner.folder / f"{name}.sp"
    path.write_text(f"{title}\n.include {corner.header}\n.include {netlist}\n{body}")
    return path


def simulate(corner, deck, name, outputs, netlist=None, values=None):
    """Run one deck in ngspice and return its wrdata tables, failing on any error."""
    path = compose(corner, deck, name, netlist or corner.netlist, values or {})
    for output in outputs:
        (corner.folder / output).unlink(missing_ok=True)
    say(f"model: {corner.name}: ngspice {path.name}")
    log = corner.folder / f"{name}.log"
    with open(log, "w") as handle:
        try:
            done = subprocess.run(["ngspice", "-b", path.name], cwd=corner.folder, stdout=handle, stderr=subprocess.STDOUT, timeout=TIMEOUT_SECONDS)
        except subprocess.TimeoutExpired:
            raise MeasureError(f"{path.name} ran past {TIMEOUT_SECONDS} s") from None
    text = log.read_text(errors="replace")
    # Stop on any ngspice error, since a failed analysis can still leave a file behind
    errors = [line for line in text.splitlines() if line.lower().startswith("error") or "fatal" in line.lower()]
    if done.returncode != 0 or errors:
        raise MeasureError(f"{path.name} failed (status {done.returncode}): {errors[0] if errors else 'see ' + log.name}")
    return {output: read_wrdata(corner.folder / output) for output in outputs}


def matrix(table, prefix):
    """Return the (N, 2, 2) matrix of the vectors PREFIX_i_j of a table."""
    rows = [[table.complex(f"{prefix}_{i}_{j}") for j in (1, 2)] for i in (1, 2)]
    return np.stack([np.stack(row, axis=-1) for row in rows], axis=-2)


def frequencies(table):
    """Return a table's frequency scale as real numbers."""
    table.require_scale("frequency")
    scale = table.scale
    return np.asarray(scale.real if np.iscomplexobj(scale) else scale, dtype=float)
