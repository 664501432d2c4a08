"""Replica netlist tests."""

import sys

import pytest

from test_measure_files import REPOSITORY

sys.path.insert(0, str(REPOSITORY / "design"))
import current_replica  # noqa: E402


def test_committed_cell_is_the_generators():
    print("comparing cells/current_replica.spice with what design/current_replica.py writes")
    assert current_replica.OUTPUT.read_text() == current_replica.netlist()


@pytest.mark.parametrize(
    "width, fingers, expected",
    [
        (0.75, 1, (0.2475, 0.2325, 2.16, 2.12)),
        (20.0, 2, (3.3, 6.2, 20.66, 41.24)),
        (60.0, 6, (9.9, 12.8, 61.98, 82.56)),
        (40.0, 8, (6.6, 8.05, 42.64, 53.22)),
    ],
)
def test_diffusions(width, fingers, expected):
    print(f"checking the diffusion areas of {fingers} fingers over {width:g} um against hand-worked values")
    assert current_replica.diffusions(width, fingers) == pytest.approx(expected, rel=1e-9)


def test_instance_counts():
    print("counting the copy, cascode and divider instances that the replica's ratio rests on")
    text = current_replica.netlist()
    names = [line.split()[0] for line in text.splitlines() if line.startswith("X")]
    assert sum(name.startswith("Xcopy") for name in names) == 60
    assert sum(name.startswith("Xcascode") for name in names) == 90
    assert sum(name.startswith("Xdiode") for name in names) == 30
    assert len(names) == len(set(names))
