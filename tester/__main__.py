"""Tester command line."""

import argparse
import sys

from tester import procedure

PASS, FAIL, BAD_INPUT = 0, 1, 2


class Parser(argparse.ArgumentParser):
    """An argument parser that raises instead of exiting."""

    def error(self, message):
        raise procedure.InputError(message)


def main(arguments=None):
    """Print the verdict on one part and return 0 on a pass, 1 on a fail and 2 on a bad input."""
    parser = Parser(prog="python3 -m tester", description="Judge one part from its detector readings and replica current.")
    parser.add_argument("--off", required=True, help="det_out with the -30 dBm tone off, in V")
    parser.add_argument("--on", required=True, help="det_out with the -30 dBm tone on, in V")
    parser.add_argument("--imon-ua", required=True, help="current into imon forced at 1.2 V, in uA")
    parser.add_argument("--temp", required=True, help="test temperature from the handler, in C")
    try:
        # Read the windows and the calibration before the readings
        options = parser.parse_args(arguments)
        windows = procedure.load_windows()
        calibration = procedure.read_calibration()
        verdict = procedure.judge(options.off, options.on, options.imon_ua, options.temp, windows, calibration)
    except procedure.TesterError as error:
        print(f"Error: {error}", flush=True)
        return BAD_INPUT
    for line in procedure.describe(verdict, windows):
        print(line, flush=True)
    return PASS if verdict.passed else FAIL


if __name__ == "__main__":
    sys.exit(main())
