"""Tester procedure tests."""

import math

import numpy as np
import pytest

from measure.report import MeasureError
from test_measure_files import write_settings, write_wrdata
from tester import __main__ as command
from tester import derive, procedure

OFF_V = 0.34
NOMINAL_UA = 38.0
CALIBRATION_DB = 10.8193


@pytest.fixture(scope="module")
def windows():
    """Return the committed windows."""
    found = procedure.load_windows()
    print(f"committed windows: threshold {found.threshold_db:.4f} dB, imon {found.imon_low_ua:.4f} to {found.imon_high_ua:.4f} uA")
    return found


@pytest.fixture(scope="module")
def calibration():
    """Return the committed calibration constant."""
    return procedure.read_calibration()


def step_for(reading_db, calibration_db):
    """Return the detector step that reads reading_db, inverting 10 log10(step / 1 V) + calibration - Pin."""
    return 10.0 ** ((reading_db - calibration_db + procedure.PIN_DBM) / 10.0)


def part_readings(gain_db, temperature, windows, calibration_db):
    """Return the tone-off and tone-on readings the tester sees for a true gain at temperature, by the fit."""
    reading = gain_db + windows.error_db(temperature)
    return OFF_V, OFF_V + step_for(reading, calibration_db)


# Gain and imon

@pytest.mark.parametrize("temperature", [-40.0, 27.0, 85.0])
def test_seven_db_part_rejected(windows, calibration, temperature):
    print(f"judging a part of 7 dB true S21 at {temperature:g} C")
    off, on = part_readings(7.0, temperature, windows, calibration)
    verdict = procedure.judge(off, on, NOMINAL_UA, temperature, windows, calibration)
    print(f"corrected gain {verdict.corrected_db:.4f} dB, reasons {verdict.reasons}")
    assert verdict.corrected_db == pytest.approx(7.0, abs=1e-9)
    assert not verdict.passed
    assert any("under the" in reason for reason in verdict.reasons)


@pytest.mark.parametrize("temperature", [-40.0, 27.0, 85.0])
def test_band_edge_part_rejected(windows, calibration, temperature):
    print(f"judging a part that reads 9 dB at 2.45 GHz and has 7.5 dB at a band edge, at {temperature:g} C")
    print(f"the threshold is {windows.threshold_db:.4f} dB, so the part is rejected only if it exceeds 9 dB")
    off, on = part_readings(9.0, temperature, windows, calibration)
    verdict = procedure.judge(off, on, NOMINAL_UA, temperature, windows, calibration)
    print(f"corrected gain {verdict.corrected_db:.4f} dB, passed {verdict.passed}")
    assert not verdict.passed, f"a part with 7.5 dB at a band edge passes, the threshold {windows.threshold_db:.4f} dB lies under 9 dB"


@pytest.mark.parametrize("temperature", [-40.0, 27.0, 85.0])
def test_gain_threshold_edge(windows, calibration, temperature):
    print(f"judging good parts at the gain threshold and 0.001 dB under it, at {temperature:g} C")
    off, on = part_readings(windows.threshold_db + 1e-9, temperature, windows, calibration)
    assert procedure.judge(off, on, NOMINAL_UA, temperature, windows, calibration).passed
    off, on = part_readings(windows.threshold_db - 1e-3, temperature, windows, calibration)
    verdict = procedure.judge(off, on, NOMINAL_UA, temperature, windows, calibration)
    assert verdict.reasons == [f"the corrected gain {verdict.corrected_db:.4f} dB is under the {windows.threshold_db:.4f} dB threshold"]


@pytest.mark.parametrize("edge, outside", [("imon_low_ua", -0.01), ("imon_high_ua", 0.01)])
def test_imon_edges(windows, calibration, edge, outside):
    current = getattr(windows, edge)
    print(f"judging a good part with imon at {current:.4f} uA and {current + outside:.4f} uA")
    off, on = part_readings(12.0, 27.0, windows, calibration)
    assert procedure.judge(off, on, current, 27.0, windows, calibration).passed
    verdict = procedure.judge(off, on, current + outside, 27.0, windows, calibration)
    assert not verdict.passed
    assert len(verdict.reasons) == 1 and "imon" in verdict.reasons[0]


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_replica_ratio_rejected(windows, calibration, factor):
    print(f"judging a good part whose replica runs at {factor:g} times its ratio")
    off, on = part_readings(12.0, 27.0, windows, calibration)
    assert not procedure.judge(off, on, factor * NOMINAL_UA, 27.0, windows, calibration).passed


def test_stale_calibration_fails(windows, calibration):
    print("judging a good part with a calibration the windows were not derived at")
    off, on = part_readings(12.0, 27.0, windows, calibration + 0.5)
    verdict = procedure.judge(off, on, NOMINAL_UA, 27.0, windows, calibration + 0.5)
    assert not verdict.passed
    assert "run make windows" in verdict.reasons[0]


# Bad readings

@pytest.mark.parametrize(
    "off, on, imon, temperature, reason",
    [
        (None, 0.35, 38, 27, "tone-off det_out reading is missing"),
        (0.34, None, 38, 27, "tone-on det_out reading is missing"),
        (0.34, 0.35, None, 27, "imon reading is missing"),
        (0.34, 0.35, 38, None, "temperature reading is missing"),
        (0.35, 0.34, 38, 27, "not positive"),
        (0.34, 0.34, 38, 27, "not positive"),
        (0.34, 0.35, -38, 27, "imon reading is -38 uA, not positive"),
        (0.34, 0.35, 0, 27, "imon reading is 0 uA, not positive"),
        (0.34, float("nan"), 38, 27, "not a finite number"),
        (0.34, 0.35, float("inf"), 27, "not a finite number"),
        ("0.34", "0.35x", 38, 27, "'0.35x' is not a number"),
        ("0.34", "nan", 38, 27, "'nan' is not a number"),
        ("", "0.35", 38, 27, "'' is not a number"),
        (0.34, 0.35, "thirty", 27, "'thirty' is not a number"),
        (0.34, 0.35, 38, 125, "outside -40 to 85 C"),
        (0.34, 0.35, 38, True, "not a finite number"),
    ],
)
def test_bad_reading_refused(windows, calibration, off, on, imon, temperature, reason):
    print(f"judging off {off!r}, on {on!r}, imon {imon!r}, temperature {temperature!r}")
    with pytest.raises(procedure.InputError, match=reason):
        procedure.judge(off, on, imon, temperature, windows, calibration)


def run_command(arguments, capsys):
    """Run the command line in this process and return its status and output."""
    # Empty the capture first, so that only this run's lines are judged
    capsys.readouterr()
    status = command.main(arguments)
    output = capsys.readouterr().out
    print("ran python3 -m tester", " ".join(arguments), f"with status {status}")
    print(output)
    return status, output


def test_command_pass_and_fail(windows, calibration, capsys):
    print("checking the command line's verdicts and statuses")
    off, on = part_readings(12.0, 27.0, windows, calibration)
    status, output = run_command(["--off", repr(off), "--on", repr(on), "--imon-ua", "38", "--temp", "27"], capsys)
    assert status == 0 and output.splitlines()[-1] == "PASS"
    assert "corrected gain 12.0000 dB" in output
    assert f"gain window at least {windows.threshold_db:.4f} dB" in output
    assert f"window {windows.imon_low_ua:.4f} to {windows.imon_high_ua:.4f} uA" in output
    off, on = part_readings(7.0, -40.0, windows, calibration)
    status, output = run_command(["--off", repr(off), "--on", repr(on), "--imon-ua", "76", "--temp", "-40"], capsys)
    assert status == 1 and "PASS" not in output
    assert "FAIL because the corrected gain 7.0000 dB" in output
    assert "FAIL because imon 76 uA is over" in output


@pytest.mark.parametrize(
    "arguments, reason",
    [
        (["--on", "0.35", "--imon-ua", "38", "--temp", "27"], "required: --off"),
        (["--off", "0.34", "--on", "0.35", "--imon-ua", "38"], "required: --temp"),
        (["--off", "0.35", "--on", "0.34", "--imon-ua", "38", "--temp", "27"], "not positive"),
        (["--off", "0.34", "--on", "0.35", "--imon-ua", "-5", "--temp", "27"], "not positive"),
        (["--off", "0.34", "--on", "inf", "--imon-ua", "38", "--temp", "27"], "not a number"),
        (["--off", "0.34", "--on", "0,35", "--imon-ua", "38", "--temp", "27"], "not a number"),
        (["--off", "0.34", "--on", "0.35", "--imon-ua", "38", "--temp", "hot"], "not a number"),
    ],
)
def test_command_bad_input(arguments, reason, capsys):
    status, output = run_command(arguments, capsys)
    assert status == 2
    assert output.startswith("Error: ") and reason in output
    assert "PASS" not in output


# Windows file

def committed_text():
    """Return the committed windows file's text."""
    return procedure.WINDOWS_FILE.read_text()


def garble(text, old, new):
    """Return text with one occurrence of old replaced by new."""
    assert text.count(old) == 1, old
    return text.replace(old, new)


def line_of(text, key):
    """Return the line that sets key."""
    return next(line for line in text.splitlines() if line.startswith(f"{key} = "))


WINDOWS_FAULTS = {
    "cut in half": (lambda text: text[: len(text) // 2], "cut off"),
    "cut before the end line": (lambda text: text[: text.rindex("#")], "cut off"),
    "cut mid-number": (lambda text: text[: text.rindex("high_ua = ") + 12] + "\n\n" + procedure.END_LINE + "\n", "imon high edge"),
    "empty": (lambda text: "", "does not begin"),
    "no generator line": (lambda text: text.split("\n", 1)[1], "does not begin"),
    "garbled number": (lambda text: garble(text, line_of(text, "low_ua"), "low_ua = 22.0.6"), "garbled"),
    "text for a number": (lambda text: garble(text, line_of(text, "low_ua"), 'low_ua = "low"'), "not a finite number"),
    "infinite number": (lambda text: garble(text, line_of(text, "slope_db"), "slope_db = inf"), "not a finite number"),
    "missing key": (lambda text: garble(text, line_of(text, "margin_ua") + "\n", ""), "lacks"),
    "unknown key": (lambda text: garble(text, "[imon]\n", "[imon]\nspare_ua = 1.0\n"), "unknown keys"),
    "missing section": (lambda text: garble(text, "[reading]\n", "[reading_old]\n"), "lacks sections"),
    "threshold edited": (lambda text: garble(text, line_of(text, "threshold_db"), "threshold_db = 7.5"), "parts' sum"),
    "window that passes 2x": (
        lambda text: garble(garble(text, line_of(text, "high_ua"), "high_ua = 80.0"), line_of(text, "spread_high_ua"), "spread_high_ua = 76.2"),
        "2 times its ratio",
    ),
    "quadratic with two coefficients": (lambda text: garble(text, 'form = "linear"', 'form = "quadratic"'), "not 3 coefficients"),
    "another tone power": (lambda text: garble(text, "pin_dbm = -30.0", "pin_dbm = -20.0"), "not the tester's"),
}


@pytest.mark.parametrize("fault", list(WINDOWS_FAULTS))
def test_broken_windows_refused(tmp_path, fault):
    print(f"reading a windows file with a fault, {fault}")
    change, reason = WINDOWS_FAULTS[fault]
    path = tmp_path / "windows.toml"
    path.write_text(change(committed_text()))
    with pytest.raises(procedure.WindowsError, match=reason):
        procedure.load_windows(path)


def test_command_refuses_broken_windows(tmp_path, monkeypatch, capsys):
    print("running the command line with a windows file cut in half")
    path = tmp_path / "windows.toml"
    path.write_text(committed_text()[:200])
    monkeypatch.setattr(procedure, "WINDOWS_FILE", path)
    status, output = run_command(["--off", "0.34", "--on", "0.3417", "--imon-ua", "38", "--temp", "27"], capsys)
    assert status == 2 and "cut off" in output and "PASS" not in output
    print("running the command line with no windows file")
    monkeypatch.setattr(procedure, "WINDOWS_FILE", tmp_path / "absent.toml")
    status, output = run_command(["--off", "0.34", "--on", "0.3417", "--imon-ua", "38", "--temp", "27"], capsys)
    assert status == 2 and "is missing" in output


@pytest.mark.parametrize(
    "text, reason",
    [
        ("* nothing here\n", "0 lines"),
        (".param calibration_db = 10.8\n.param calibration_db = 10.9\n", "2 lines"),
        (".param calibration_db = ten\n", "not a number"),
    ],
)
def test_broken_calibration_refused(tmp_path, text, reason):
    print(f"reading a calibration file {text!r}")
    path = tmp_path / "detector_calibration.spice"
    path.write_text(text)
    with pytest.raises(procedure.WindowsError, match=reason):
        procedure.read_calibration(path)


def test_committed_header(windows):
    print("checking the committed windows name their generator and their runs")
    lines = committed_text().splitlines()
    assert "generated by tester/derive.py" in lines[0] and "Do not edit" in lines[0]
    assert any("commit" in line for line in lines[1:6])
    assert windows.form == "linear" and len(windows.coefficients_db) == 2


# Derivation on hand-made runs

CORNERS = {"cold": -40.0, "typical": 27.0, "hot": 85.0}
ERROR_CONSTANT, ERROR_SLOPE = 0.5, -0.01


def write_detector_run(folder, temperature, s21_db, error_db, replica_ua):
    """Write one detector run whose gain reading is s21_db + error_db."""
    folder.mkdir(parents=True)
    reading = s21_db + error_db
    step = step_for(reading, CALIBRATION_DB)
    time = np.linspace(0.0, 400e-9, 801)
    write_wrdata(folder / "detector.dat", "time", time, [("v(det_out)", np.where(time < 200e-9, OFF_V, OFF_V + step))])
    settings = {"off_start": "40e-9", "off_end": "110e-9", "on_start": "270e-9", "on_end": "350e-9", "pin_dbm": "-30",
                "s21_db": repr(s21_db), "calibration_db": repr(CALIBRATION_DB)}
    write_settings(folder / "detector.txt", settings)
    (folder / "run.sp").write_text(f"* hand-made run\n.temp {temperature:g}\n.end\n")
    (folder / "run.log").write_text(f"replica_ua = {replica_ua!r}\n")
    (folder / "post.log").write_text(f"gain_read_db = {reading:.6g}\n")


def write_sparam_run(folder, band_db):
    """Write one S-parameter run with S21 in dB given at 2.3, 2.4, 2.42, 2.45, 2.4835 and 2.6 GHz."""
    folder.mkdir(parents=True)
    frequency = np.array([2.3e9, 2.4e9, 2.42e9, 2.45e9, 2.4835e9, 2.6e9])
    s21 = 10.0 ** (np.array(band_db) / 20.0) * np.exp(1j * 0.3)
    small = np.full(len(frequency), 0.1 + 0.0j)
    write_wrdata(folder / "sparam.dat", "frequency", frequency, [("S_1_1", small), ("S_2_1", s21), ("S_1_2", small * 0.01), ("S_2_2", small)])
    (folder / "post.log").write_text(f"s21_min_db = {min(band_db[1:5]):.6g}\n")


def hand_made_runs(root, seeds=(("1", 0.05, 30.0), ("2", -0.02, 45.0))):
    """Write corners on the line error = 0.5 - 0.01 T, two seeds off it, and sweeps with known slopes."""
    spec = root / "spec"
    for name, temperature in CORNERS.items():
        write_detector_run(spec / "detector" / name, temperature, 12.0, ERROR_CONSTANT + ERROR_SLOPE * temperature, 38.0)
    for number, offset, replica in seeds:
        error = ERROR_CONSTANT + ERROR_SLOPE * 27.0 + offset
        write_detector_run(spec / "detector" / f"typical_sample_{number}", 27.0, 12.5, error, replica)
    # Give cold the worst slope, 12.0 dB at 2.45 GHz against 11.6 dB at the upper band edge
    write_sparam_run(spec / "sparam" / "cold", [11.0, 11.9, 11.95, 12.0, 11.6, 10.0])
    write_sparam_run(spec / "sparam" / "typical", [11.0, 12.1, 12.15, 12.2, 12.0, 10.0])
    write_sparam_run(spec / "sparam" / "hot", [11.0, 11.8, 11.85, 11.9, 11.75, 10.0])
    return [(spec, "0123abc", "2026-12-24")]


def derive_hand_made(sources, samples=2):
    """Run the derivation on hand-made runs."""
    return derive.derive(sources, CORNERS, "typical", samples, 8.0, CALIBRATION_DB)


def test_derivation_hand_worked(tmp_path):
    print("deriving windows from hand-made runs on a known line, with known slopes and currents")
    values = derive_hand_made(hand_made_runs(tmp_path))
    print(values)
    # Fit through the three corners on the line
    assert values["temperature"]["form"] == "linear"
    assert values["temperature"]["coefficients_db"] == pytest.approx([ERROR_CONSTANT, ERROR_SLOPE], abs=1e-5)
    assert (values["temperature"]["low_c"], values["temperature"]["high_c"]) == (-40.0, 85.0)
    # Take the seed 0.05 dB off the line as the worst remaining error, and cold's 0.4 dB slope
    assert values["gain"]["remaining_error_db"] == pytest.approx(0.05, abs=1e-5)
    assert values["gain"]["remaining_error_run"] == "typical_sample_1"
    assert values["gain"]["slope_db"] == pytest.approx(0.4, abs=1e-6)
    assert values["gain"]["slope_run"] == "cold"
    assert values["gain"]["threshold_db"] == pytest.approx(8.45, abs=1e-5)
    # Widen the 30 to 45 uA spread by 3.8 uA
    assert values["imon"]["low_ua"] == pytest.approx(26.2, abs=1e-12)
    assert values["imon"]["high_ua"] == pytest.approx(48.8, abs=1e-12)
    # Write the file and read it back with the procedure
    path = tmp_path / "windows.toml"
    derive.write_windows(values, [(tmp_path / "spec", "0123abc", "2026-12-24")], path)
    text = path.read_text()
    assert "generated by tester/derive.py" in text.splitlines()[0]
    assert f"{tmp_path / 'spec'}, commit 0123abc, 2026-12-24" in text
    windows = procedure.load_windows(path)
    assert windows.threshold_db == pytest.approx(8.45, abs=1e-5)
    assert windows.error_db(27.0) == pytest.approx(0.23, abs=1e-5)


def test_fit_through_known_points():
    print("fitting a line through (-40, 0.9), (27, 0.23) and (85, -0.35) with a point on each side of it")
    runs = [derive.DetectorRun(f"run{index}", None, temperature, CALIBRATION_DB, 0.0, error, 38.0)
            for index, (temperature, error) in enumerate([(-40, 1.0), (-40, 0.8), (27, 0.23), (85, -0.35)])]
    assert derive.fit_temperature(runs) == pytest.approx((0.5, -0.01), abs=1e-12)


@pytest.mark.parametrize("replica, factor", [(73.0, "2"), (22.0, "0.5")])
def test_derivation_refuses_window_passing_fault(tmp_path, replica, factor):
    print(f"deriving windows with a seed at {replica} uA, which would widen the window over {factor} times the ratio")
    sources = hand_made_runs(tmp_path, seeds=(("1", 0.0, 38.0), ("2", 0.0, replica)))
    with pytest.raises(derive.DeriveError, match=f"pass a replica at {factor} times its ratio"):
        derive_hand_made(sources)


RUN_FAULTS = {
    "missing folder": (lambda spec: None, "does not exist"),
    "missing corner": (lambda spec: __import__("shutil").rmtree(spec / "detector" / "hot"), "no run folder holds detector/hot"),
    "missing seed": (lambda spec: __import__("shutil").rmtree(spec / "detector" / "typical_sample_2"), "typical_sample_2"),
    "missing sweep": (lambda spec: (spec / "sparam" / "cold" / "sparam.dat").unlink(), "sparam.dat is missing"),
    "missing post.log": (lambda spec: (spec / "detector" / "cold" / "post.log").unlink(), "post.log is missing"),
    "missing run.sp": (lambda spec: (spec / "detector" / "hot" / "run.sp").unlink(), "run.sp is missing"),
    "garbled replica": (lambda spec: (spec / "detector" / "hot" / "run.log").write_text("replica_ua = 3x8\n"), "not a number"),
    "replica printed twice": (lambda spec: (spec / "detector" / "hot" / "run.log").write_text("replica_ua = 38\nreplica_ua = 38\n"), "2 times"),
    "garbled S21": (lambda spec: (spec / "detector" / "hot" / "detector.txt").write_text(
        (spec / "detector" / "hot" / "detector.txt").read_text().replace("s21_db 12.0", "s21_db twelve")), "not a key and a number"),
    "stale post.log": (lambda spec: (spec / "detector" / "cold" / "post.log").write_text("gain_read_db = 11.5\n"), "printed a gain reading"),
    "wrong temperature": (lambda spec: (spec / "detector" / "hot" / "run.sp").write_text(".temp 25\n"), "ran at 25 C"),
    "garbled temperature": (lambda spec: (spec / "detector" / "hot" / "run.sp").write_text(".temp warm\n"), "not a number"),
    "garbled sweep": (lambda spec: (spec / "sparam" / "hot" / "sparam.dat").write_text(" frequency S_2_1 S_2_1\n 2.45e9 1 x\n"), "not a number"),
}


@pytest.mark.parametrize("fault", list(RUN_FAULTS))
def test_derivation_refuses_broken_runs(tmp_path, fault):
    print(f"deriving windows from hand-made runs with a fault, {fault}")
    change, reason = RUN_FAULTS[fault]
    sources = hand_made_runs(tmp_path)
    if fault == "missing folder":
        sources.append((tmp_path / "absent", "0123abc", "2026-12-24"))
    else:
        change(sources[0][0])
    with pytest.raises((derive.DeriveError, MeasureError), match=reason):
        derive_hand_made(sources)


def test_derivation_refuses_disagreeing_duplicates(tmp_path):
    print("deriving windows from two folders whose runs of cold disagree")
    sources = hand_made_runs(tmp_path / "first") + hand_made_runs(tmp_path / "second")
    write_settings(sources[1][0] / "detector" / "cold" / "detector.txt", {
        "off_start": "40e-9", "off_end": "110e-9", "on_start": "270e-9", "on_end": "350e-9", "pin_dbm": "-30",
        "s21_db": "12.1", "calibration_db": repr(CALIBRATION_DB)})
    (sources[1][0] / "detector" / "cold" / "post.log").write_text(f"gain_read_db = {12.0 + ERROR_CONSTANT - 40 * ERROR_SLOPE:.6g}\n")
    with pytest.raises(derive.DeriveError, match="disagree on s21_db"):
        derive_hand_made(sources)


def test_derivation_refuses_other_calibration(tmp_path):
    print("deriving windows from runs read with another calibration than the bench's")
    with pytest.raises(derive.DeriveError, match="read with calibration"):
        derive.derive(hand_made_runs(tmp_path), CORNERS, "typical", 2, 8.0, CALIBRATION_DB + 1.0)


def test_generator_command_refuses_missing_folder(tmp_path, capsys):
    print("running the generator on a run folder that does not exist")
    output = tmp_path / "windows.toml"
    capsys.readouterr()
    status = derive.main(["--run", str(tmp_path / "absent"), "55fe3cb", "2026-12-24", "--output", str(output)])
    printed = capsys.readouterr().out
    print(printed)
    assert status == 1 and "Error: the run folder" in printed and "does not exist" in printed
    assert not output.exists()


def test_reading_error_is_finite(windows):
    print("checking the committed fit is finite over its temperature range")
    for temperature in np.linspace(windows.low_c, windows.high_c, 11):
        assert math.isfinite(windows.error_db(temperature))
