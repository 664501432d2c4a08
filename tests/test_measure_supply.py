"""Supply measurement tests."""

import math
import shutil
import subprocess

import numpy as np
import pytest

from test_measure_files import assert_refused, figures_of, run_measure, write_settings, write_wrdata

LOAD = 50.0
PERIOD = 1e-6
STEP = 25e-12
STOP = 1.2e-6
SETTINGS = {"aggressor": 1, "pattern_period": "1E-06", "window": "1E-06", "load": 50}


def amplitude_of(dbm):
    """Return the amplitude of a tone of dbm into 50 ohm, from P = A^2 / (2 x 50)."""
    return math.sqrt(2 * LOAD * 1e-3 * 10 ** (dbm / 10))


def highpass(frequency, capacitance=1e-12):
    """Return the transfer of a series capacitor into 50 ohm."""
    product = 2j * np.pi * frequency * capacitance * LOAD
    return product / (1 + product)


def write_ac(folder, frequency=None, transfer=None):
    """Write supply_ac.dat with a ground bounce that the measurement must take away."""
    frequency = np.geomspace(1e6, 100e6, 201) if frequency is None else np.asarray(frequency)
    transfer = highpass(frequency) if transfer is None else np.asarray(transfer)
    supply = np.full(len(frequency), 0.8 + 0.6j)
    ground = 0.05 * supply * np.exp(1j * frequency / 1e8)
    vectors = [("v(rfout)", ground + transfer * supply), ("v(vss)", ground), ("v(board_vdd)", supply)]
    write_wrdata(folder / "supply_ac.dat", "frequency", frequency, vectors)


def write_tran(folder, tones, step=STEP, stop=STOP, ripple=0.016):
    """Write supply_tran.dat with tones (MHz, dBm) on rfout, a square rail ripple, and a common bounce on vss."""
    time = np.arange(round(stop / step) + 1) * step
    ground = 0.004 + 0.02 * np.sin(2 * np.pi * 700e6 * time + 0.4)
    output = np.full(len(time), 1e-3)
    for index, (megahertz, dbm) in enumerate(tones):
        output += amplitude_of(dbm) * np.cos(2 * np.pi * megahertz * 1e6 * time + 0.7 * index)
    square = np.where(np.sin(2 * np.pi * 32e6 * time + 0.1) >= 0, 0.5, -0.5)
    rail = 1.799 + ripple * square
    vectors = [("v(rfout)", ground + output), ("v(vss)", ground), ("v(vdd)", ground + rail)]
    return write_wrdata(folder / "supply_tran.dat", "time", time, vectors)


def write_bench(folder, tones=((416, -70.0), (2450, -100.0)), settings=SETTINGS):
    """Write a complete good run folder."""
    write_ac(folder)
    write_tran(folder, tones)
    write_settings(folder / "supply.txt", settings)


def test_known_lines(tmp_path):
    print("measuring a -70 dBm line at 416 MHz and a -100 dBm line at 2450 MHz, with vss bouncing at 700 MHz")
    write_bench(tmp_path)
    found = figures_of(run_measure("supply", tmp_path))
    assert found["spur_dbm"] == pytest.approx(-70.0, abs=0.1)
    assert found["spur_mhz"] == pytest.approx(416)
    assert found["spur_band_dbm"] == pytest.approx(-100.0, abs=0.1)
    assert found["rail_peak_mv"] == pytest.approx(16.0, abs=1e-3)
    expected = 20 * math.log10(abs(highpass(100e6)))
    assert found["transfer_max_db"] == pytest.approx(expected, abs=0.01)
    assert found["transfer_peak_mhz"] == pytest.approx(100)


@pytest.mark.parametrize("order", ["low first", "high first"])
def test_stronger_line_either_order(tmp_path, order):
    print(f"measuring lines at 100 and 1000 MHz, the {order.split()[0]} one 3 dB stronger")
    tones = [(100, -60.0), (1000, -63.0)] if order == "low first" else [(100, -63.0), (1000, -60.0)]
    write_bench(tmp_path, tones=tones + [(2440, -90.0)])
    found = figures_of(run_measure("supply", tmp_path))
    assert found["spur_dbm"] == pytest.approx(-60.0, abs=0.1)
    assert found["spur_mhz"] == pytest.approx(100 if order == "low first" else 1000)


def test_line_outside_search_ignored(tmp_path):
    print("measuring a -40 dBm line at 5 GHz, above the 3 GHz search, beside a -70 dBm line")
    write_bench(tmp_path, tones=[(5000, -40.0), (416, -70.0), (2450, -95.0)])
    found = figures_of(run_measure("supply", tmp_path))
    assert found["spur_dbm"] == pytest.approx(-70.0, abs=0.1)


@pytest.mark.parametrize("order", ["edge worse", "resonance worse"])
def test_worst_transfer_either_order(tmp_path, order):
    print(f"measuring a transfer with a resonance at 40 MHz and a rise to 100 MHz, {order}")
    frequency = np.geomspace(0.5e6, 300e6, 301)
    peak, edge = (0.05, 0.1) if order == "edge worse" else (0.1, 0.05)
    transfer = edge * frequency / 100e6 + peak * np.exp(-(((frequency - 40e6) / 2e6) ** 2))
    # Put a larger value outside 1 to 100 MHz, which must be ignored
    transfer = np.where(frequency > 150e6, 0.5, transfer)
    write_bench(tmp_path)
    write_ac(tmp_path, frequency, transfer)
    found = figures_of(run_measure("supply", tmp_path))
    inside = (frequency >= 1e6) & (frequency <= 100e6)
    worst = np.argmax(np.where(inside, abs(transfer), 0))
    assert found["transfer_max_db"] == pytest.approx(20 * math.log10(abs(transfer[worst])), abs=0.001)
    assert found["transfer_peak_mhz"] == pytest.approx(frequency[worst] / 1e6, rel=1e-6)
    assert abs(found["transfer_peak_mhz"] - (99 if order == "edge worse" else 40)) < 1.5


def test_sweep_misses_band(tmp_path):
    print("measuring an AC sweep from 2 to 100 MHz")
    write_bench(tmp_path)
    write_ac(tmp_path, np.geomspace(2e6, 100e6, 101))
    assert_refused(run_measure("supply", tmp_path), "misses part of 1 to 100 MHz")


def test_window_not_whole_periods(tmp_path):
    print("measuring with a 0.99 us window, 0.99 pattern periods")
    write_bench(tmp_path, settings=dict(SETTINGS, window="9.9E-07"))
    assert_refused(run_measure("supply", tmp_path), "not a whole number")


def test_truncated_mid_row(tmp_path):
    print("measuring a transient record cut off mid-row")
    write_bench(tmp_path)
    path = tmp_path / "supply_tran.dat"
    text = path.read_text()
    path.write_text(text[: text.rindex("\n", 0, len(text) // 2) + 30])
    assert_refused(run_measure("supply", tmp_path), "does not end with a newline")


def test_truncated_at_row(tmp_path):
    print("measuring a transient record that stops at 0.8 us, short of the 1 us window")
    write_bench(tmp_path)
    write_tran(tmp_path, [(416, -70.0)], stop=0.8e-6)
    assert_refused(run_measure("supply", tmp_path), "fewer than the 40000 of the window")


def test_uneven_steps(tmp_path):
    print("measuring a transient record that was not linearized")
    write_bench(tmp_path)
    path = tmp_path / "supply_tran.dat"
    lines = path.read_text().split("\n")
    words = lines[20000].split()
    words[0] = f"{float(words[0]) + 7e-12:.8e}"
    lines[20000] = " ".join(words)
    path.write_text("\n".join(lines))
    assert_refused(run_measure("supply", tmp_path), "not evenly sampled")


def test_coarse_record(tmp_path):
    print("measuring a record sampled every 250 ps, too coarse for 3 GHz")
    write_bench(tmp_path)
    write_tran(tmp_path, [(416, -70.0)], step=250e-12)
    assert_refused(run_measure("supply", tmp_path), "too coarse")


@pytest.mark.parametrize("missing", ["supply.txt", "supply_ac.dat", "supply_tran.dat"])
def test_missing_file(tmp_path, missing):
    print(f"measuring a folder without {missing}")
    write_bench(tmp_path)
    (tmp_path / missing).unlink()
    assert_refused(run_measure("supply", tmp_path), f"{missing} is missing")


def test_missing_ground(tmp_path):
    print("measuring a transient record without v(vss)")
    write_bench(tmp_path)
    time = np.arange(48001) * STEP
    write_wrdata(tmp_path / "supply_tran.dat", "time", time, [("v(rfout)", np.zeros(len(time))), ("v(vdd)", np.ones(len(time)))])
    assert_refused(run_measure("supply", tmp_path), "no column v(vss)")


# A 1 pF capacitor from the supply into 50 ohm, and a 16 MHz, 0.1 V ripple on the supply
NGSPICE_DECK = """supply measurement check
Vsupply board_vdd 0 dc 1.8 ac 1 sin(1.8 0.1 16meg)
Rrail board_vdd vdd 1m
Ccouple board_vdd rfout 1p
Rload rfout vss 50
Vground vss 0 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 1meg 100meg
wrdata supply_ac.dat v(rfout) v(vss) v(board_vdd)
echo aggressor 1 > supply.txt
echo pattern_period 1e-06 >> supply.txt
echo window 1e-06 >> supply.txt
echo load 50 >> supply.txt
tran 25p 1.2u 0 50p
linearize v(rfout) v(vss) v(vdd)
wrdata supply_tran.dat v(rfout) v(vss) v(vdd)
.endc
.end
"""


def test_ngspice_highpass(tmp_path):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH, so the highpass cannot be simulated")
    (tmp_path / "highpass.cir").write_text(NGSPICE_DECK)
    print("running ngspice on a 1 pF highpass into 50 ohm with a 16 MHz supply ripple")
    simulation = subprocess.run([ngspice, "-b", "highpass.cir"], cwd=tmp_path, capture_output=True, text=True)
    assert simulation.returncode == 0, simulation.stdout + simulation.stderr
    found = figures_of(run_measure("supply", tmp_path))
    # Compare with the capacitor's transfer at 100 MHz and the 16 MHz line through it
    assert found["transfer_max_db"] == pytest.approx(20 * math.log10(abs(highpass(100e6))), abs=0.01)
    line = 0.1 * abs(highpass(16e6))
    assert found["spur_dbm"] == pytest.approx(10 * math.log10(line**2 / (2 * LOAD) / 1e-3), abs=0.1)
    assert found["spur_mhz"] == pytest.approx(16)
    assert found["rail_peak_mv"] == pytest.approx(200, rel=1e-3)


def test_transfer_alone_without_the_aggressor(tmp_path):
    print("measuring the transfer alone when the bench ran no aggressor transient")
    write_ac(tmp_path)
    write_settings(tmp_path / "supply.txt", {**SETTINGS, "aggressor": 0})
    found = figures_of(run_measure("supply", tmp_path))
    assert "transfer_max_db" in found and "spur_dbm" not in found


def test_aggressor_flag_must_be_zero_or_one(tmp_path):
    print("refusing an aggressor flag that is neither 0 nor 1")
    write_bench(tmp_path, settings={**SETTINGS, "aggressor": 0.5})
    assert_refused(run_measure("supply", tmp_path), "not 0 or 1")
