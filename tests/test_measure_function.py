"""Function bench measurement tests."""

import math

import numpy as np
import pytest

from test_measure_files import assert_refused, figures_of, run_measure, write_settings, write_wrdata

FREQUENCY = 2.45e9
STEP = 1e-11
STOP = 8e-7
SETTINGS = {"pin_dbm": -30, "frequency": "2.45e9", "window": "4e-08", "load": 50, "drift_span": "1e-07",
            "drift_average": "1e-08", "ramp_end": "2.5e-08", "decay_start": "1.5e-07", "decay_step": "1e-07",
            "tone_start": "5.25e-07"}


def write_record(folder, tau=80e-9, gain_db=15.0, final=3.8e-3, swing=-1e-3, settings=SETTINGS):
    """Write a function record, a tone of known gain over a core current settling with one time constant."""
    time = np.arange(0.0, STOP + STEP / 2, STEP)
    amplitude = math.sqrt(2 * 50 * 1e-3 * 10 ** ((-30 + gain_db) / 10))
    out = amplitude * np.sin(2 * math.pi * FREQUENCY * time)
    core = final + swing * np.exp(-time / tau)
    power = np.full_like(time, 10e-3)
    gate = np.full_like(time, 0.94)
    write_wrdata(folder / "function.dat", "time", time, [("out", out), ("core", core), ("power", power), ("gate", gate)])
    write_settings(folder / "function.txt", settings)


@pytest.mark.parametrize("tau", [50e-9, 80e-9])
def test_time_constant_and_gain(tmp_path, tau):
    print(f"measuring a core current that settles with {tau * 1e9:.0f} ns under a 15 dB tone")
    write_record(tmp_path, tau=tau)
    found = figures_of(run_measure("function", tmp_path))
    assert found["settle_tau_ns"] == pytest.approx(tau * 1e9, rel=0.01)
    assert found["settled_taus"] == pytest.approx((5.25e-7 - 2.5e-8) / tau, rel=0.01)
    assert found["gain_db"] == pytest.approx(15.0, abs=0.05)
    assert found["supply_mw"] == pytest.approx(10.0)


def test_current_rising_or_falling_gives_the_same_time_constant(tmp_path):
    print("measuring a core current that settles from above")
    write_record(tmp_path, tau=60e-9, swing=+0.5e-3)
    found = figures_of(run_measure("function", tmp_path))
    assert found["settle_tau_ns"] == pytest.approx(60.0, rel=0.01)
    assert found["core_drift_pct"] < 0


def test_slow_current_counts_few_time_constants(tmp_path):
    print("measuring a core current that settles with 1 us, slower than the run")
    write_record(tmp_path, tau=1e-6)
    found = figures_of(run_measure("function", tmp_path))
    assert found["settle_tau_ns"] == pytest.approx(1000.0, rel=0.01)
    assert found["settled_taus"] < 1


def test_current_that_runs_away_is_refused(tmp_path):
    print("measuring a core current that grows instead of settling")
    write_record(tmp_path, tau=-200e-9, swing=1e-6)
    assert_refused(run_measure("function", tmp_path), "does not settle as one exponential")


def test_missing_settling_keys_are_refused(tmp_path):
    print("measuring a record whose settings lack the settling keys")
    settings = {key: value for key, value in SETTINGS.items() if key != "decay_step"}
    write_record(tmp_path, settings=settings)
    assert_refused(run_measure("function", tmp_path), "lacks decay_step")


def test_decay_after_the_tone_is_refused(tmp_path):
    print("refusing settings whose decay fit runs past the tone's start")
    write_record(tmp_path, settings=dict(SETTINGS, tone_start="3e-07"))
    assert_refused(run_measure("function", tmp_path), "outside the ramp's end")


def test_tone_inside_the_window_is_refused(tmp_path):
    print("refusing a tone that starts inside the last window")
    write_record(tmp_path, settings=dict(SETTINGS, tone_start="7.9e-07"))
    assert_refused(run_measure("function", tmp_path), "inside the last window")
