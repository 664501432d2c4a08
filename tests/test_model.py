"""Model tests."""

import os
import subprocess
import sys

import numpy as np
import pytest

from measure.report import MeasureError
from measure.wrdata import read_wrdata
from model.amplifier import GRID, compose
from model.blocks import Corner, matrix
from model.join import Block, join, thermal_correlation
from model.netlist import NetlistError, gate_inductance, package_inductor, partitions
from model.network import BOLTZMANN, T0, celsius_to_kelvin, from_admittance, from_noise_parameters, hermitian, noise_factor, s_from_chain, series, shunt, stack
from model.whole import narrow_sweep, set_inductance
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
    print("composing a bare 50 ohm path behind Lg of 6.1 nH at a Q of 75")
    through = series(FREQUENCY, 0.0, 27.0)
    amplifier = compose(FREQUENCY, through, 6.1e-9, 75.0, 27.0)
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
    print("running the model on a netlist that lacks every cell, which must fail at its first simulation, the core")
    (tmp_path / "header.spice").write_text("* empty header\n.param vdd=1.8\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    environment = dict(os.environ, SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_DIR=str(tmp_path), SIGNOFF_TEMP="27", SIGNOFF_CORNER="tt")
    environment.pop("MODEL_RECORDS", None)
    done = subprocess.run([sys.executable, "-m", "model"], cwd=REPOSITORY, env=environment, capture_output=True, text=True, timeout=300)
    print(done.stdout[-400:])
    assert done.returncode != 0
    assert "Error:" in done.stdout and "core.sp failed" in done.stdout
    assert not any(line.startswith("s21_error_db =") for line in done.stdout.splitlines())


def input_two_port():
    """Return a series 30 ohm and 0.69 pF into a 50 ohm through path, roughly what rfin shows."""
    capacitance = 0.69e-12
    return series(FREQUENCY, 30.0 + 1 / (2j * np.pi * FREQUENCY * capacitance), 27.0)


def signoff_environment(folder, **values):
    """Return the settings that signoff gives one corner's run, with files in folder."""
    (folder / "header.spice").write_text("* header\n.param vdd=1.8\n")
    (folder / "cells.spice").write_text("* cells\n")
    environment = {"SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "cells.spice"), "SIGNOFF_DIR": str(folder), "SIGNOFF_TEMP": "27", "SIGNOFF_CORNER": "tt"}
    environment.update(values)
    return environment


def test_signoff_lg_moves_the_composed_s11(tmp_path):
    print("composing the same blocks with Lg from the package's default and from SIGNOFF_LG")
    default = Corner(signoff_environment(tmp_path))
    assert default.inductance == pytest.approx(6.1e-9) and default.inductance_source == "the package's default"
    found = {}
    for given in ("5.795n", "6.405n"):
        corner = Corner(signoff_environment(tmp_path, SIGNOFF_LG=given))
        assert corner.inductance_source == "SIGNOFF_LG"
        found[given] = compose(FREQUENCY, input_two_port(), corner.inductance, corner.quality, 27.0).s[:, 0, 0]
        # Check the composed S11 against the divider that Lg, the input and the load make
        lg = 2 * np.pi * 2.45e9 * corner.inductance / 75 + 2j * np.pi * FREQUENCY * corner.inductance
        impedance = lg + 30.0 + 1 / (2j * np.pi * FREQUENCY * 0.69e-12) + 50
        assert found[given] == pytest.approx((impedance - 50) / (impedance + 50), rel=1e-9)
        print(f"  Lg {given}: S11 {found[given][1]:.4f} at 2.45 GHz")
    # Check that either step of 5 % moves S11 by far more than the arithmetic's error
    nominal = compose(FREQUENCY, input_two_port(), default.inductance, default.quality, 27.0).s[:, 0, 0]
    print(f"  Lg 6.1n: S11 {nominal[1]:.4f} at 2.45 GHz")
    assert abs(found["6.405n"] - nominal).min() > 0.02 and abs(found["5.795n"] - nominal).min() > 0.02


def test_signoff_lg_refused_when_garbled():
    print("refusing an SIGNOFF_LG that is not a SPICE number")
    with pytest.raises(NetlistError):
        gate_inductance({"SIGNOFF_LG": "six"})


@pytest.mark.parametrize("bench", ["sparam.sp", "noise.sp"])
def test_whole_circuit_sets_lg_after_the_bench(bench):
    print(f"setting lg in {bench} after the bench's own default")
    body = (REPOSITORY / "benches" / bench).read_text()
    lines = set_inductance(body, 6.405e-9).splitlines()
    own = max(index for index, line in enumerate(lines) if line.startswith(".param lg=6.1n"))
    given = lines.index(".param lg=6.405e-09")
    assert own < given < lines.index(".control")


def test_whole_circuit_refuses_a_bench_without_lg():
    print("refusing a bench whose package ignores lg")
    body = (REPOSITORY / "benches" / "sparam.sp").read_text().replace(" lg={lg}", "")
    with pytest.raises(MeasureError):
        set_inductance(body, 6.405e-9)


def test_whole_circuit_sweeps_the_model_grid():
    print("moving the sparam bench's sweep to the model's grid")
    body = narrow_sweep((REPOSITORY / "benches" / "sparam.sp").read_text(), GRID)
    sweeps = [line for line in body.splitlines() if line.startswith("sp ")]
    assert sweeps == ["sp lin 168 2.4e9 2.4835e9 0"]
    assert [line for line in body.splitlines() if line.startswith("wrdata")] == ["wrdata sparam.dat S_1_1 S_2_1 S_1_2 S_2_2"]
    # Refuse a bench with no sweep into sparam.dat, and one with two
    with pytest.raises(MeasureError):
        narrow_sweep(body.replace("wrdata sparam.dat", "wrdata other.dat"), GRID)
    with pytest.raises(MeasureError):
        narrow_sweep(body + "sp lin 11 1e9 2e9 0\nwrdata sparam.dat S_1_1\n", GRID)


def run_ngspice(folder, name, deck):
    """Run a small deck in ngspice and return its wrdata table."""
    (folder / f"{name}.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout[-400:] + done.stderr[-400:]
    return read_wrdata(folder / f"{name}.dat")


LOSSY_THREE_PORT = """lossy passive three-port
R1 a 0 50
R2 a b 100
L2 b c 2n
R3 c 0 30
C3 c 0 1p
Ra a c 75
Vport1 a 0 dc 0 ac 1 portnum 1 z0 50
Vport2 b 0 dc 0 ac 0 portnum 2 z0 50
Vport3 c 0 dc 0 ac 0 portnum 3 z0 50
.temp 85
.control
set wr_singlescale
set wr_vecnames
sp lin 3 2.4e9 2.5e9 1
wrdata three.dat Y_1_1 Y_1_2 Y_1_3 Y_2_1 Y_2_2 Y_2_3 Y_3_1 Y_3_2 Y_3_3 Cy_1_1 Cy_1_2 Cy_1_3 Cy_2_1 Cy_2_2 Cy_2_3 Cy_3_1 Cy_3_2 Cy_3_3
.endc
.end
"""

ACTIVE_TWO_PORT = """active two-port with correlated noise
Rin a 0 200
Cx a n 1p
Rn n 0 100
Cn n 0 0.5p
G1 b 0 n 0 0.05
Lo b 0 3n
Ro b 0 300
Vport1 a 0 dc 0 ac 1 portnum 1 z0 50
Vport2 b 0 dc 0 ac 0 portnum 2 z0 50
.temp 16.85
.control
set wr_singlescale
set wr_vecnames
sp lin 3 2.4e9 2.5e9 1
wrdata active.dat Y_1_1 Y_1_2 Y_2_1 Y_2_2 Cy_1_1 Cy_1_2 Cy_2_1 Cy_2_2 NF
.endc
.end
"""


def test_ngspice_noise_correlation_convention(tmp_path):
    print("reading ngspice's Cy of a lossy passive three-port at 85 C against 2kT (Y + Y^H)")
    table = run_ngspice(tmp_path, "three", LOSSY_THREE_PORT)
    admittance, correlation = matrix(table, "Y", 3), matrix(table, "Cy", 3)
    expected = thermal_correlation(admittance, 85.0)
    assert correlation == pytest.approx(expected, rel=1e-5, abs=1e-6 * abs(expected).max())
    # Check that Cy_i_j is E{i_i i_j*}, which a reciprocal network cannot tell from its transpose
    print("reading ngspice's Cy of an active two-port against its own NF from a 50 ohm source")
    table = run_ngspice(tmp_path, "active", ACTIVE_TWO_PORT)
    frequency = table.scale.real
    two_port = from_admittance(frequency, matrix(table, "Y"), matrix(table, "Cy"))
    assert 10 * np.log10(noise_factor(two_port)) == pytest.approx(table.complex("NF").real, abs=1e-4)
    swapped = from_admittance(frequency, matrix(table, "Y"), np.swapaxes(matrix(table, "Cy"), -1, -2))
    assert abs(10 * np.log10(noise_factor(swapped)) - table.complex("NF").real).min() > 0.1


def tee_block(temperature, arms):
    """Return a lossy tee of three impedances from nodes a, b and g to a hidden centre, with its thermal noise."""
    admittances = 1 / np.stack(arms, axis=-1)
    total = admittances.sum(axis=-1)
    # Take Y_kl = y_k delta_kl - y_k y_l / sum y, the centre eliminated
    admittance = np.einsum("nk,kl->nkl", admittances, np.eye(3)) - admittances[:, :, None] * admittances[:, None, :] / total[:, None, None]
    return Block("tee", ["a", "b", "g"], admittance, thermal_correlation(admittance, temperature))


def bond_block(temperature, impedance):
    """Return a series impedance from node g to board ground, with its thermal noise."""
    admittance = (1 / impedance)[:, None, None]
    return Block("bond", ["g"], admittance, thermal_correlation(admittance, temperature))


@pytest.mark.parametrize("temperature", [-40.0, 27.0, 85.0])
def test_join_keeps_bosma(temperature):
    print(f"joining a lossy tee to a lossy down-bond at {temperature:g} C, one port floating on the bond's node")
    omega = 2 * np.pi * FREQUENCY
    arms = [12.0 + 1j * omega * 3e-9, 25.0 + 1 / (1j * omega * 0.8e-12), 4.0 + 1j * omega * 1.5e-9]
    bond = 0.05 + 1j * omega * 0.2e-9
    admittance, correlation = join([tee_block(temperature, arms), bond_block(temperature, bond)], [("a", None), ("b", "g")])
    # Check Z against the loops: port 1 through the tee and the bond, port 2 across the tee alone
    expected = stack(arms[0] + arms[2] + bond, arms[2], arms[2], arms[1] + arms[2])
    assert np.linalg.inv(admittance) == pytest.approx(expected, rel=1e-9)
    # Check the noise against the joined network's own losses
    assert correlation == pytest.approx(thermal_correlation(admittance, temperature), rel=1e-9)
    kelvin = celsius_to_kelvin(temperature)
    assert np.allclose(correlation, hermitian(correlation), rtol=1e-12, atol=0) and kelvin > 0


def test_join_of_a_general_passive_three_port():
    print("joining a lossy passive three-port with a tee at two shared nodes, checking Bosma on the result")
    generator = np.random.default_rng(7)
    count = len(FREQUENCY)
    # Make Y = G + jB with G positive definite and both symmetric, a lossy reciprocal three-port
    roots = generator.normal(size=(count, 3, 3)) * 0.01
    conductance = roots @ np.swapaxes(roots, -1, -2) + 0.002 * np.eye(3)
    susceptance = generator.normal(size=(count, 3, 3)) * 0.01
    susceptance = susceptance + np.swapaxes(susceptance, -1, -2)
    admittance = conductance + 1j * susceptance
    block = Block("three", ["a", "g", "x"], admittance, thermal_correlation(admittance, 27.0))
    omega = 2 * np.pi * FREQUENCY
    tee = tee_block(27.0, [30.0 + 1j * omega * 2e-9, 40.0 + 0j * omega, 8.0 + 1j * omega * 1e-9])
    joined, noise = join([block, tee, bond_block(27.0, 0.05 + 1j * omega * 0.2e-9)], [("a", None), ("b", "g"), ("x", "g")])
    assert noise == pytest.approx(thermal_correlation(joined, 27.0), rel=1e-9)


def test_join_refuses_a_stray_port():
    print("refusing a port on a node that no block has")
    omega = 2 * np.pi * FREQUENCY
    with pytest.raises(ValueError):
        join([bond_block(27.0, 0.05 + 1j * omega * 0.2e-9)], [("rfout", "g")])
    with pytest.raises(ValueError):
        Block("wrong", ["a", "b"], np.zeros((3, 3, 3)), np.zeros((3, 3, 3)))
