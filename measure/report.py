"""Measurement output lines."""

import math

import numpy as np


class MeasureError(Exception):
    """A measurement that cannot give a trustworthy figure."""


def plain(text):
    """Return text that a figure reader cannot take for a figure."""
    return str(text).replace(" = ", " is ")


def say(text):
    """Print one progress line."""
    print(plain(text), flush=True)


def figure_line(name, value):
    """Return the line `name = number` for one finite figure."""
    # Refuse anything that is not a finite number
    if not isinstance(value, (int, float, np.floating)) or not math.isfinite(value):
        raise MeasureError(f"figure {name} is not a finite number ({value!r})")
    number = np.format_float_positional(float(value), precision=6, unique=False, fractional=False, trim="-")
    return f"{name} = {number}"
