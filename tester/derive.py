"""Tester window generator."""

import argparse
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure import detector, sparam  # noqa: E402
from measure.reading import gain_read_db  # noqa: E402
from measure.report import MeasureError  # noqa: E402
from measure.settings import read_settings  # noqa: E402
from measure.wrdata import NUMBER, read_wrdata  # noqa: E402
from tester import procedure  # noqa: E402

CONFIGURATION = "design/crossings.toml"
OUTPUT = ROOT / "tester" / "windows.toml"
TYPICAL = "tt"
LIMIT_ROW = "s21"
SAMPLES_ROW = "tester_accepts"
TONE_HZ = 2.45e9
# The replica is a 1:100 copy of the 3.8 mA core current
NOMINAL_UA = 38.0
# Widen the observed imon spread by 3.8 uA, a tenth of the nominal current, on each side, for seeds
# beyond the twenty drawn and for the meter, while a replica at 1:50 or 1:200 still falls outside
MARGIN_UA = 3.8
FAULT_FACTORS = (0.5, 2.0)
# A printed figure carries six significant digits
PRINTED_TOLERANCE_DB = 1e-3
PRINTED_TOLERANCE_UA = 1e-3
# Two runs of one corner from the same design must agree to rounding
DUPLICATE_TOLERANCE = 1e-9
COMMIT = re.compile(r"[0-9a-f]{7,40}")
TEMPERATURE = re.compile(r"^\.temp\s+(\S+)\s*$", re.MULTILINE)


class DeriveError(Exception):
    """A run or a window that the generator refuses."""


@dataclass
class DetectorRun:
    """One detector run, its temperature, its reading and S21 at 2.45 GHz and its replica current."""

    name: str
    folder: Path
    temperature_c: float
    calibration_db: float
    s21_db: float
    reading_db: float
    replica_ua: float

    @property
    def error_db(self):
        """Return the reading error, gain read less S21 at 2.45 GHz."""
        return self.reading_db - self.s21_db


@dataclass
class SparamRun:
    """One S-parameter run, its S21 at 2.45 GHz and its least S21 in band."""

    name: str
    folder: Path
    tone_db: float
    least_db: float
    least_ghz: float

    @property
    def slope_db(self):
        """Return S21 at 2.45 GHz less the least S21 in band."""
        return self.tone_db - self.least_db


def say(text):
    """Print one progress line."""
    print(f"derive: {text}", flush=True)


def number(text, what):
    """Return text as a finite float, refusing anything else."""
    if NUMBER.fullmatch(text) is None or not math.isfinite(float(text)):
        raise DeriveError(f"{what} is {text!r}, not a number")
    return float(text)


def require_file(path):
    """Return path, refusing a missing file."""
    if not path.is_file():
        raise DeriveError(f"{path} is missing")
    return path


def printed_figure(path, name):
    """Return the one figure `name = value` that a log printed."""
    pattern = re.compile(rf"^{re.escape(name)} = (\S+)\s*$", re.MULTILINE)
    # Take exactly one figure
    found = pattern.findall(require_file(path).read_text(encoding="utf-8", errors="replace"))
    if len(found) != 1:
        raise DeriveError(f"{path} prints {name} {len(found)} times where once was expected")
    return number(found[0], f"{name} in {path}")


def run_temperature(folder):
    """Return the temperature that the run's deck set with .temp."""
    path = require_file(folder / "run.sp")
    found = TEMPERATURE.findall(path.read_text(encoding="utf-8", errors="replace"))
    if len(found) != 1:
        raise DeriveError(f"{path} sets .temp {len(found)} times where once was expected")
    return number(found[0], f".temp in {path}")


def read_detector_run(name, folder):
    """Read one detector run, recomputing its gain reading from detector.dat."""
    # Read the settings
    path = require_file(folder / detector.SETTINGS_FILE)
    names = {line.split()[0].lower() for line in path.read_text(encoding="ascii", errors="replace").splitlines() if line.split()}
    keys = detector.KEYS if "replica_ua" in names else detector.TONE_KEYS
    settings = read_settings(path, keys)
    if settings["pin_dbm"] != procedure.PIN_DBM:
        raise DeriveError(f"{path} gives a tone of {settings['pin_dbm']:g} dBm, not the tester's {procedure.PIN_DBM:g} dBm")
    # Recompute and compare the reading
    off, on = detector.tone_means(folder, settings)
    reading = float(gain_read_db(on - off, settings["calibration_db"], settings["pin_dbm"]))
    printed = printed_figure(folder / "post.log", "gain_read_db")
    if abs(printed - reading) > PRINTED_TOLERANCE_DB:
        raise DeriveError(f"{folder} printed a gain reading of {printed} dB where detector.dat gives {reading:.6g} dB")
    # Take the printed replica current
    replica = printed_figure(folder / "run.log", "replica_ua")
    if "replica_ua" in settings and abs(settings["replica_ua"] - replica) > PRINTED_TOLERANCE_UA:
        raise DeriveError(f"{folder} prints replica_ua {replica} uA in run.log and {settings['replica_ua']} uA in {path.name}")
    return DetectorRun(name, folder, run_temperature(folder), settings["calibration_db"], settings["s21_db"], reading, replica)


def read_sparam_run(name, folder):
    """Read one S-parameter run's S21 at 2.45 GHz and its least S21 over 2.400 to 2.4835 GHz."""
    table = read_wrdata(require_file(folder / sparam.FILE))
    table.require_scale("frequency")
    order = np.argsort(table.scale)
    frequency = table.scale[order]
    s21_db = sparam.decibels(abs(table.complex("S_2_1")[order]))
    # Check band and tone points
    band = sparam.band_mask(frequency)
    if np.count_nonzero(band) < sparam.MINIMUM_BAND_POINTS:
        raise DeriveError(f"{folder / sparam.FILE} has fewer than {sparam.MINIMUM_BAND_POINTS} points from 2.400 to 2.4835 GHz")
    if not frequency[0] <= TONE_HZ <= frequency[-1]:
        raise DeriveError(f"{folder / sparam.FILE} does not reach 2.45 GHz")
    if np.any(np.diff(frequency) == 0):
        raise DeriveError(f"{folder / sparam.FILE} repeats a frequency")
    tone = float(np.interp(TONE_HZ, frequency, s21_db))
    least = int(np.argmin(s21_db[band]))
    # Compare the printed least S21
    printed = printed_figure(folder / "post.log", "s21_min_db")
    if abs(printed - s21_db[band][least]) > PRINTED_TOLERANCE_DB:
        raise DeriveError(f"{folder} printed s21_min_db {printed} dB where sparam.dat gives {s21_db[band][least]:.6g} dB")
    return SparamRun(name, folder, tone, float(s21_db[band][least]), float(frequency[band][least] / 1e9))


def find_run(bench, name, sources):
    """Return the folders that hold bench/name among the run folders, refusing none."""
    found = [source / bench / name for source, _, _ in sources if (source / bench / name).is_dir()]
    if not found:
        raise DeriveError(f"no run folder holds {bench}/{name}")
    return found


def agree(first, other, fields):
    """Refuse two runs of one corner that disagree, because they would come from different designs."""
    for field in fields:
        if abs(getattr(first, field) - getattr(other, field)) > DUPLICATE_TOLERANCE:
            raise DeriveError(f"{first.folder} and {other.folder} disagree on {field}, {getattr(first, field)} against {getattr(other, field)}")


def collect(sources, corners, typical, samples):
    """Read every corner's detector and sparam run and the seeds' detector runs."""
    detector_runs, sparam_runs, seed_runs = {}, {}, {}
    for name, temperature in corners.items():
        # Read every copy of the corner
        runs = [read_detector_run(name, folder) for folder in find_run("detector", name, sources)]
        for other in runs[1:]:
            agree(runs[0], other, ("temperature_c", "s21_db", "reading_db", "replica_ua"))
        detector_runs[name] = runs[0]
        sweeps = [read_sparam_run(name, folder) for folder in find_run("sparam", name, sources)]
        for other in sweeps[1:]:
            agree(sweeps[0], other, ("tone_db", "least_db"))
        sparam_runs[name] = sweeps[0]
        say(f"{name} at {temperature:g} C, reading error {runs[0].error_db:+.4f} dB, slope {sweeps[0].slope_db:.4f} dB, imon {runs[0].replica_ua:.4f} uA, from {len(runs)} detector and {len(sweeps)} sparam runs")
    # Read the seeds at typical
    for seed in range(1, samples + 1):
        name = f"{typical}_sample_{seed}"
        runs = [read_detector_run(name, folder) for folder in find_run("detector", name, sources)]
        for other in runs[1:]:
            agree(runs[0], other, ("temperature_c", "s21_db", "reading_db", "replica_ua"))
        seed_runs[name] = runs[0]
        say(f"{name}, reading error {runs[0].error_db:+.4f} dB, imon {runs[0].replica_ua:.4f} uA")
    # Check each run's temperature
    for name, run in list(detector_runs.items()) + list(seed_runs.items()):
        expected = corners[typical] if name in seed_runs else corners[name]
        if run.temperature_c != expected:
            raise DeriveError(f"{run.folder} ran at {run.temperature_c:g} C where its corner is at {expected:g} C")
    return detector_runs, sparam_runs, seed_runs


def fit_temperature(runs):
    """Return the linear least-squares fit of reading error on temperature, constant coefficient first."""
    temperature = np.array([run.temperature_c for run in runs])
    error = np.array([run.error_db for run in runs])
    if len(set(temperature.tolist())) < 2:
        raise DeriveError("the corner runs hold fewer than two temperatures, so no temperature fit can be made")
    # Fit a line, not a quadratic, because the runs hold only three temperatures (-40, 27 and 85 C), where a
    # quadratic passes through each temperature's mean and reads the corner mix as curvature
    slope, constant = np.polyfit(temperature, error, 1)
    return (float(constant), float(slope))


def expected_error(coefficients, temperature):
    """Return the fit's reading error at temperature."""
    return sum(coefficient * temperature**power for power, coefficient in enumerate(coefficients))


def derive(sources, corners, typical, samples, limit_db, calibration_db):
    """Return the windows from the runs as the values that windows.toml holds."""
    # Check the run folders
    for source, commit, date in sources:
        if not source.is_dir():
            raise DeriveError(f"the run folder {source} does not exist")
        if not (source / "detector").is_dir() and not (source / "sparam").is_dir():
            raise DeriveError(f"the run folder {source} holds neither detector nor sparam runs")
        if COMMIT.fullmatch(commit) is None:
            raise DeriveError(f"{commit!r} is not a commit")
        if not date.strip():
            raise DeriveError(f"the run folder {source} has no date")
    if typical not in corners:
        raise DeriveError(f"the typical corner {typical} is not among the corners")
    detector_runs, sparam_runs, seed_runs = collect(sources, corners, typical, samples)
    every_run = list(detector_runs.values()) + list(seed_runs.values())
    # Refuse another calibration
    for run in every_run:
        if abs(run.calibration_db - calibration_db) > procedure.CALIBRATION_TOLERANCE:
            raise DeriveError(f"{run.folder} read with calibration {run.calibration_db} dB where the bench holds {calibration_db} dB")
    # Fit over nominal corners
    coefficients = fit_temperature(list(detector_runs.values()))
    say(f"linear fit, reading error {coefficients[0]:+.6f} dB {coefficients[1]:+.7f} dB/C x T")
    # Find the worst remaining error
    remaining = {run.name: run.error_db - expected_error(coefficients, run.temperature_c) for run in every_run}
    for name, value in remaining.items():
        say(f"{name}, remaining error {value:+.4f} dB")
    remaining_run = max(remaining, key=lambda name: abs(remaining[name]))
    # Find the worst in-band slope
    slope_run = max(sparam_runs, key=lambda name: sparam_runs[name].slope_db)
    slope = sparam_runs[slope_run]
    if slope.slope_db < 0:
        raise DeriveError(f"{slope.folder} gives a negative slope, which the least over the band cannot give")
    say(f"worst remaining error {abs(remaining[remaining_run]):.4f} dB at {remaining_run}")
    say(f"worst slope {slope.slope_db:.4f} dB at {slope_run}, S21 {slope.tone_db:.4f} dB at 2.45 GHz and {slope.least_db:.4f} dB at {slope.least_ghz:.6g} GHz")
    # Place the imon window
    replica = {run.name: run.replica_ua for run in every_run}
    spread_low, spread_high = min(replica.values()), max(replica.values())
    low, high = spread_low - MARGIN_UA, spread_high + MARGIN_UA
    say(f"imon spread {spread_low:.4f} to {spread_high:.4f} uA, window {low:.4f} to {high:.4f} uA")
    for factor in FAULT_FACTORS:
        current = factor * NOMINAL_UA
        if low <= current <= high:
            raise DeriveError(f"refusing windows that pass a replica at {factor:g} times its ratio: {current:g} uA lies inside {low:.4f} to {high:.4f} uA")
        say(f"a replica at {factor:g} times its ratio reads {current:g} uA, outside the window")
    temperatures = [run.temperature_c for run in detector_runs.values()]
    return {
        "reading": {"calibration_db": calibration_db, "pin_dbm": procedure.PIN_DBM},
        "temperature": {"form": "linear", "coefficients_db": list(coefficients), "low_c": min(temperatures), "high_c": max(temperatures)},
        "gain": {
            "limit_db": limit_db,
            "remaining_error_db": abs(remaining[remaining_run]),
            "remaining_error_run": remaining_run,
            "slope_db": slope.slope_db,
            "slope_run": slope_run,
            "threshold_db": limit_db + abs(remaining[remaining_run]) + slope.slope_db,
        },
        "imon": {"nominal_ua": NOMINAL_UA, "margin_ua": MARGIN_UA, "spread_low_ua": spread_low, "spread_high_ua": spread_high, "low_ua": low, "high_ua": high},
    }


def toml_value(value):
    """Return one value written as TOML."""
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    return repr(float(value))


def windows_text(values, sources):
    """Return the text of windows.toml, its header naming the generator and the runs."""
    # Name the generator and runs
    lines = [
        "# Tester windows, generated by tester/derive.py (make windows). Do not edit this file by hand, run make windows.",
        "# Derived from these runs, each a folder, the commit it ran and the date",
    ]
    lines += [f"#   {source}, commit {commit}, {date}" for source, commit, date in sources]
    lines.append("# The tester reads these windows with tester/procedure.py.")
    # Write each section
    for section, table in values.items():
        lines += ["", f"[{section}]"]
        lines += [f"{key} = {toml_value(value)}" for key, value in table.items()]
    lines += ["", procedure.END_LINE]
    return "\n".join(lines) + "\n"


def write_windows(values, sources, path):
    """Write windows.toml, then read it back with the procedure's own reader."""
    path = Path(path)
    draft = path.with_name(path.name + ".draft")
    draft.write_text(windows_text(values, sources))
    # Read the draft back, so that a file the procedure would refuse never replaces the committed one
    try:
        procedure.load_windows(draft)
    except procedure.TesterError as error:
        draft.unlink()
        raise DeriveError(f"the procedure refuses the windows just written: {error}") from None
    draft.replace(path)


def read_configuration(path, corners, rows):
    """Gather the corners with their temperatures and the spec rows of one configuration, its includes first."""
    # Read the includes first
    table = tomllib.loads(require_file(path).read_text())
    included = table.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        read_configuration(ROOT / name, corners, rows)
    for corner in table.get("corner", []):
        corners[corner["name"]] = float(corner["temp"])
    for row in table.get("spec", []):
        rows[row["name"]] = row


def project_settings(configuration=CONFIGURATION):
    """Return the corners with their temperatures, the S21 limit and the tester row's seed count."""
    corners, rows = {}, {}
    read_configuration(ROOT / configuration, corners, rows)
    for name in (LIMIT_ROW, SAMPLES_ROW):
        if name not in rows:
            raise DeriveError(f"{configuration} and its includes hold no spec row {name}")
    return corners, float(rows[LIMIT_ROW]["min"]), int(rows[SAMPLES_ROW]["samples"])


def main(arguments=None):
    """Derive the windows from the runs and write them, or print one Error line and exit 1."""
    parser = argparse.ArgumentParser(description="Derive the tester's windows from corner, crossing and seed runs.")
    parser.add_argument("--run", nargs=3, action="append", required=True, metavar=("FOLDER", "COMMIT", "DATE"),
                        help="a spec folder holding detector/ and sparam/ runs, the commit it ran and the date")
    parser.add_argument("--output", default=str(OUTPUT), help="windows file to write")
    options = parser.parse_args(arguments)
    sources = [(Path(folder), commit, date) for folder, commit, date in options.run]
    # Derive, then write
    try:
        corners, limit_db, samples = project_settings()
        say(f"{len(corners)} corners from {CONFIGURATION} and its includes, {samples} seeds at {TYPICAL}, S21 limit {limit_db:g} dB")
        calibration_db = procedure.read_calibration()
        values = derive(sources, corners, TYPICAL, samples, limit_db, calibration_db)
        write_windows(values, sources, options.output)
    except (DeriveError, MeasureError, procedure.TesterError) as error:
        print(f"Error: {error}", flush=True)
        return 1
    say(f"threshold {values['gain']['threshold_db']:.4f} dB, imon {values['imon']['low_ua']:.4f} to {values['imon']['high_ua']:.4f} uA")
    say(f"wrote {options.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
