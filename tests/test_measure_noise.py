"""Noise figure measurement tests."""

import math
import re
import shutil
import subprocess

import pytest

from measure.noise import noise_figure_db
from test_measure_files import CASES, figures_of, run_measure

DECK = CASES / "attenuator.cir"


def parallel(*resistances):
    """Return resistances in parallel."""
    return 1.0 / sum(1.0 / value for value in resistances)


def attenuator_loss(deck):
    """Return 1 / available gain of the deck's pi attenuator from a 50 ohm source."""
    values = {name: float(value) for name, value in re.findall(r"^(r\w+) \w+ \w+ ([\d.]+)", deck, re.MULTILINE)}
    source, shunt1, series, shunt2 = values["rsource"], values["rshunt1"], values["rseries"], values["rshunt2"]
    # Take the open-circuit gain and output resistance by hand
    input_node = parallel(shunt1, series + shunt2) / (source + parallel(shunt1, series + shunt2))
    open_gain = input_node * shunt2 / (series + shunt2)
    output_resistance = parallel(shunt2, series + parallel(shunt1, source))
    return output_resistance / (source * open_gain**2)


def test_noise_figure_arithmetic():
    print("checking NF against hand-worked numbers")
    # 4 k 290 K 50 ohm |0.5|^2 is 2.00194105e-19 V^2/Hz, so F is 2 and then 4
    assert noise_figure_db(math.sqrt(2.00194105e-19), 0.3 + 0.4j) == pytest.approx(3.0103, abs=1e-4)
    assert noise_figure_db(math.sqrt(6.00582315e-19), -0.5) == pytest.approx(6.0206, abs=1e-4)
    assert noise_figure_db(math.sqrt(2.00194105e-19), 0.25j) == pytest.approx(10 * math.log10(5), abs=1e-4)


@pytest.mark.parametrize("celsius", [-40, 27, 85])
def test_attenuator_noise_figure(tmp_path, celsius):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH, so the attenuator cannot be simulated")
    deck = DECK.read_text()
    assert ".temp 27\n" in deck
    (tmp_path / "attenuator.cir").write_text(deck.replace(".temp 27\n", f".temp {celsius}\n"))
    # Simulate the attenuator at this temperature
    print(f"running ngspice on the 6 dB attenuator at {celsius} C")
    simulation = subprocess.run([ngspice, "-b", "attenuator.cir"], cwd=tmp_path, capture_output=True, text=True)
    assert simulation.returncode == 0, simulation.stdout + simulation.stderr
    assert f"TEMP = {celsius}" in simulation.stdout
    nf_db = figures_of(run_measure("noise", tmp_path, SIGNOFF_TEMP=str(celsius)))["nf_db"]
    # Compare with 10 log10(1 + (L - 1) T / 290)
    loss = attenuator_loss(deck)
    assert 10 * math.log10(loss) == pytest.approx(6.0, abs=0.01)
    kelvin = celsius + 273.15
    expected = 10 * math.log10(1 + (loss - 1) * kelvin / 290)
    print(f"nf_db {nf_db:.4f} against {expected:.4f} dB")
    assert nf_db == pytest.approx(expected, abs=0.05)
    # Check a source at the ambient temperature would be caught
    wrong = 10 * math.log10(1 + (loss - 1))
    assert abs(wrong - expected) > 0.1
