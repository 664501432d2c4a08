"""Measurement command line."""

import argparse
import os
import sys
from pathlib import Path

from measure import detector, function, noise, replica, sparam, supply, twotone
from measure.report import MeasureError, figure_line, plain, say

BENCHES = {"function": function.figures, "sparam": sparam.figures, "noise": noise.figures, "twotone": twotone.figures, "detector": detector.figures, "supply": supply.figures, "replica": replica.figures}


class Parser(argparse.ArgumentParser):
    """An argument parser that raises instead of exiting."""

    def error(self, message):
        raise MeasureError(message)


def run_folder(argument):
    """Return the folder named by --dir or else by SIGNOFF_DIR."""
    folder = argument or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no run folder, give --dir PATH or set SIGNOFF_DIR")
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasureError(f"the run folder {folder} does not exist")
    return folder


def main(arguments=None):
    """Print the figures of one bench, or one Error line and a non-zero status."""
    parser = Parser(prog="python3 -m measure", description="Print the figures of one bench from its run folder.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    try:
        options = parser.parse_args(arguments)
        folder = run_folder(options.dir)
        # Name the run
        corner = os.environ.get("SIGNOFF_CORNER", "unset")
        temperature = os.environ.get("SIGNOFF_TEMP", "unset")
        say(f"measure {options.bench}: folder {folder}, corner {corner}, temperature {temperature}")
        # Measure everything before printing any figure
        lines = [figure_line(name, value) for name, value in BENCHES[options.bench](folder).items()]
    except MeasureError as error:
        print(plain(f"Error: {error}"), flush=True)
        return 1
    except Exception as error:
        print(plain(f"Error: the measurement failed with {type(error).__name__}: {error}"), flush=True)
        return 2
    for line in lines:
        print(line, flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
