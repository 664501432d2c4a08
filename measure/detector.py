"""Detector gain reading."""

import math
import os

import numpy as np

from measure.reading import gain_read_db
from measure.report import MeasureError, say
from measure.settings import read_settings
from measure.wrdata import NUMBER, read_wrdata
from tester import procedure

DATA_FILE = "detector.dat"
SETTINGS_FILE = "detector.txt"
TONE_KEYS = ("off_start", "off_end", "on_start", "on_end", "pin_dbm", "s21_db", "calibration_db")
KEYS = TONE_KEYS + ("replica_ua",)
SIGNAL = "v(det_out)"
MINIMUM_FIFTH_SAMPLES = 5
SETTLED_FRACTION = 0.1
# The post prints this when the tester refuses its readings or its windows
REFUSAL = "the tester procedure refused the readings"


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


def tone_means(directory, settings):
    """Return the tone-off and tone-on means of det_out from detector.dat, refusing a step that is not positive or not settled."""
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
    return mean["off"], mean["on"]


def handler_temperature():
    """Return the test temperature in C from SIGNOFF_TEMP, which signoff sets for a post script."""
    text = os.environ.get("SIGNOFF_TEMP")
    # Refuse a missing or garbled temperature, because a default would judge the part at the wrong temperature
    if text is None or not text.strip():
        raise MeasureError("SIGNOFF_TEMP is not set, so the tester has no test temperature")
    if NUMBER.fullmatch(text.strip()) is None or not math.isfinite(float(text)):
        raise MeasureError(f"SIGNOFF_TEMP holds {text!r}, which is not a temperature in C")
    return float(text)


def tester_figures(off, on, replica_ua):
    """Return tester_pass and tester_gain_db from the procedure run on the simulated readings."""
    temperature = handler_temperature()
    try:
        windows = procedure.load_windows()
        calibration = procedure.read_calibration()
        verdict = procedure.judge(off, on, replica_ua, temperature, windows, calibration)
    except procedure.TesterError as error:
        raise MeasureError(f"{REFUSAL}: {error}") from None
    for line in procedure.describe(verdict, windows):
        say(f"tester: {line}")
    return {"tester_pass": 1 if verdict.passed else 0, "tester_gain_db": float(verdict.corrected_db)}


def figures(directory):
    """Return the detector figures from detector.dat and detector.txt in directory."""
    settings = read_settings(directory / SETTINGS_FILE, KEYS)
    off, on = tone_means(directory, settings)
    step = on - off
    gain = gain_read_db(step, settings["calibration_db"], settings["pin_dbm"])
    found = {
        "det_step_mv": float(step * 1e3),
        "gain_read_db": float(gain),
        "gain_error_db": float(abs(gain - settings["s21_db"])),
    }
    # Judge the simulated part as the production tester would
    found.update(tester_figures(off, on, settings["replica_ua"]))
    return found
