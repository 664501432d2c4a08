"""ngspice wrdata reader."""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure.report import MeasureError

# One decimal number with an optional exponent, and nothing else
NUMBER = re.compile(r"[+-]?(?:\d+(?:\.(\d*))?|\.(\d+))(?:[eE]([+-]?\d+))?")


@dataclass
class Table:
    """The scale and the named vectors of one wrdata file."""

    path: Path
    scale_name: str
    scale: np.ndarray
    scale_resolution: np.ndarray
    vectors: dict

    def vector(self, name):
        """Return the vector called name, real or complex."""
        try:
            return self.vectors[name.lower()]
        except KeyError:
            present = ", ".join(self.vectors) or "none"
            raise MeasureError(f"{self.path.name} has no column {name} (it has {present})") from None

    def real(self, name):
        """Return the vector called name, which must take one column."""
        values = self.vector(name)
        if np.iscomplexobj(values):
            raise MeasureError(f"{self.path.name} gives {name} as complex where a real vector was expected")
        return values

    def complex(self, name):
        """Return the vector called name, which must take two columns."""
        values = self.vector(name)
        if not np.iscomplexobj(values):
            raise MeasureError(f"{self.path.name} gives {name} as real where a complex vector was expected")
        return values

    def require_scale(self, name):
        """Check that the scale is the one expected."""
        if self.scale_name.lower() != name.lower():
            raise MeasureError(f"{self.path.name} has scale {self.scale_name} where {name} was expected")


def resolution(match):
    """Return half a unit in the last printed place of a matched number."""
    # Take a printed zero as exact, because the exponent form rounds nothing else to zero
    if float(match.group(0)) == 0:
        return 0.0
    decimals = len(match.group(1) or match.group(2) or "")
    exponent = int(match.group(3) or 0)
    return 0.5 * 10.0 ** (exponent - decimals)


def group_columns(names, path):
    """Return (name, first column, width) for each vector, a repeated name being complex."""
    groups = []
    column = 1
    while column < len(names):
        width = 2 if column + 1 < len(names) and names[column + 1].lower() == names[column].lower() else 1
        groups.append((names[column], column, width))
        column += width
    # Refuse a name that is neither single nor one adjacent pair
    seen = {names[0].lower()}
    for name, _, _ in groups:
        if name.lower() in seen:
            raise MeasureError(f"{path.name} names {name} in more than one place in its header")
        seen.add(name.lower())
    return groups


def read_wrdata(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames, refusing anything unexpected."""
    path = Path(path)
    # Read the whole file
    if not path.is_file():
        raise MeasureError(f"{path.name} is missing from {path.parent}")
    try:
        text = path.read_bytes().decode("ascii")
    except UnicodeDecodeError as error:
        raise MeasureError(f"{path.name} holds bytes that are not text ({error.reason} at byte {error.start})") from None
    if not text:
        raise MeasureError(f"{path.name} is empty")
    # Refuse a file cut off mid-row
    if not text.endswith("\n"):
        raise MeasureError(f"{path.name} does not end with a newline, so its last row is cut off")
    lines = text[:-1].split("\n")
    # Read the header of vector names
    names = lines[0].split()
    if len(names) < 2 or any(NUMBER.fullmatch(name) for name in names):
        raise MeasureError(f"{path.name} does not begin with a header of vector names (set wr_vecnames)")
    groups = group_columns(names, path)
    if len(lines) < 2:
        raise MeasureError(f"{path.name} has a header and no rows")
    # Read each row against the header
    rows = []
    scale_resolution = []
    for number, line in enumerate(lines[1:], start=2):
        tokens = line.split()
        if len(tokens) != len(names):
            raise MeasureError(f"{path.name} line {number} has {len(tokens)} columns where the header names {len(names)}")
        matches = [NUMBER.fullmatch(token) for token in tokens]
        for token, match in zip(tokens, matches):
            if match is None:
                raise MeasureError(f"{path.name} line {number} holds {token!r}, which is not a number")
        rows.append([float(token) for token in tokens])
        scale_resolution.append(resolution(matches[0]))
    data = np.array(rows)
    # Refuse overflow to infinity
    if not np.all(np.isfinite(data)):
        row, _ = np.argwhere(~np.isfinite(data))[0]
        raise MeasureError(f"{path.name} line {row + 2} holds a number too large to be finite")
    # Gather the named vectors
    vectors = {}
    for name, column, width in groups:
        if width == 2:
            vectors[name.lower()] = data[:, column] + 1j * data[:, column + 1]
        else:
            vectors[name.lower()] = data[:, column]
    return Table(path, names[0], data[:, 0], np.array(scale_resolution), vectors)
