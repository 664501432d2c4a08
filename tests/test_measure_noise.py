"""Noise figure measurement tests."""

import math
import re
import shutil
import subprocess

import pytest

from measure.noise import noise_figure_db
from test_measure_files import CASES, figures_of, run_measure

DECK = CASES / "attenuator.cir"
SHUNT_SERIES = CASES / "shunt_resistor.cir"
PORT_OHMS = 50.0


def parallel(*resistances):
    """Return resistances in parallel."""
    return 1.0 / sum(1.0 / value for value in resistances)


def attenuator_loss(deck):
    """Return 1 / available gain of the deck's pi attenuator from a 50 ohm source."""
    values = {name: float(value) for name, value in re.findall(r"^(r\w+) \w+ \w+ ([\d.]+)", deck, re.MULTILINE)}
    source, shunt1, series, shunt2 = PORT_OHMS, values["rshunt1"], values["rseries"], values["rshunt2"]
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


def simulate(deck, folder):
    """Run one case deck in ngspice in folder, failing when ngspice is missing or fails."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH, so the case cannot be simulated")
    (folder / deck.name).write_text(deck.read_text())
    print(f"running ngspice on {deck.name}")
    simulation = subprocess.run([ngspice, "-b", deck.name], cwd=folder, capture_output=True, text=True)
    assert simulation.returncode == 0, simulation.stdout + simulation.stderr


def test_matched_attenuator_sits_at_its_noise_match(tmp_path):
    simulate(DECK, tmp_path)
    found = figures_of(run_measure("noise", tmp_path, SIGNOFF_TEMP="27"))
    # Expect sp's NF of a matched passive network at its loss, with NFmin equal to it
    print(f"sp NF {found['nf_sp_db']:.4f} dB, NFmin {found['nfmin_db']:.4f} dB")
    assert found["nf_sp_db"] == pytest.approx(6.0, abs=0.01)
    assert found["nf_minus_nfmin_db"] == pytest.approx(0.0, abs=0.001)


def test_shunt_and_series_resistor_noise_parameters(tmp_path):
    simulate(SHUNT_SERIES, tmp_path)
    found = figures_of(run_measure("noise", tmp_path, SIGNOFF_TEMP="27"))
    # Work the noise parameters by hand: Rn is the 10 ohm, the 100 ohm gives Gu and Gcor of 10 mS
    rn, conductance = 10.0, 0.01
    optimum = math.sqrt(conductance / rn + conductance**2)
    f_min = 1 + 2 * rn * (conductance + optimum)
    f_50 = f_min + rn * PORT_OHMS * (1 / PORT_OHMS - optimum) ** 2
    print(f"sp NF {found['nf_sp_db']:.4f} dB against {10 * math.log10(f_50):.4f}, NFmin {found['nfmin_db']:.4f} dB against {10 * math.log10(f_min):.4f}")
    assert found["nfmin_db"] == pytest.approx(10 * math.log10(f_min), abs=0.005)
    assert found["nf_sp_db"] == pytest.approx(10 * math.log10(f_50), abs=0.005)
    assert found["nf_minus_nfmin_db"] == pytest.approx(10 * math.log10(f_50 / f_min), abs=0.005)


def test_missing_or_garbled_noise_parameters_fail(tmp_path):
    simulate(DECK, tmp_path)
    record = tmp_path / "noise_sp.dat"
    lines = record.read_text().splitlines()
    # Garble NFmin, then remove the record
    print("checking a garbled and a missing sp noise record")
    fields = lines[1].split()
    fields[3] = "nan"
    record.write_text("\n".join([lines[0], " ".join(fields)]) + "\n")
    result = run_measure("noise", tmp_path, SIGNOFF_TEMP="27")
    assert result.returncode != 0 and "Error:" in result.stdout
    record.unlink()
    result = run_measure("noise", tmp_path, SIGNOFF_TEMP="27")
    assert result.returncode != 0 and "Error:" in result.stdout
