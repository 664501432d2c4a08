"""Model command line."""

import argparse
import os
import sys
from pathlib import Path

from measure.report import MeasureError, figure_line, plain, say
from model import records
from model.amplifier import BAND, CENTRE, GRID, at, band, compose, s11_db, s21_db
from model.blocks import Corner, block_network
from model.netlist import NetlistError
from model.twotone import core_intercept
from model.whole import whole_circuit


def bench():
    """Build the model at the corner that signoff gives, and print it beside the whole circuit."""
    corner = Corner()
    say(f"model: corner {corner.name}, {corner.temperature:g} C, Lg {corner.inductance * 1e9:.4g} nH from {corner.inductance_source} at a Q of {corner.quality:g}")
    # Compose the amplifier from its joined blocks
    frequency, behind_lg = block_network(corner, GRID)
    amplifier = compose(frequency, behind_lg, corner.inductance, corner.quality, corner.temperature)
    gain = s21_db(amplifier)
    s11_max = band(frequency, s11_db(amplifier), *BAND).max()
    nf = at(frequency, amplifier.nf_db, CENTRE)
    # Compare with the whole circuit at the same Lg
    circuit_frequency, circuit = whole_circuit(corner, corner.inductance, GRID)
    if len(circuit_frequency) != len(frequency) or abs(circuit_frequency - frequency).max() > 1e-9 * CENTRE:
        raise MeasureError("the whole circuit's sweep is not on the model's grid")
    # Take the third-order term from the schematic core
    intercept = core_intercept(corner, abs(at(frequency, amplifier.rfin_gain, CENTRE)))
    figures = {
        "s21_error_db": abs(at(frequency, gain, CENTRE) - circuit["s21_db"]),
        "s11_error_db": abs(s11_max - circuit["s11_max_db"]),
        "nf_error_db": abs(nf - circuit["nf_db"]),
        "s21_db": at(frequency, gain, CENTRE),
        "circuit_s21_db": circuit["s21_db"],
        "s21_min_db": band(frequency, gain, *BAND).min(),
        "s11_max_db": s11_max,
        "circuit_s11_max_db": circuit["s11_max_db"],
        "nf_db": nf,
        "circuit_nf_db": circuit["nf_db"],
        "iip3_dbm": intercept["iip3_dbm"],
        "im3_slope": intercept["im3_slope"],
        "cubic_per_v2": intercept["cubic_per_v2"],
    }
    # Write the long records when make model asks for them
    folder = os.environ.get("MODEL_RECORDS")
    if folder:
        records.write(corner, Path(folder))
    return figures


def main(arguments=None):
    """Print the model's figures, or one Error line and a non-zero status."""
    parser = argparse.ArgumentParser(prog="python3 -m model", description="Build the amplifier model at the corner signoff gives and compare it with the whole circuit.")
    parser.parse_args(arguments)
    try:
        lines = [figure_line(name, float(value)) for name, value in bench().items()]
    except (MeasureError, NetlistError, ValueError, OSError) as error:
        print(plain(f"Error: {error}"), flush=True)
        return 1
    for line in lines:
        print(line, flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
