"""Whole circuit beside the model."""

import re

import numpy as np

from measure.noise import figures as noise_figures
from measure.report import MeasureError
from model.amplifier import BAND, CENTRE, at, band
from model.blocks import ROOT, frequencies, simulate
from model.network import db

BENCHES = ROOT / "benches"


def set_inductance(body, inductance):
    """Return a bench's body with lg set after its own default, because ngspice keeps the last .param."""
    lines = body.splitlines()
    if not any(re.search(r"\blg\s*=\s*\{lg\}", line, re.IGNORECASE) for line in lines):
        raise MeasureError("the bench does not pass lg to the package, so the run's Lg would not reach the circuit")
    controls = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    if len(controls) != 1:
        raise MeasureError(f"the bench has {len(controls)} .control lines, where the model sets lg before one")
    setting = ["* set the run's Lg after the bench's own default", f".param lg={inductance:.6g}", ""]
    return "\n".join(lines[: controls[0]] + setting + lines[controls[0]:]) + "\n"


def narrow_sweep(body, grid):
    """Return a bench's body with the sp sweep that writes sparam.dat moved to the model's grid and every other sweep dropped."""
    pattern = re.compile(r"^(\s*sp\s+lin\s+)\S+\s+\S+\s+\S+(\s+[01])\s*$", re.IGNORECASE)
    lines = body.splitlines()
    kept, narrowed, index = [], 0, 0
    while index < len(lines):
        match = pattern.match(lines[index])
        if not match:
            kept.append(lines[index])
            index += 1
            continue
        # Pair the sweep with the wrdata line that follows it
        following = lines[index + 1].split() if index + 1 < len(lines) else []
        writes = following[:1] == ["wrdata"] and len(following) > 1
        if writes and following[1] == "sparam.dat":
            kept += [f"{match.group(1)}{grid['POINTS']} {grid['START']} {grid['STOP']}{match.group(2)}", lines[index + 1]]
            narrowed += 1
        index += 2 if writes else 1
    if narrowed != 1:
        raise MeasureError(f"the bench has {narrowed} sp sweeps that write sparam.dat, where the model narrows one")
    return "\n".join(kept) + "\n"


def whole_circuit(corner, inductance, grid):
    """Simulate the whole circuit with the sparam and noise benches' own decks at the model's Lg.

    The sparam bench sweeps the model's grid alone, and the noise bench's figure is taken as the
    noise bench's own script takes it.
    """
    # Run the sparam bench on the model's grid
    table = simulate(corner, BENCHES / "sparam.sp", "whole", ["sparam.dat"], edit=lambda body: narrow_sweep(set_inductance(body, inductance), grid))["sparam.dat"]
    frequency = frequencies(table)
    # Run the noise bench at 2.45 GHz
    simulate(corner, BENCHES / "noise.sp", "whole_noise", ["noise_out.dat", "noise_gain.dat", "noise_sp.dat"], edit=lambda body: set_inductance(body, inductance))
    return frequency, {
        "s21_db": float(db(at(frequency, table.complex("S_2_1"), CENTRE))),
        "s11_max_db": float(np.max(band(frequency, db(table.complex("S_1_1")), *BAND))),
        "nf_db": noise_figures(corner.folder)["nf_db"],
    }
