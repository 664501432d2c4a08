"""Key and value files."""

from pathlib import Path

from measure.report import MeasureError
from measure.wrdata import NUMBER


def read_settings(path, keys):
    """Read lines of `key value` and return exactly the keys asked for, as floats."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name} is missing from {path.parent}")
    values = {}
    for number, line in enumerate(path.read_text(encoding="ascii", errors="replace").splitlines(), start=1):
        tokens = line.split()
        # Skip blank lines
        if not tokens:
            continue
        # Refuse a garbled, unknown or repeated key
        if len(tokens) != 2 or NUMBER.fullmatch(tokens[1]) is None:
            raise MeasureError(f"{path.name} line {number} is not a key and a number: {line.strip()!r}")
        key = tokens[0].lower()
        if key not in keys:
            raise MeasureError(f"{path.name} line {number} has the unknown key {tokens[0]}")
        if key in values:
            raise MeasureError(f"{path.name} gives {tokens[0]} twice")
        values[key] = float(tokens[1])
        if values[key] in (float("inf"), float("-inf")):
            raise MeasureError(f"{path.name} gives {tokens[0]} a number too large to be finite")
    # Require every key
    missing = [key for key in keys if key not in values]
    if missing:
        raise MeasureError(f"{path.name} lacks {', '.join(missing)}")
    return values
