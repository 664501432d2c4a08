"""Supply rejection and aggressor spur."""

import numpy as np

from measure.report import MeasureError, say
from measure.settings import read_settings
from measure.twotone import power_dbm, uniform_step, whole_cycles
from measure.wrdata import read_wrdata

AC_FILE = "supply_ac.dat"
TRAN_FILE = "supply_tran.dat"
SETTINGS_FILE = "supply.txt"
KEYS = ("aggressor", "pattern_period", "window", "load")
OUTPUT = "v(rfout)"
GROUND = "v(vss)"
RAIL = "v(vdd)"
SUPPLY = "v(board_vdd)"
SWEEP_LOW = 1e6
SWEEP_HIGH = 100e6
SPUR_LOW = 1e6
SPUR_HIGH = 3e9
BAND_LOW = 2.400e9
BAND_HIGH = 2.4835e9
# A printed edge frequency may differ from the edge in its last digit
EDGE_TOLERANCE = 1e-6
WHOLE_TOLERANCE = 1e-6


def transfer_db(table):
    """Return the frequencies and 20 log10 |v(rfout, vss) / v(board_vdd)| of an AC sweep."""
    table.require_scale("frequency")
    name = table.path.name
    supply = table.complex(SUPPLY)
    if np.any(supply == 0):
        raise MeasureError(f"{name} has v(board_vdd) of zero, so the supply carries no AC drive")
    output = table.complex(OUTPUT) - table.complex(GROUND)
    with np.errstate(divide="ignore"):
        return table.scale, 20.0 * np.log10(abs(output / supply))


def worst_transfer(frequency, decibels):
    """Return the greatest transfer over 1 to 100 MHz and its frequency, refusing a sweep that misses part of it."""
    low, high = frequency.min(), frequency.max()
    if low > SWEEP_LOW * (1 + EDGE_TOLERANCE) or high < SWEEP_HIGH * (1 - EDGE_TOLERANCE):
        raise MeasureError(f"{AC_FILE} spans {low / 1e6:.6g} to {high / 1e6:.6g} MHz and misses part of 1 to 100 MHz")
    inside = (frequency >= SWEEP_LOW * (1 - EDGE_TOLERANCE)) & (frequency <= SWEEP_HIGH * (1 + EDGE_TOLERANCE))
    if not np.all(np.isfinite(decibels[inside])):
        raise MeasureError(f"{AC_FILE} has no output at some frequency, so the transfer has no decibel value there")
    worst = int(np.argmax(np.where(inside, decibels, -np.inf)))
    return float(decibels[worst]), float(frequency[worst])


def window_record(table, window):
    """Return the last `window` seconds of the output and the rail, both taken against die vss, and the step."""
    name = table.path.name
    table.require_scale("time")
    step = uniform_step(table.scale, table.scale_resolution, name)
    # Require a whole number of samples in the window
    count = window / step
    if abs(count - round(count)) > WHOLE_TOLERANCE * count:
        raise MeasureError(f"the window of {window:.6g} s is {count:.9g} samples of {name}, not a whole number")
    count = int(round(count))
    ground = table.real(GROUND)
    if count > len(ground):
        raise MeasureError(f"{name} holds {len(ground)} samples, fewer than the {count} of the window")
    output = table.real(OUTPUT) - ground
    rail = table.real(RAIL) - ground
    return output[-count:], rail[-count:], step


def line_powers(samples, step, load):
    """Return the frequency and the power in dBm into the load of each spectral line of a periodic record."""
    count = len(samples)
    amplitude = 2.0 * abs(np.fft.rfft(samples)) / count
    frequency = np.arange(len(amplitude)) / (count * step)
    # Let an exactly silent line read as minus infinity
    with np.errstate(divide="ignore"):
        return frequency, power_dbm(amplitude, load)


def strongest(frequency, power, low, high, label):
    """Return the power and frequency of the strongest line from low to high."""
    inside = (frequency >= low * (1 - EDGE_TOLERANCE)) & (frequency <= high * (1 + EDGE_TOLERANCE))
    if not np.any(inside):
        raise MeasureError(f"no aggressor line falls inside {label}")
    candidates = np.flatnonzero(inside)
    best = candidates[int(np.argmax(power[candidates]))]
    if not np.isfinite(power[best]):
        raise MeasureError(f"every line inside {label} is exactly zero, so the record holds no aggressor")
    return float(power[best]), float(frequency[best])


def figures(directory):
    """Return the supply figures from the files in directory."""
    settings = read_settings(directory / SETTINGS_FILE, KEYS)
    period, window, load = settings["pattern_period"], settings["window"], settings["load"]
    if min(period, window, load) <= 0:
        raise MeasureError(f"{SETTINGS_FILE} gives a pattern period, window or load that is not positive")
    # Find the worst supply transfer
    frequency, decibels = transfer_db(read_wrdata(directory / AC_FILE))
    transfer, transfer_frequency = worst_transfer(frequency, decibels)
    say(f"{AC_FILE}: {len(frequency)} points, worst transfer {transfer:.4g} dB at {transfer_frequency / 1e6:.4g} MHz")
    # Stop at the transfer when the bench ran no aggressor transient, which it says in its settings
    if settings["aggressor"] not in (0, 1):
        raise MeasureError(f"{SETTINGS_FILE} gives aggressor {settings['aggressor']:g}, not 0 or 1")
    found = {"transfer_max_db": transfer, "transfer_peak_mhz": transfer_frequency / 1e6}
    if settings["aggressor"] == 0:
        say(f"{SETTINGS_FILE}: the aggressor transient was not run (aggressor 0), so no spur is measured; make spur runs it")
        return found
    # Take whole pattern periods from the end of the record
    periods = whole_cycles(window, 1.0 / period, "the aggressor pattern")
    output, rail, step = window_record(read_wrdata(directory / TRAN_FILE), window)
    if SPUR_HIGH >= 0.5 / step:
        raise MeasureError(f"{TRAN_FILE} is sampled every {step:.6g} s, too coarse to resolve lines up to 3 GHz")
    say(f"{TRAN_FILE}: {len(output)} samples of {step:.6g} s, {periods} pattern periods")
    # Keep only the pattern's harmonics, since the aggressor repeats once a period
    frequency, power = line_powers(output - output.mean(), step, load)
    harmonic = np.arange(len(frequency)) % periods == 0
    frequency, power = frequency[harmonic], power[harmonic]
    spur, spur_frequency = strongest(frequency, power, SPUR_LOW, SPUR_HIGH, "1 MHz to 3 GHz")
    band, band_frequency = strongest(frequency, power, BAND_LOW, BAND_HIGH, "2.400 to 2.4835 GHz")
    say(f"{TRAN_FILE}: strongest line {spur:.4g} dBm at {spur_frequency / 1e6:.6g} MHz, in band {band:.4g} dBm at {band_frequency / 1e6:.6g} MHz")
    return {
        **found,
        "spur_dbm": spur,
        "spur_mhz": spur_frequency / 1e6,
        "spur_band_dbm": band,
        "rail_peak_mv": float(np.ptp(rail)) * 1e3,
    }
