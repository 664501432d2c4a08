"""Two-tone measurement tests."""

import math
import re
import shutil
import subprocess

import numpy as np
import pytest

from measure.twotone import intercept_dbm
from test_measure_files import CASES, assert_refused, figures_of, run_measure, write_settings, write_wrdata

LOAD = 50.0
F1 = 2.44e9
F2 = 2.46e9
GAIN = 10.0
IIP3_DBM = -5.0
SETTINGS = {"pin_low_dbm": -35, "pin_high_dbm": -30, "f1": "2.44e9", "f2": "2.46e9", "window": "5e-08", "load": 50}


def amplitude_of(dbm):
    """Return the amplitude of a tone of dbm into 50 ohm, from P = A^2 / (2 x 50)."""
    return math.sqrt(2 * LOAD * 1e-3 * 10 ** (dbm / 10))


def dbm_of(amplitude):
    """Return the power of a tone of this amplitude into 50 ohm in dBm."""
    return 10 * math.log10(amplitude**2 / (2 * LOAD) / 1e-3)


def cubic_coefficient(iip3_dbm, gain):
    """Return a3 from A_IIP3 = sqrt(4/3 |a1/a3|), negative for a compressing stage."""
    return -4 / 3 * gain / amplitude_of(iip3_dbm) ** 2


def cubic_record(amplitudes, step=1e-11, stop=1e-7, a3=None):
    """Return time and y = a1 x + a3 x^3 for two tones, with an offset and unequal phases."""
    a3 = cubic_coefficient(IIP3_DBM, GAIN) if a3 is None else a3
    time = np.arange(round(stop / step) + 1) * step
    tones = amplitudes[0] * np.cos(2 * np.pi * F1 * time + 0.3) + amplitudes[1] * np.cos(2 * np.pi * F2 * time + 1.1)
    return time, 0.02 + GAIN * tones + a3 * tones**3


def write_levels(folder, low, high, settings=SETTINGS):
    """Write the two records and twotone.txt."""
    write_wrdata(folder / "twotone_low.dat", "time", low[0], [("out", low[1])])
    write_wrdata(folder / "twotone_high.dat", "time", high[0], [("out", high[1])])
    write_settings(folder / "twotone.txt", settings)


def equal_tones(dbm):
    """Return a record of two equal tones of dbm each."""
    return cubic_record([amplitude_of(dbm)] * 2)


def test_intercept_takes_weaker_fundamental_and_stronger_product():
    print("checking IIP3 = Pin + (Pfund - Pim3) / 2 with unequal tones in both orders")
    assert intercept_dbm(-35, [-15, -16], [-80, -78]) == -4.0
    assert intercept_dbm(-35, [-16, -15], [-78, -80]) == -4.0


def test_cubic_intercept(tmp_path):
    print("measuring a synthetic cubic stage with IIP3 of -5 dBm and gain 20 dB")
    write_levels(tmp_path, equal_tones(-35), equal_tones(-30))
    found = figures_of(run_measure("twotone", tmp_path))
    assert found["iip3_dbm"] == pytest.approx(IIP3_DBM, abs=0.2)
    assert found["iip3_high_dbm"] == pytest.approx(IIP3_DBM, abs=0.2)
    assert found["im3_slope"] == pytest.approx(3.0, abs=0.05)
    assert found["gain_tone_db"] == pytest.approx(20 * math.log10(GAIN), abs=0.05)


@pytest.mark.parametrize("stronger", ["f1", "f2"])
def test_unequal_tones(tmp_path, stronger):
    print(f"measuring unequal tones, {stronger} 2 dB stronger")
    low = [amplitude_of(-35), amplitude_of(-33)]
    high = [amplitude_of(-30), amplitude_of(-28)]
    if stronger == "f1":
        low, high = low[::-1], high[::-1]
    write_levels(tmp_path, cubic_record(low), cubic_record(high))
    found = figures_of(run_measure("twotone", tmp_path))
    # Take the weaker fundamental a1 A and the stronger product 3/4 |a3| A^2 B from theory
    a3 = abs(cubic_coefficient(IIP3_DBM, GAIN))
    weak, strong = min(low), max(low)
    expected = -35 + (dbm_of(GAIN * weak) - dbm_of(0.75 * a3 * strong**2 * weak)) / 2
    assert found["iip3_dbm"] == pytest.approx(expected, abs=0.05)
    assert found["gain_tone_db"] == pytest.approx(dbm_of(GAIN * weak) + 35, abs=0.05)


def test_window_not_whole_periods(tmp_path):
    print("measuring with a 49 ns window, 119.56 periods of f1")
    write_levels(tmp_path, equal_tones(-35), equal_tones(-30), dict(SETTINGS, window="4.9e-08"))
    assert_refused(run_measure("twotone", tmp_path), "not a whole number")


def test_window_not_whole_samples(tmp_path):
    print("measuring a record whose step puts 4999.5 samples in the window")
    step = 5e-8 / 4999.5
    low = cubic_record([amplitude_of(-35)] * 2, step=step, stop=10000 * step)
    high = cubic_record([amplitude_of(-30)] * 2, step=step, stop=10000 * step)
    write_levels(tmp_path, low, high)
    assert_refused(run_measure("twotone", tmp_path), "samples of twotone_low.dat, not a whole number")


def test_uneven_steps(tmp_path):
    print("measuring a record that was not linearized")
    time, signal = equal_tones(-35)
    time = time.copy()
    time[5000] += 3e-12
    write_levels(tmp_path, (time, signal), equal_tones(-30))
    assert_refused(run_measure("twotone", tmp_path), "not evenly sampled")


def test_short_record(tmp_path):
    print("measuring a record shorter than the window")
    write_levels(tmp_path, cubic_record([amplitude_of(-35)] * 2, stop=4e-8), equal_tones(-30))
    assert_refused(run_measure("twotone", tmp_path), "fewer than the 5000 of the window")


def test_ngspice_cubic_intercept(tmp_path):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH, so the cubic stage cannot be simulated")
    deck = (CASES / "cubic_twotone.cir").read_text()
    gain, a3 = map(float, re.search(r"v = ([\d.]+)\*v\(input\) - ([\d.]+)\*", deck).groups())
    # Simulate the cubic stage at both levels
    print("running ngspice on the cubic two-tone deck")
    simulation = subprocess.run([ngspice, "-b", str(CASES / "cubic_twotone.cir")], cwd=tmp_path, capture_output=True, text=True)
    assert simulation.returncode == 0, simulation.stdout + simulation.stderr
    found = figures_of(run_measure("twotone", tmp_path))
    expected = dbm_of(math.sqrt(4 / 3 * gain / a3))
    assert expected == pytest.approx(IIP3_DBM, abs=0.001)
    assert found["iip3_dbm"] == pytest.approx(expected, abs=0.2)
    assert found["im3_slope"] == pytest.approx(3.0, abs=0.05)
    assert found["gain_tone_db"] == pytest.approx(20 * math.log10(gain), abs=0.05)
