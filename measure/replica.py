"""Replica current reading."""

import numpy as np

from measure.detector import REFUSAL, check_window, window_drift, window_mean
from measure.report import MeasureError, say
from measure.settings import read_settings
from measure.wrdata import read_wrdata
from tester import procedure

DATA_FILE = "replica.dat"
SETTINGS_FILE = "replica.txt"
KEYS = ("enable_time", "read_start", "read_end")
IMON = "imon_ua"
CORE = "core_ma"
# Refuse a reading that still moves by more than this share of itself across its window
SETTLED_FRACTION = 1e-3


def settled_mean(time, values, start, end, label):
    """Return the mean of values over the window, refusing one that has not settled."""
    mean = window_mean(time, values, start, end)
    drift = window_drift(time, values, start, end)
    say(f"{DATA_FILE}: {label} mean {mean:.6g}, drift {drift:.3g} over the window")
    if not mean > 0:
        raise MeasureError(f"the {label} reading is {mean:.6g}, not positive")
    if drift > SETTLED_FRACTION * mean:
        raise MeasureError(f"the {label} reading is not settled, drifting {drift:.4g} across its window, over {SETTLED_FRACTION:g} of its {mean:.6g}")
    return mean


def imon_figures(imon_ua):
    """Return imon_pass from the tester's own imon check on the reading, saying each reason."""
    try:
        windows = procedure.load_windows()
        reasons = procedure.imon_reasons(imon_ua, windows)
    except procedure.TesterError as error:
        raise MeasureError(f"{REFUSAL}: {error}") from None
    say(f"tester: imon {imon_ua:.6g} uA, window {windows.imon_low_ua:.4f} to {windows.imon_high_ua:.4f} uA")
    for reason in reasons:
        say(f"tester: FAIL because {reason}")
    if not reasons:
        say("tester: imon PASS")
    return 0 if reasons else 1


def readings(directory):
    """Return the settled imon in uA and core current in mA from replica.dat and replica.txt."""
    settings = read_settings(directory / SETTINGS_FILE, KEYS)
    table = read_wrdata(directory / DATA_FILE)
    table.require_scale("time")
    time = table.scale
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{DATA_FILE} has times that go backwards")
    start, end = settings["read_start"], settings["read_end"]
    # Read only after test_en has risen
    if not start > settings["enable_time"]:
        raise MeasureError(f"the reading window opens at {start:.6g} s, before test_en rises at {settings['enable_time']:.6g} s")
    check_window(time, start, end, "reading")
    imon = settled_mean(time, table.real(IMON), start, end, "imon (uA)")
    core = settled_mean(time, table.real(CORE), start, end, "core current (mA)")
    return float(imon), float(core)


def figures(directory):
    """Return replica_ua, core_ma, replica_error_pct and imon_pass from replica.dat and replica.txt."""
    imon, core = readings(directory)
    # Compare imon with the core current over 100
    error = (imon / (core * 10.0) - 1.0) * 100.0
    return {
        "replica_ua": imon,
        "core_ma": core,
        "replica_error_pct": error,
        "imon_pass": imon_figures(imon),
    }
