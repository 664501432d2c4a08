"""Two-tone intercept."""

import numpy as np

from measure.report import MeasureError, say
from measure.settings import read_settings
from measure.wrdata import read_wrdata

SETTINGS_FILE = "twotone.txt"
LEVEL_FILES = {"low": "twotone_low.dat", "high": "twotone_high.dat"}
KEYS = ("pin_low_dbm", "pin_high_dbm", "f1", "f2", "window", "load")
SIGNAL = "out"
UNIFORM_TOLERANCE = 1e-6
WHOLE_TOLERANCE = 1e-6


def tone_amplitude(samples, cycles):
    """Return the amplitude of the tone making `cycles` periods in the samples, by one DFT bin."""
    count = len(samples)
    phase = np.exp(-2j * np.pi * cycles * np.arange(count) / count)
    return 2.0 * abs(np.sum(samples * phase)) / count


def power_dbm(amplitude, load):
    """Return the power A^2 / (2 R) of a tone into the load, in dBm."""
    return 10.0 * np.log10(amplitude**2 / (2.0 * load) / 1e-3)


def intercept_dbm(pin_dbm, fundamentals_dbm, products_dbm):
    """Return IIP3 = Pin + (Pfund - Pim3) / 2 from the weaker fundamental and the stronger product."""
    return pin_dbm + (min(fundamentals_dbm) - max(products_dbm)) / 2.0


def whole_cycles(window, frequency, label):
    """Return window x frequency, which must be a whole number."""
    cycles = window * frequency
    if abs(cycles - round(cycles)) > WHOLE_TOLERANCE:
        raise MeasureError(f"the window of {window:.6g} s holds {cycles:.9g} periods of {label}, not a whole number")
    return int(round(cycles))


def uniform_step(time, resolution, name):
    """Return the time step, which must be uniform beyond the printed resolution of the times."""
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError(f"{name} does not have increasing times")
    step = (time[-1] - time[0]) / (len(time) - 1)
    # Compare each time with an even grid. Allow for the digits printed, because ngspice prints 8 decimals unless numdgt is set.
    grid = time[0] + step * np.arange(len(time))
    allowed = UNIFORM_TOLERANCE * step + 4.0 * resolution.max()
    error = abs(time - grid).max()
    if error > allowed:
        raise MeasureError(f"{name} is not evenly sampled ({error / step:.3g} of a step off an even grid, run linearize)")
    return step


def window_samples(table, window, vector=SIGNAL):
    """Return the last `window` seconds of one vector of the record, a whole number of samples."""
    name = table.path.name
    table.require_scale("time")
    signal = table.real(vector)
    step = uniform_step(table.scale, table.scale_resolution, name)
    # Require a whole number of samples in the window
    count = window / step
    if abs(count - round(count)) > WHOLE_TOLERANCE * count:
        raise MeasureError(f"the window of {window:.6g} s is {count:.9g} samples of {name}, not a whole number")
    count = int(round(count))
    if count > len(signal):
        raise MeasureError(f"{name} holds {len(signal)} samples, fewer than the {count} of the window")
    return signal[-count:]


def level_powers(samples, cycles, load):
    """Return the output powers in dBm of the two fundamentals and the two products."""
    # Refuse a tone at or above half the sample rate
    for bins in cycles.values():
        for value in bins:
            if not 0 < value < len(samples) / 2:
                raise MeasureError(f"a tone falls at bin {value} of {len(samples)} samples, outside 0 to half the rate")
    return {key: [power_dbm(tone_amplitude(samples, value), load) for value in bins] for key, bins in cycles.items()}


def figures(directory):
    """Return the two-tone figures from the files in directory."""
    settings = read_settings(directory / SETTINGS_FILE, KEYS)
    f1, f2, window, load = settings["f1"], settings["f2"], settings["window"], settings["load"]
    pin = {"low": settings["pin_low_dbm"], "high": settings["pin_high_dbm"]}
    # Check the settings make sense
    if min(f1, f2, window, load) <= 0 or f1 == f2 or 2 * min(f1, f2) <= max(f1, f2):
        raise MeasureError(f"{SETTINGS_FILE} gives tones, window or load that cannot make a two-tone test")
    if pin["high"] <= pin["low"]:
        raise MeasureError(f"{SETTINGS_FILE} gives pin_high_dbm no higher than pin_low_dbm")
    # Count the periods of each tone in the window
    cycles = {
        "fundamentals": [whole_cycles(window, f1, "f1"), whole_cycles(window, f2, "f2")],
        "products": [whole_cycles(window, 2 * f1 - f2, "2f1-f2"), whole_cycles(window, 2 * f2 - f1, "2f2-f1")],
    }
    # Measure each level
    fundamental, product, intercept = {}, {}, {}
    for level, file in LEVEL_FILES.items():
        samples = window_samples(read_wrdata(directory / file), window)
        powers = level_powers(samples, cycles, load)
        fundamental[level] = min(powers["fundamentals"])
        product[level] = max(powers["products"])
        intercept[level] = intercept_dbm(pin[level], powers["fundamentals"], powers["products"])
        tones = ", ".join(f"{value:.6g}" for value in powers["fundamentals"] + powers["products"])
        say(f"{file}: {len(samples)} samples, f1 f2 2f1-f2 2f2-f1 at {tones} dBm")
    return {
        "iip3_dbm": float(intercept["low"]),
        "iip3_high_dbm": float(intercept["high"]),
        "im3_slope": float((product["high"] - product["low"]) / (pin["high"] - pin["low"])),
        "gain_tone_db": float(fundamental["low"] - pin["low"]),
    }
