"""Locus search refusal tests."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "design"))

import locus  # noqa: E402


def test_width_with_fingers_under_the_model_is_refused():
    print("asking for 50 um in 200 fingers, 0.25 um each")
    with pytest.raises(locus.LocusError, match="under the model's 0.42 um"):
        locus.fingers(50)


def test_least_width_is_taken():
    print("asking for 84 um in 200 fingers, 0.42 um each")
    assert locus.fingers(84) == 200


def test_command_refuses_a_width_out_of_reach(capsys):
    print("running the search command with a width of 60 um")
    sys.argv = ["locus.py", "--widths", "130", "60", "--workers", "1"]
    assert locus.main() == 1
    assert "Error: W = 60 um gives fingers of 0.300 um" in capsys.readouterr().out


def test_sweep_that_does_not_reach_the_current_is_refused():
    print("reading a bias sweep that tops out at 2.4 mA")
    gate = np.linspace(0.3, 1.8, 51)
    current = np.linspace(0.0, 2.4e-3, 51)
    with pytest.raises(locus.LocusError, match="tops out at 2.400 mA"):
        locus.crossing(gate, current)


def test_sweep_that_starts_above_the_current_is_refused():
    print("reading a bias sweep that starts at 5 mA")
    with pytest.raises(locus.LocusError, match="starts at 5.000 mA"):
        locus.crossing([0.3, 0.4, 0.5], [5e-3, 6e-3, 7e-3])


def test_sweep_crossing_is_interpolated():
    print("reading a bias sweep of 10 mA/V that meets 3.8 mA at 0.68 V")
    gate = np.linspace(0.3, 1.0, 8)
    current = (gate - 0.3) * 10e-3
    assert locus.crossing(gate, current) == pytest.approx(0.68, abs=1e-9)
