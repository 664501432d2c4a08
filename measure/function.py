"""Whole-circuit tone gain."""

import numpy as np

from measure.report import MeasureError, say
from measure.settings import read_settings
from measure.twotone import power_dbm, tone_amplitude, whole_cycles, window_samples
from measure.wrdata import read_wrdata

SETTINGS_FILE = "function.txt"
RECORD_FILE = "function.dat"
KEYS = ("pin_dbm", "frequency", "window", "load", "drift_span", "drift_average", "ramp_end", "decay_start", "decay_step", "tone_start")


def mean_over(table, name, start, end):
    """Return the time-weighted mean of a vector between two times."""
    time = table.scale
    if start < time[0] or end > time[-1] or end <= start:
        raise MeasureError(f"{table.path.name} does not cover {start:.4g} s to {end:.4g} s")
    inside = (time >= start) & (time <= end)
    if inside.sum() < 5:
        raise MeasureError(f"{table.path.name} holds fewer than 5 samples between {start:.4g} s and {end:.4g} s")
    values = table.real(name)
    return float(np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def settling_time_constant(table, start, step, average):
    """Return the core current's slowest time constant from three means a step apart, as for a single exponential."""
    means = [mean_over(table, "core", start + k * step, start + k * step + average) for k in range(3)]
    first, second = means[0] - means[1], means[1] - means[2]
    # Refuse a record whose current does not decay as one exponential
    if first == 0 or second == 0 or first * second < 0 or abs(second) >= abs(first):
        raise MeasureError(f"{table.path.name}: the core current does not settle as one exponential from "
                           f"{start:.4g} s (steps of {first:.4g} A and {second:.4g} A)")
    return step / float(np.log(first / second))


def figures(directory):
    """Return gain, core current, its drift, supply power and gate voltage from the function bench."""
    settings = read_settings(directory / SETTINGS_FILE, KEYS)
    table = read_wrdata(directory / RECORD_FILE)
    table.require_scale("time")
    window, span, average = settings["window"], settings["drift_span"], settings["drift_average"]
    if min(window, span, average, settings["load"]) <= 0 or average >= span:
        raise MeasureError(f"{SETTINGS_FILE} gives a window, span, load or supply that cannot be measured")
    # Require the decay before the tone and the tone over the whole window
    end = table.scale[-1]
    decay_end = settings["decay_start"] + 2 * settings["decay_step"] + average
    if not (settings["ramp_end"] <= settings["decay_start"] and decay_end <= settings["tone_start"]):
        raise MeasureError(f"{SETTINGS_FILE} fits the decay from {settings['decay_start']:.4g} s to {decay_end:.4g} s, "
                           f"outside the ramp's end at {settings['ramp_end']:.4g} s and the tone's start at {settings['tone_start']:.4g} s")
    if settings["tone_start"] > end - window:
        raise MeasureError(f"the tone starts at {settings['tone_start']:.4g} s, inside the last window from {end - window:.4g} s")
    # Measure the tone in the last window
    cycles = whole_cycles(window, settings["frequency"], "the tone")
    output = window_samples(table, window, "out")
    gain = power_dbm(tone_amplitude(output, cycles), settings["load"]) - settings["pin_dbm"]
    # Average the currents and the gate over the same window
    core = mean_over(table, "core", end - window, end)
    power = mean_over(table, "power", end - window, end)
    gate = mean_over(table, "gate", end - window, end)
    # Compare the core current at the end with its value one span earlier
    late = mean_over(table, "core", end - average, end)
    early = mean_over(table, "core", end - span - average, end - span)
    say(f"{RECORD_FILE}: {len(output)} samples in the window, core {core * 1e3:.4g} mA, gate {gate:.4g} V")
    # Count the slowest time constants from the end of the supply ramp to the tone
    tau = settling_time_constant(table, settings["decay_start"], settings["decay_step"], average)
    settled = (settings["tone_start"] - settings["ramp_end"]) / tau
    say(f"{RECORD_FILE}: core current settles with {tau * 1e9:.4g} ns, {settled:.3g} time constants before the tone")
    return {
        "gain_db": float(gain),
        "core_ma": core * 1e3,
        "core_drift_pct": (late - early) / late * 100.0,
        "supply_mw": power * 1e3,
        "gate_v": gate,
        "settle_tau_ns": tau * 1e9,
        "settled_taus": settled,
    }

