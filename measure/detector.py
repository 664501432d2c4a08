"""Detector gain reading."""

import numpy as np

from measure.report import MeasureError, say
from measure.settings import read_settings
from measure.wrdata import read_wrdata

DATA_FILE = "detector.dat"
SETTINGS_FILE = "detector.txt"
KEYS = ("off_start", "off_end", "on_start", "on_end", "pin_dbm", "s21_db", "calibration_db")
SIGNAL = "v(det_out)"
MINIMUM_FIFTH_SAMPLES = 5
SETTLED_FRACTION = 0.1


def window_mean(time, values, start, end):
    """Return the time average of values from start to end, by the trapezoid rule."""
    # Weight samples by time, because a transient writes uneven steps
    inside = (time > start) & (time < end)
    edges = np.interp([start, end], time, values)
    times = np.concatenate(([start], time[inside], [end]))
    points = np.concatenate(([edges[0]], values[inside], [edges[1]]))
    return float(np.trapezoid(points, times) / (end - start))


def window_drift(time, values, start, end):
    """Return |mean of the last fifth - mean of the first fifth| of the window."""
    fifth = (end - start) / 5.0
    return abs(window_mean(time, values, end - fifth, end) - window_mean(time, values, start, start + fifth))


def gain_read_db(step, calibration, pin_dbm):
    """Return the gain read by the detector, 10 log10(step / 1 V) + calibration - Pin."""
    return 10.0 * np.log10(step / 1.0) + calibration - pin_dbm


def calibration_db(step, s21_db, pin_dbm):
    """Return the calibration that makes the detector read s21_db, s21_db + Pin - 10 log10(step / 1 V)."""
    if not step > 0:
        raise MeasureError(f"a detector step of {step:.6g} V cannot be calibrated")
    return s21_db + pin_dbm - 10.0 * np.log10(step / 1.0)


def check_window(time, start, end, label):
    """Check the window lies inside the record and holds enough samples in each fifth."""
    if not start < end:
        raise MeasureError(f"the {label} window starts at {start:.6g} s and ends at {end:.6g} s")
    if start < time[0] or end > time[-1]:
        raise MeasureError(f"the {label} window {start:.6g} to {end:.6g} s is not inside the record {time[0]:.6g} to {time[-1]:.6g} s")
    fifth = (end - start) / 5.0
    for begin in (start, end - fifth):
        count = int(np.count_nonzero((time >= begin) & (time <= begin + fifth)))
        if count < MINIMUM_FIFTH_SAMPLES:
            raise MeasureError(f"a fifth of the {label} window holds {count} samples, fewer than {MINIMUM_FIFTH_SAMPLES}")


def figures(directory):
    """Return the detector figures from detector.dat and detector.txt in directory."""
    settings = read_settings(directory / SETTINGS_FILE, KEYS)
    table = read_wrdata(directory / DATA_FILE)
    table.require_scale("time")
    time, signal = table.scale, table.real(SIGNAL)
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{DATA_FILE} has times that go backwards")
    # Average each window and its drift
    mean, drift = {}, {}
    for label in ("off", "on"):
        start, end = settings[f"{label}_start"], settings[f"{label}_end"]
        check_window(time, start, end, label)
        mean[label] = window_mean(time, signal, start, end)
        drift[label] = window_drift(time, signal, start, end)
        say(f"{DATA_FILE}: tone {label} mean {mean[label]:.6g} V, drift {drift[label] * 1e3:.4g} mV")
    step = mean["on"] - mean["off"]
    # Reject a step that is not positive or not settled
    if step <= 0:
        raise MeasureError(f"the detector step is {step * 1e3:.4g} mV, not positive (tone on must read above tone off)")
    for label in ("off", "on"):
        if drift[label] > SETTLED_FRACTION * step:
            raise MeasureError(f"the detector is not settled, drifting {drift[label] * 1e3:.4g} mV in the {label} window, over a tenth of the {step * 1e3:.4g} mV step")
    gain = gain_read_db(step, settings["calibration_db"], settings["pin_dbm"])
    return {
        "det_step_mv": float(step * 1e3),
        "gain_read_db": float(gain),
        "gain_error_db": float(abs(gain - settings["s21_db"])),
    }
