"""S-parameter measurement tests."""

import math

import numpy as np
import pytest

from measure import sparam
from measure.report import MeasureError
from test_measure_files import assert_refused, figures_of, run_measure, write_wrdata

GHZ = 1e9


def polar(magnitude, degrees):
    """Return a complex number from magnitude and angle."""
    return magnitude * np.exp(1j * np.radians(degrees))


# An amplifier-like two-port with feedback, unequal at every point
AMPLIFIER = {
    "frequency": np.array([0.1, 1.0, 2.4, 2.44, 2.4835, 5.0, 10.0]) * GHZ,
    "S_1_1": polar(np.array([0.5, 0.4, 0.3, 0.32, 0.31, 0.5, 0.7]), [-30, -60, -90, -95, -100, -150, 170]),
    "S_2_1": polar(np.array([2.0, 5.0, 4.0, 3.9, 3.8, 2.0, 0.8]), [150, 100, 60, 55, 50, 0, -60]),
    "S_1_2": polar(np.array([0.01, 0.03, 0.05, 0.05, 0.052, 0.08, 0.1]), [80, 60, 40, 38, 36, 20, 30]),
    "S_2_2": polar(np.array([0.8, 0.6, 0.4, 0.41, 0.42, 0.5, 0.6]), [-10, -30, -50, -52, -55, -90, -140]),
}
ORDER = ("S_1_1", "S_2_1", "S_1_2", "S_2_2")


def write_sparam(folder, data, order=ORDER, permutation=None, band=None):
    """Write sparam_wide.dat with the columns in the given order and the rows permuted, and sparam.dat, the band sweep, with the rows given."""
    rows = np.arange(len(data["frequency"])) if permutation is None else permutation
    band = rows if band is None else band
    write_wrdata(folder / "sparam.dat", "frequency", data["frequency"][band], [(name, data[name][band]) for name in order])
    write_wrdata(folder / "sparam_low.dat", "frequency", data["frequency"][rows], [(name, data[name][rows]) for name in order])
    return write_wrdata(folder / "sparam_wide.dat", "frequency", data["frequency"][rows], [(name, data[name][rows]) for name in order])


def rollett_k_from_y(s11, s21, s12, s22):
    """Return K by Rollett's admittance form, 2 Re y11 Re y22 - Re y12 y21 over |y12 y21|."""
    values = []
    for matrix in np.array([[s11, s12], [s21, s22]]).transpose(2, 0, 1):
        identity = np.eye(2)
        y = (identity - matrix) @ np.linalg.inv(identity + matrix)
        product = y[0, 1] * y[1, 0]
        values.append((2 * y[0, 0].real * y[1, 1].real - product.real) / abs(product))
    return np.array(values)


def test_matched_attenuator_k_closed_form():
    print("checking K and delta of matched attenuators, K = (L^2 + 1) / 2L")
    loss = np.array([1.5, 2.0, 4.0, 10.0])
    through = polar(1 / np.sqrt(loss), [-20, -80, 45, 170])
    zero = np.zeros(4, dtype=complex)
    assert sparam.rollett_k(zero, through, through, zero) == pytest.approx((loss**2 + 1) / (2 * loss), rel=1e-12)
    assert abs(sparam.determinant(zero, through, through, zero)) == pytest.approx(1 / loss, rel=1e-12)


def test_series_impedance_k_is_one():
    print("checking K of a series impedance between 50 ohm ports, which is 1 for any impedance")
    impedance = np.array([10.0, 50 + 30j, 200 - 80j])
    s11 = impedance / (impedance + 100)
    s21 = 100 / (impedance + 100)
    assert sparam.rollett_k(s11, s21, s21, s11) == pytest.approx(np.ones(3), rel=1e-12)
    assert abs(sparam.determinant(s11, s21, s21, s11)) == pytest.approx(abs((impedance - 100) / (impedance + 100)), rel=1e-12)


def test_known_k_two_port(tmp_path):
    print("measuring a non-unilateral two-port of known K and delta")
    write_sparam(tmp_path, AMPLIFIER)
    found = figures_of(run_measure("sparam", tmp_path))
    s11, s21, s12, s22 = (AMPLIFIER[name] for name in ORDER)
    expected_k = rollett_k_from_y(s11, s21, s12, s22)
    matrices = np.array([[s11, s12], [s21, s22]]).transpose(2, 0, 1)
    expected_delta = abs(np.linalg.det(matrices))
    assert found["k_min"] == pytest.approx(expected_k.min(), rel=1e-5)
    assert found["delta_max"] == pytest.approx(expected_delta.max(), rel=1e-5)
    assert found["s22_max"] == pytest.approx(0.8, rel=1e-5)
    assert found["s21_min_db"] == pytest.approx(20 * math.log10(3.8), abs=1e-4)
    assert found["s11_max_db"] == pytest.approx(20 * math.log10(0.32), abs=1e-4)
    # Check a wrong sign of a term would move the figures well past the tolerance
    delta = s11 * s22 - s12 * s21
    wrong_k = (1 - abs(s11) ** 2 - abs(s22) ** 2 - abs(delta) ** 2) / (2 * abs(s12 * s21))
    wrong_delta = abs(s11 * s22 + s12 * s21)
    assert abs(wrong_k.min() - expected_k.min()) > 0.01 * expected_k.min()
    assert abs(wrong_delta.max() - expected_delta.max()) > 0.01 * expected_delta.max()


def test_columns_found_by_name(tmp_path):
    print("measuring the same two-port with its columns in another order")
    write_sparam(tmp_path, AMPLIFIER)
    reference = figures_of(run_measure("sparam", tmp_path))
    write_sparam(tmp_path, AMPLIFIER, order=("S_2_2", "S_1_2", "S_1_1", "S_2_1"))
    assert figures_of(run_measure("sparam", tmp_path)) == reference


def test_swapped_s12_and_s21_caught(tmp_path):
    print("measuring the two-port with S12 and S21 swapped")
    swapped = dict(AMPLIFIER, S_2_1=AMPLIFIER["S_1_2"], S_1_2=AMPLIFIER["S_2_1"])
    write_sparam(tmp_path, swapped)
    found = figures_of(run_measure("sparam", tmp_path))
    assert found["s21_min_db"] == pytest.approx(20 * math.log10(0.05), abs=1e-4)
    assert abs(found["s21_min_db"] - 20 * math.log10(3.8)) > 30


def test_unilateral_points():
    print("checking K at unilateral points")
    frequency = np.array([1.0, 2.0, 3.0]) * GHZ
    # Skip an infinite K where others are finite
    assert sparam.least_k(frequency, np.array([np.inf, 1.5, 2.0])) == 1.5
    with pytest.raises(MeasureError, match="infinite at every frequency"):
        sparam.least_k(frequency, np.full(3, np.inf))
    # Refuse a unilateral point with |S22| above 1
    s11 = np.full(3, 0.5 + 0j)
    s22 = np.array([0.5, 1.2, 0.5], dtype=complex)
    s21 = np.full(3, 3.0 + 0j)
    s12 = np.array([0.01, 0.0, 0.01], dtype=complex)
    with pytest.raises(MeasureError, match="minus infinity at 2 GHz"):
        sparam.least_k(frequency, sparam.rollett_k(s11, s21, s12, s22))
    with pytest.raises(MeasureError, match="undefined"):
        sparam.least_k(frequency, sparam.rollett_k(np.full(3, 1 + 0j), s21, s12 * 0, s22))


# Unequal values, worst at the band edges, and worse still just outside the band
EDGES = {
    "frequency": np.array([0.1, 1.0, 2.399, 2.4, 2.42, 2.45, 2.47, 2.4835, 2.4845, 5.0, 7.0, 10.0]) * GHZ,
    "S_1_1": polar(np.array([0.9, 0.7, 0.8, 0.2, 0.15, 0.1, 0.2, 0.25, 0.85, 0.6, 0.7, 0.8]), 40),
    "S_2_1": polar(np.array([0.5, 2.0, 1.0, 3.0, 3.5, 4.0, 3.6, 3.2, 1.1, 1.5, 0.9, 0.4]), -70),
    "S_1_2": polar(np.array([0.05, 0.04, 0.03, 0.03, 0.03, 0.03, 0.03, 0.03, 0.03, 0.06, 0.2, 0.1]), 30),
    "S_2_2": polar(np.array([0.3, 0.3, 0.9, 0.4, 0.45, 0.35, 0.5, 0.3, 0.8, 0.3, 0.7, 0.5]), -20),
}


@pytest.mark.parametrize("order", ["ascending", "descending", "shuffled"])
def test_worst_found_in_any_order(tmp_path, order):
    print(f"measuring a sweep written in {order} order")
    count = len(EDGES["frequency"])
    permutation = {
        "ascending": np.arange(count),
        "descending": np.arange(count)[::-1],
        "shuffled": np.random.default_rng(7).permutation(count),
    }[order]
    write_sparam(tmp_path, EDGES, permutation=permutation)
    found = figures_of(run_measure("sparam", tmp_path))
    # Expect the band edges, inclusive, and nothing outside them
    assert found["s21_min_db"] == pytest.approx(20 * math.log10(3.0), abs=1e-4)
    assert found["s11_max_db"] == pytest.approx(20 * math.log10(0.25), abs=1e-4)
    assert found["s22_max"] == pytest.approx(0.9, rel=1e-6)
    assert found["s22_band_max_db"] == pytest.approx(20 * math.log10(0.5), abs=1e-4)
    assert found["s21_peak_ghz"] == pytest.approx(2.45, abs=1e-9)
    s11, s21, s12, s22 = (EDGES[name] for name in ORDER)
    assert found["k_min"] == pytest.approx(rollett_k_from_y(s11, s21, s12, s22).min(), rel=1e-5)
    assert found["delta_max"] == pytest.approx(abs(s11 * s22 - s12 * s21).max(), rel=1e-5)


def test_too_few_band_points(tmp_path):
    print("measuring a sweep with two points in the band")
    rows = np.array([0, 1, 3, 5, 9, 10, 11])
    data = {name: values[rows] for name, values in EDGES.items()}
    write_sparam(tmp_path, data)
    assert_refused(run_measure("sparam", tmp_path), "2 points inside 2.400 to 2.4835 GHz")


def test_short_sweep_refused(tmp_path):
    print("measuring a sweep that stops at 7 GHz")
    data = {name: values[:-1] for name, values in EDGES.items()}
    write_sparam(tmp_path, data)
    assert_refused(run_measure("sparam", tmp_path), "misses part of 0.1 to 10 GHz")


def test_band_sweep_fills_the_wide_sweep(tmp_path):
    print("measuring a wide sweep without the band, and the band from its own sweep")
    inside = (EDGES["frequency"] >= 2.4e9) & (EDGES["frequency"] <= 2.4835e9)
    write_sparam(tmp_path, EDGES, permutation=np.flatnonzero(~inside), band=np.flatnonzero(inside))
    whole = figures_of(run_measure("sparam", tmp_path))
    both = tmp_path / "both"
    both.mkdir()
    write_sparam(both, EDGES)
    assert figures_of(run_measure("sparam", both)) == whole


def test_missing_wide_sweep(tmp_path):
    print("refusing a run folder without sparam_wide.dat")
    write_sparam(tmp_path, EDGES)
    (tmp_path / "sparam_wide.dat").unlink()
    assert_refused(run_measure("sparam", tmp_path), "sparam_wide.dat is missing")


def test_sweeps_that_disagree(tmp_path):
    print("refusing two sweeps that give another S21 at the same frequency")
    write_sparam(tmp_path, EDGES)
    changed = dict(EDGES, S_2_1=EDGES["S_2_1"] * 1.01)
    write_wrdata(tmp_path / "sparam_wide.dat", "frequency", EDGES["frequency"], [(name, changed[name]) for name in ORDER])
    assert_refused(run_measure("sparam", tmp_path), "differ by")
