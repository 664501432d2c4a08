"""Model command line."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from measure.report import MeasureError, figure_line, plain, say
from model import records
from model.amplifier import at, band, compose, s11_db, s21_db
from model.blocks import DECKS, ROOT, Corner, frequencies, matrix, simulate
from model.netlist import NetlistError, package_inductor
from model.network import db, from_admittance
from model.twotone import core_intercept

CENTRE = 2.45e9
BAND = (2.400e9, 2.4835e9)
# Put 2.45 GHz and both band edges on the grid, 0.5 MHz apart
GRID = {"POINTS": "168", "START": "2.4e9", "STOP": "2.4835e9"}


def block_models(corner, grid, suffix=""):
    """Simulate the pad, the core and the tank at one corner and return them as the model's parts."""
    # Simulate each block on the model's grid
    pad = simulate(corner, DECKS / "pad.sp", f"pad{suffix}", ["pad.dat"], values=grid)["pad.dat"]
    core = simulate(corner, DECKS / "core.sp", f"core{suffix}", ["core.dat"], values=grid)["core.dat"]
    tank = simulate(corner, DECKS / "tank.sp", f"tank{suffix}", ["tank.dat"], values=grid)["tank.dat"]
    frequency = frequencies(core)
    for table in (pad, tank):
        if not np.allclose(frequencies(table), frequency, rtol=1e-9, atol=0):
            raise MeasureError(f"{table.path.name} is not on the grid of {core.path.name}")
    # Turn the records into the pad's admittance and two noisy two-ports
    parts = {
        "pad": (pad.complex("Y_1_1"), pad.complex("Cy_1_1")),
        "core": from_admittance(frequency, matrix(core, "Y"), matrix(core, "Cy")),
        "tank": from_admittance(frequency, matrix(tank, "Y"), matrix(tank, "Cy")),
    }
    return frequency, parts


def whole_circuit_s21_db(corner):
    """Simulate the whole circuit with the sparam bench's own deck and return its S21 at 2.45 GHz."""
    table = simulate(corner, ROOT / "benches" / "sparam.sp", "whole", ["sparam.dat"])["sparam.dat"]
    frequency = frequencies(table)
    return float(db(at(frequency, table.complex("S_2_1"), CENTRE)))


def bench():
    """Build the model at the corner that signoff gives, and print it beside the whole circuit."""
    corner = Corner()
    inductance, quality = package_inductor()
    say(f"model: corner {corner.name}, {corner.temperature:g} C, Lg {inductance * 1e9:.4g} nH at a Q of {quality:g}")
    # Compose the amplifier from its blocks
    frequency, parts = block_models(corner, GRID)
    amplifier = compose(frequency, parts["pad"], parts["core"], parts["tank"], inductance, quality, corner.temperature)
    gain = s21_db(amplifier)
    # Compare with the whole circuit
    circuit = whole_circuit_s21_db(corner)
    # Take the third-order term from the schematic core
    intercept = core_intercept(corner, abs(at(frequency, amplifier.rfin_gain, CENTRE)))
    figures = {
        "s21_error_db": abs(at(frequency, gain, CENTRE) - circuit),
        "s21_db": at(frequency, gain, CENTRE),
        "circuit_s21_db": circuit,
        "s21_min_db": band(frequency, gain, *BAND).min(),
        "s11_max_db": band(frequency, s11_db(amplifier), *BAND).max(),
        "nf_db": at(frequency, amplifier.nf_db, CENTRE),
        "iip3_dbm": intercept["iip3_dbm"],
        "im3_slope": intercept["im3_slope"],
        "cubic_per_v2": intercept["cubic_per_v2"],
    }
    # Write the long records when make model asks for them
    folder = os.environ.get("MODEL_RECORDS")
    if folder:
        records.write(corner, Path(folder), inductance, quality)
    return figures


def main(arguments=None):
    """Print the model's figures, or one Error line and a non-zero status."""
    parser = argparse.ArgumentParser(prog="python3 -m model", description="Build the amplifier model at the corner signoff gives and compare it with the whole circuit.")
    parser.parse_args(arguments)
    try:
        lines = [figure_line(name, float(value)) for name, value in bench().items()]
    except (MeasureError, NetlistError, ValueError) as error:
        print(plain(f"Error: {error}"), flush=True)
        return 1
    for line in lines:
        print(line, flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
