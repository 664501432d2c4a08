"""Model tests."""

import os
import subprocess
import sys

import numpy as np
import pytest

from measure.report import MeasureError
from measure.wrdata import read_wrdata
from model.amplifier import compose
from model.blocks import matrix
from model.netlist import NetlistError, package_inductor, partitions
from model.network import BOLTZMANN, T0, from_admittance, from_noise_parameters, noise_factor, s_from_chain, series, shunt, stack
from test_measure_files import REPOSITORY, write_wrdata

FREQUENCY = np.array([2.40e9, 2.45e9, 2.4835e9])
ROOM = T0 - 273.15


def matched_attenuator(loss_db, temperature):
    """Return a 50 ohm T attenuator, series R1, shunt R3, series R1, with K = sqrt(L)."""
    k = 10 ** (loss_db / 20)
    arm = 50 * (k - 1) / (k + 1)
    leg = 2 * 50 * k / (k**2 - 1)
    thermal = 4 * BOLTZMANN * (temperature + 273.15) / leg
    return series(FREQUENCY, arm, temperature) >> shunt(FREQUENCY, 1 / leg, thermal) >> series(FREQUENCY, arm, temperature)


def matched_amplifier(gain_db, nf_db):
    """Return a unilateral 50 ohm amplifier whose noise is least from a 50 ohm source."""
    s = np.zeros((len(FREQUENCY), 2, 2), dtype=complex)
    s[:, 1, 0] = 10 ** (gain_db / 20)
    return from_noise_parameters(FREQUENCY, s, nf_db, 12.0, 1 / 50)


def s21_db(two_port):
    return 20 * np.log10(abs(s_from_chain(two_port.chain)[:, 1, 0]))


def nf_db(two_port):
    return 10 * np.log10(noise_factor(two_port))


def test_cascade_friis_both_orders():
    print("cascading a 3 dB attenuator and a 10 dB, 2 dB NF amplifier in both orders against Friis")
    attenuator, amplifier = matched_attenuator(3.0, ROOM), matched_amplifier(10.0, 2.0)
    assert s21_db(attenuator) == pytest.approx(-3.0, abs=1e-9)
    assert nf_db(attenuator) == pytest.approx(3.0, abs=1e-9)
    assert nf_db(amplifier) == pytest.approx(2.0, abs=1e-9)
    loss, gain, factor = 10 ** 0.3, 10.0, 10 ** 0.2
    # Attenuator first, F = L + (F2 - 1) L = L F2, which is 5.00 dB
    first = attenuator >> amplifier
    assert s21_db(first) == pytest.approx(7.0, abs=1e-9)
    assert nf_db(first) == pytest.approx(10 * np.log10(loss + (factor - 1) * loss), abs=1e-9)
    # Amplifier first, F = F1 + (L - 1) / G, which is 2.26 dB
    second = amplifier >> attenuator
    assert s21_db(second) == pytest.approx(7.0, abs=1e-9)
    assert nf_db(second) == pytest.approx(10 * np.log10(factor + (loss - 1) / gain), abs=1e-9)
    assert nf_db(first)[0] == pytest.approx(5.0000, abs=1e-3)
    assert nf_db(second)[0] == pytest.approx(2.2645, abs=1e-3)


@pytest.mark.parametrize("temperature", [-40.0, 27.0, 85.0])
def test_noisy_attenuator(temperature):
    print(f"checking a 6 dB attenuator at {temperature:g} C gives F = 1 + (L - 1) T / T0")
    attenuator = matched_attenuator(6.0, temperature)
    loss = 10 ** 0.6
    expected = 1 + (loss - 1) * (temperature + 273.15) / T0
    assert noise_factor(attenuator) == pytest.approx(np.full(3, expected), rel=1e-9)
    # The same attenuator from its Y matrix and Cy = 4kT Re Y gives the same two-port
    chain = attenuator.chain
    y = stack(chain[:, 1, 1] / chain[:, 0, 1], -(chain[:, 0, 0] * chain[:, 1, 1] - chain[:, 0, 1] * chain[:, 1, 0]) / chain[:, 0, 1], -1 / chain[:, 0, 1], chain[:, 0, 0] / chain[:, 0, 1])
    rebuilt = from_admittance(FREQUENCY, y, 4 * BOLTZMANN * (temperature + 273.15) * y.real)
    assert rebuilt.chain == pytest.approx(chain, rel=1e-9)
    assert noise_factor(rebuilt) == pytest.approx(noise_factor(attenuator), rel=1e-9)


def test_compose_divides_the_source():
    print("composing a bare 50 ohm path: no pad, through core and tank, Lg of 6.1 nH at a Q of 75")
    through = series(FREQUENCY, 0.0, 27.0)
    amplifier = compose(FREQUENCY, (np.zeros(3), np.zeros(3)), through, through, 6.1e-9, 75.0, 27.0)
    lg = 2 * np.pi * 2.45e9 * 6.1e-9 / 75 + 2j * np.pi * FREQUENCY * 6.1e-9
    assert amplifier.rfin_gain == pytest.approx(50 / (100 + lg), rel=1e-12)
    assert amplifier.s[:, 1, 0] == pytest.approx(2 * 50 / (100 + lg), rel=1e-12)


def write_block(path, rows=3, garble=None):
    """Write a core record as the model's core deck writes it."""
    vectors = [(f"{prefix}_{i}_{j}", np.full(rows, 0.01 + 0.002j)) for prefix in ("Y", "Cy") for i in (1, 2) for j in (1, 2)]
    write_wrdata(path, "frequency", FREQUENCY[:rows], vectors)
    if garble:
        text = path.read_text()
        path.write_text(garble(text))
    return path


def test_block_record_reads(tmp_path):
    print("reading a whole core record")
    table = read_wrdata(write_block(tmp_path / "core.dat"))
    assert matrix(table, "Y").shape == (3, 2, 2)


@pytest.mark.parametrize(
    "label, garble",
    [
        ("truncated mid-row", lambda text: text[: len(text) - 40]),
        ("a number garbled", lambda text: text.replace("1.00000000e-02", "1.0000x000e-02", 1)),
        ("a vector missing", lambda text: text.replace("Cy_2_2", "Cz_2_2")),
        ("header only", lambda text: text.splitlines()[0] + "\n"),
    ],
)
def test_block_record_refused(tmp_path, label, garble):
    print(f"refusing a core record {label}")
    with pytest.raises(MeasureError):
        matrix(read_wrdata(write_block(tmp_path / "core.dat", garble=garble)), "Cy")


def test_partitions_take_every_instance():
    print("splitting the top cell into the model's partitions")
    text = partitions()
    for name in ("input_network", "amplifier", "bias_network", "output_network", "supply_decoupling"):
        assert f".subckt {name}" in text
    inductance, quality = package_inductor()
    assert inductance == pytest.approx(6.1e-9) and quality == pytest.approx(75.0)


def test_partitions_refuse_a_stray_instance():
    print("refusing a top cell with an instance no partition takes")
    text = "* top\n.subckt saddlenoise rfin rfout vdd vss\nXclamp rfin vdd vss esd_clamp\nCstray rfin vss 5f\n.ends saddlenoise\n"
    with pytest.raises(NetlistError):
        partitions(text)


def test_command_needs_signoff(tmp_path):
    print("running the model with no corner from signoff, which must fail")
    environment = {"PATH": "/usr/bin:/bin:/usr/local/bin", "HOME": str(tmp_path)}
    done = subprocess.run([sys.executable, "-m", "model"], cwd=REPOSITORY, env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert "Error:" in done.stdout and " = " not in done.stdout


def test_command_fails_with_a_failed_simulation(tmp_path):
    print("running the model on a netlist that lacks every cell, which must fail at its first simulation")
    (tmp_path / "header.spice").write_text("* empty header\n.param vdd=1.8\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    environment = dict(os.environ, SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_DIR=str(tmp_path), SIGNOFF_TEMP="27", SIGNOFF_CORNER="tt")
    environment.pop("MODEL_RECORDS", None)
    done = subprocess.run([sys.executable, "-m", "model"], cwd=REPOSITORY, env=environment, capture_output=True, text=True, timeout=300)
    print(done.stdout[-400:])
    assert done.returncode != 0
    assert "Error:" in done.stdout and "pad.sp failed" in done.stdout
    assert not any(line.startswith("s21_error_db =") for line in done.stdout.splitlines())
