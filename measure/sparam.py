"""S-parameter figures."""

import numpy as np

from measure.report import MeasureError, say
from measure.wrdata import read_wrdata

FILE = "sparam.dat"
LOW_FILE = "sparam_low.dat"
WIDE_FILE = "sparam_wide.dat"
NAMES = ("S_1_1", "S_2_1", "S_1_2", "S_2_2")
BAND_LOW = 2.400e9
BAND_HIGH = 2.4835e9
SWEEP_LOW = 0.1e9
SWEEP_HIGH = 10e9
MINIMUM_BAND_POINTS = 3
# A printed edge frequency may differ from the edge in its last digit
EDGE_TOLERANCE = 1e-9
SWEEP_TOLERANCE = 1e-6
# Two sweeps must agree where they share a frequency
AGREEMENT_TOLERANCE = 1e-6


def decibels(magnitude):
    """Return 20 log10 of a magnitude."""
    return 20.0 * np.log10(magnitude)


def determinant(s11, s21, s12, s22):
    """Return delta = S11 S22 - S12 S21."""
    return s11 * s22 - s12 * s21


def rollett_k(s11, s21, s12, s22):
    """Return K = (1 - |S11|^2 - |S22|^2 + |delta|^2) / (2 |S12 S21|)."""
    delta = determinant(s11, s21, s12, s22)
    numerator = 1.0 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2
    denominator = 2.0 * abs(s12 * s21)
    # Let a unilateral point give plus or minus infinity, or nan when undecided
    with np.errstate(divide="ignore", invalid="ignore"):
        return numerator / denominator


def least_k(frequency, k):
    """Return the least K over the sweep, refusing a point where it is undefined or infinite."""
    undefined = np.isnan(k)
    if np.any(undefined):
        where = frequency[undefined][0]
        raise MeasureError(f"Rollett K is undefined at {where / 1e9:.6g} GHz (0 over 0, unilateral with |S11| or |S22| at 1)")
    worst = int(np.argmin(k))
    if k[worst] == -np.inf:
        raise MeasureError(f"Rollett K is minus infinity at {frequency[worst] / 1e9:.6g} GHz (unilateral with |S11| or |S22| above 1)")
    if k[worst] == np.inf:
        raise MeasureError("Rollett K is infinite at every frequency (S12 S21 is zero throughout), so it has no least value")
    return float(k[worst])


def band_mask(frequency):
    """Select the points from 2.400 to 2.4835 GHz inclusive, in any order."""
    return (frequency >= BAND_LOW * (1 - EDGE_TOLERANCE)) & (frequency <= BAND_HIGH * (1 + EDGE_TOLERANCE))


def read_sweep(path):
    """Return the frequencies and the four S-parameters of one sweep."""
    table = read_wrdata(path)
    table.require_scale("frequency")
    return table.scale, np.array([table.complex(name) for name in NAMES])


def merged_sweeps(directory):
    """Return the band, low and wide sweeps as one, in rising frequency, refusing sweeps that disagree."""
    frequency = []
    values = []
    for name in (FILE, LOW_FILE, WIDE_FILE):
        points, parameters = read_sweep(directory / name)
        say(f"{name}: {len(points)} points from {points.min() / 1e9:.6g} to {points.max() / 1e9:.6g} GHz")
        frequency.append(points)
        values.append(parameters)
    frequency = np.concatenate(frequency)
    values = np.concatenate(values, axis=1)
    # Sort, then keep one point for each frequency that both sweeps give
    order = np.argsort(frequency, kind="stable")
    frequency, values = frequency[order], values[:, order]
    repeated = np.flatnonzero(np.diff(frequency) == 0)
    if repeated.size:
        difference = np.abs(values[:, repeated + 1] - values[:, repeated]).max(axis=0)
        worst = int(np.argmax(difference))
        if difference[worst] > AGREEMENT_TOLERANCE:
            where = frequency[repeated[worst]]
            raise MeasureError(f"the sweeps {FILE}, {LOW_FILE} and {WIDE_FILE} differ by {difference[worst]:.3g} at {where / 1e9:.6g} GHz")
    keep = np.concatenate(([True], np.diff(frequency) != 0))
    return frequency[keep], values[:, keep]


def figures(directory):
    """Return the sparam figures from the band, low and wide sweeps in directory."""
    frequency, (s11, s21, s12, s22) = merged_sweeps(directory)
    # Check the sweep covers 0.1 to 10 GHz
    low, high = frequency.min(), frequency.max()
    say(f"{FILE}: {len(frequency)} points from {low / 1e9:.6g} to {high / 1e9:.6g} GHz")
    if low > SWEEP_LOW * (1 + SWEEP_TOLERANCE) or high < SWEEP_HIGH * (1 - SWEEP_TOLERANCE):
        raise MeasureError(f"{FILE} spans {low / 1e9:.6g} to {high / 1e9:.6g} GHz and misses part of 0.1 to 10 GHz")
    # Select the band
    band = band_mask(frequency)
    count = int(np.count_nonzero(band))
    say(f"{FILE}: {count} points inside 2.400 to 2.4835 GHz")
    if count < MINIMUM_BAND_POINTS:
        raise MeasureError(f"{FILE} has {count} points inside 2.400 to 2.4835 GHz, fewer than {MINIMUM_BAND_POINTS}")
    # Find the worst in band and over the sweep
    k = rollett_k(s11, s21, s12, s22)
    delta = abs(determinant(s11, s21, s12, s22))
    return {
        "s21_min_db": float(np.min(decibels(abs(s21[band])))),
        "s11_max_db": float(np.max(decibels(abs(s11[band])))),
        "k_min": least_k(frequency, k),
        "delta_max": float(np.max(delta)),
        "s22_max": float(np.max(abs(s22))),
        "s22_band_max_db": float(np.max(decibels(abs(s22[band])))),
        "s21_peak_ghz": float(frequency[int(np.argmax(abs(s21)))] / 1e9),
    }
