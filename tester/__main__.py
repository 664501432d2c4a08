"""Tester command line."""

import argparse
import sys

from tester import procedure

PASS, FAIL, BAD_INPUT = 0, 1, 2


class Parser(argparse.ArgumentParser):
    """An argument parser that raises instead of exiting."""

    def error(self, message):
        raise procedure.InputError(message)


class Once(argparse.Action):
    """Store an option's value, refusing the option a second time."""

    def __call__(self, parser, namespace, values, option_string=None):
        # Refuse a repeat, because the tester cannot tell which of two readings is the part's
        if getattr(namespace, self.dest) is not None:
            raise argparse.ArgumentError(self, "is given more than once")
        setattr(namespace, self.dest, values)


def main(arguments=None):
    """Print the verdict on one part and return 0 on a pass, 1 on a fail and 2 on a bad input."""
    # Refuse abbreviations, so that a mistyped option never stands for another
    parser = Parser(prog="python3 -m tester", description="Judge one part from its detector readings and replica current.", allow_abbrev=False)
    parser.add_argument("--off", action=Once, required=True, help="det_out with the -30 dBm tone off, in V")
    parser.add_argument("--on", action=Once, required=True, help="det_out with the -30 dBm tone on, in V")
    parser.add_argument("--imon-ua", action=Once, required=True, help="current into imon forced at 1.2 V, in uA")
    parser.add_argument("--temp", action=Once, required=True, help="test temperature from the handler, in C")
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
