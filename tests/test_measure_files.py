"""Measurement test files and reader."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.report import MeasureError
from measure.wrdata import read_wrdata

REPOSITORY = Path(__file__).resolve().parent.parent
CASES = REPOSITORY / "tests" / "cases" / "measure"
FIGURE = re.compile(r"^(\w+) = (\S+)$")
ANY_FIGURE = re.compile(r" = [-+]?(\d|\.\d)")

# The example ngspice 45 wrote for an S-parameter sweep
NGSPICE_SPARAM = (
    " frequency         S_1_1             S_1_1             S_2_1             S_2_1"
    "             S_1_2             S_1_2             S_2_2             S_2_2\n"
    " 2.4000000000e+09 -2.4163211701e-01 -1.0393572989e-01  5.1004145959e-01 -1.2472287587e-01"
    "  5.1004145959e-01 -1.2472287587e-01 -3.8795024849e-01 -1.4966745104e-01\n"
)


def wrdata_text(scale_name, scale, vectors):
    """Return a file as ngspice wrdata writes it, complex vectors taking two columns."""
    names = [scale_name]
    columns = [np.asarray(scale, dtype=float)]
    for name, values in vectors:
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            columns += [values.real, values.imag]
        else:
            names.append(name)
            columns.append(values.astype(float))
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    for row in zip(*columns):
        lines.append("".join(f"{value: .8e} " for value in row))
    return "\n".join(lines) + "\n"


def write_wrdata(path, scale_name, scale, vectors):
    """Write a wrdata file and return its path."""
    path.write_text(wrdata_text(scale_name, scale, vectors))
    return path


def write_settings(path, settings):
    """Write `key value` lines as ngspice echo does."""
    path.write_text("".join(f"{key} {value}\n" for key, value in settings.items()))
    return path


def run_measure(bench, folder, **environment):
    """Run `python3 -m measure BENCH --dir FOLDER` from the repository root."""
    variables = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    variables.update(environment)
    command = [sys.executable, "-m", "measure", bench]
    if folder is not None:
        command += ["--dir", str(folder)]
    print("running", " ".join(command))
    return subprocess.run(command, cwd=REPOSITORY, env=variables, capture_output=True, text=True)


def figures_of(result):
    """Return the figures of a run that must have succeeded."""
    assert result.returncode == 0, result.stdout + result.stderr
    assert "Error:" not in result.stdout
    found = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
        else:
            assert not ANY_FIGURE.search(line), f"progress line looks like a figure: {line}"
    return found


def assert_refused(result, reason):
    """Check a run failed with an Error line, the reason, and no figure."""
    print(result.stdout)
    assert result.returncode != 0
    errors = [line for line in result.stdout.splitlines() if line.startswith("Error: ")]
    assert len(errors) == 1, result.stdout
    assert reason in errors[0], errors[0]
    assert not ANY_FIGURE.search(result.stdout), result.stdout


def test_reader_takes_ngspice_sparam_example(tmp_path):
    print("reading the ngspice 45 S-parameter example")
    path = tmp_path / "sparam.dat"
    path.write_text(NGSPICE_SPARAM)
    table = read_wrdata(path)
    assert table.scale_name == "frequency"
    assert table.scale.tolist() == [2.4e9]
    assert table.complex("s_2_1")[0] == complex(5.1004145959e-01, -1.2472287587e-01)
    assert table.complex("S_2_2")[0] == complex(-3.8795024849e-01, -1.4966745104e-01)
    assert sorted(table.vectors) == ["s_1_1", "s_1_2", "s_2_1", "s_2_2"]


def test_reader_tells_real_from_complex(tmp_path):
    print("reading one real and one complex vector")
    path = write_wrdata(tmp_path / "a.dat", "time", [0.0, 1e-9], [("V(out)", [1.0, -2.0]), ("gain", [1 + 2j, 3 - 4j])])
    table = read_wrdata(path)
    assert table.real("v(OUT)").tolist() == [1.0, -2.0]
    assert table.complex("gain").tolist() == [1 + 2j, 3 - 4j]
    with pytest.raises(MeasureError, match="complex where a real"):
        table.real("gain")
    with pytest.raises(MeasureError, match="real where a complex"):
        table.complex("v(out)")
    # Check the printed resolution of the scale
    assert table.scale_resolution.tolist() == pytest.approx([0.0, 0.5e-17])


@pytest.mark.parametrize(
    "text, reason",
    [
        (" time v v v\n 0 1 2 3\n", "more than one place"),
        (" time v time\n 0 1 2\n", "more than one place"),
        (" 0 1\n 1 2\n", "header of vector names"),
        (" time v\n", "no rows"),
        (" time v\n 0 1\n\n", "0 columns"),
        (" time v\n 0 1_0\n", "not a number"),
        (" time v\n 0 inf\n", "not a number"),
        (" time v\n 0 1e999\n", "too large"),
        (" time v\n 0 1\n 1e-9 2", "does not end with a newline"),
        ("", "empty"),
    ],
)
def test_reader_refuses(tmp_path, text, reason):
    print("refusing", repr(text))
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(MeasureError, match=reason):
        read_wrdata(path)
