"""Measurement command line tests."""

import numpy as np
import pytest

from test_measure_files import assert_refused, figures_of, run_measure, wrdata_text, write_settings, write_wrdata

GHZ = 1e9


def sparam_text():
    """Return a good sparam.dat, 0.1 to 10 GHz with five points in the band."""
    frequency = np.concatenate((np.linspace(0.1, 10, 34) * GHZ, [2.40e9, 2.42e9, 2.44e9, 2.46e9, 2.4835e9]))
    frequency.sort()
    ramp = frequency / (10 * GHZ)
    vectors = [
        ("S_1_1", (0.2 + 0.3 * ramp) * np.exp(-1j * ramp * 3)),
        ("S_2_1", (4.0 - 2.0 * ramp) * np.exp(-1j * ramp * 5)),
        ("S_1_2", (0.02 + 0.05 * ramp) * np.exp(1j * ramp)),
        ("S_2_2", (0.3 + 0.2 * ramp) * np.exp(-2j * ramp)),
    ]
    return wrdata_text("frequency", frequency, vectors)


def test_good_sparam(tmp_path):
    print("measuring a good sweep, by --dir and by SIGNOFF_DIR")
    (tmp_path / "sparam.dat").write_text(sparam_text())
    (tmp_path / "sparam_low.dat").write_text(sparam_text())
    (tmp_path / "sparam_wide.dat").write_text(sparam_text())
    found = figures_of(run_measure("sparam", tmp_path))
    assert list(found) == ["s21_min_db", "s11_max_db", "k_min", "delta_max", "s22_max", "s22_band_max_db", "s21_peak_ghz"]
    assert figures_of(run_measure("sparam", None, SIGNOFF_DIR=str(tmp_path))) == found


def replace_line(text, number, change):
    """Return text with one line changed."""
    lines = text.split("\n")
    lines[number] = change(lines[number])
    return "\n".join(lines)


def drop_last_column(line):
    """Return a line without its last column."""
    return " ".join(line.split()[:-1])


SPARAM_FAULTS = {
    "cut mid-row": (lambda text: text[: text.rindex("\n", 0, -1) + 40], "does not end with a newline"),
    "cut at a row": (lambda text: text[: text.index("\n", len(text) // 2) + 1], "misses part of 0.1 to 10 GHz"),
    "short row": (lambda text: replace_line(text, 9, drop_last_column), "line 10 has 8 columns"),
    "long row": (lambda text: replace_line(text, 12, lambda line: line + " 1.0e-01"), "line 13 has 10 columns"),
    "garbled number": (lambda text: replace_line(text, 5, lambda line: line.replace("e-01", "e-0l", 1)), "not a number"),
    "warning line": (lambda text: replace_line(text, 3, lambda line: "Warning: singular matrix\n" + line), "line 4 has 3 columns"),
    "nan": (lambda text: replace_line(text, 7, lambda line: line.replace(line.split()[3], "nan", 1)), "'nan', which is not a number"),
    "missing column": (lambda text: "\n".join(drop_last_column(drop_last_column(line)) for line in text.split("\n")), "no column S_2_2"),
    "header only": (lambda text: text.split("\n")[0] + "\n", "no rows"),
    "no header": (lambda text: text.split("\n", 1)[1], "header of vector names"),
    "empty": (lambda text: "", "empty"),
}


@pytest.mark.parametrize("fault", list(SPARAM_FAULTS))
def test_broken_sparam(tmp_path, fault):
    print(f"measuring a sweep with a fault, {fault}")
    change, reason = SPARAM_FAULTS[fault]
    # Break both sweeps alike, so that the fault is found whichever file is read first
    (tmp_path / "sparam.dat").write_text(change(sparam_text()))
    (tmp_path / "sparam_low.dat").write_text(change(sparam_text()))
    (tmp_path / "sparam_wide.dat").write_text(change(sparam_text()))
    assert_refused(run_measure("sparam", tmp_path), reason)


@pytest.mark.parametrize(
    "bench, missing",
    [("sparam", "sparam.dat"), ("noise", "noise_out.dat"), ("twotone", "twotone.txt"), ("detector", "detector.txt")],
)
def test_missing_file(tmp_path, bench, missing):
    print(f"measuring {bench} in an empty folder")
    assert_refused(run_measure(bench, tmp_path), f"{missing} is missing")


def write_noise(folder, frequency=(2.45e9,), gain_frequency=None, onoise=(4e-10,), sp=(2.2, 1.6)):
    """Write noise_out.dat, noise_gain.dat and the sp noise record noise_sp.dat."""
    gain_frequency = frequency if gain_frequency is None else gain_frequency
    write_wrdata(folder / "noise_out.dat", "frequency", frequency, [("onoise_spectrum", np.array(onoise))])
    write_wrdata(folder / "noise_gain.dat", "frequency", gain_frequency, [("gain", np.full(len(gain_frequency), 0.25 + 0.1j))])
    count = len(frequency)
    write_wrdata(folder / "noise_sp.dat", "frequency", frequency, [("NF", np.full(count, complex(sp[0]))), ("NFmin", np.full(count, complex(sp[1])))])


def test_noise_faults(tmp_path):
    print("measuring noise files with faults")
    write_noise(tmp_path)
    assert figures_of(run_measure("noise", tmp_path))["nf_db"] > 0
    # Refuse a missing gain file
    (tmp_path / "noise_gain.dat").unlink()
    assert_refused(run_measure("noise", tmp_path), "noise_gain.dat is missing")
    # Refuse files at different frequencies
    write_noise(tmp_path, gain_frequency=(2.46e9,))
    assert_refused(run_measure("noise", tmp_path), "do not hold the same frequencies")
    # Refuse a point over 1 MHz from 2.45 GHz
    write_noise(tmp_path, frequency=(2.4512e9,))
    assert_refused(run_measure("noise", tmp_path), "more than 1 MHz away")
    # Refuse a noiseless deck
    write_noise(tmp_path, onoise=(0.0,))
    assert_refused(run_measure("noise", tmp_path), "not a positive density")
    # Refuse gain written as a real vector
    write_noise(tmp_path)
    write_wrdata(tmp_path / "noise_gain.dat", "frequency", [2.45e9], [("gain", np.array([0.25]))])
    assert_refused(run_measure("noise", tmp_path), "real where a complex")
    # Refuse an NF under NFmin, then a missing sp record
    write_noise(tmp_path, sp=(1.5, 1.6))
    assert_refused(run_measure("noise", tmp_path), "which no network gives")
    write_noise(tmp_path)
    found = figures_of(run_measure("noise", tmp_path))
    assert found["nf_minus_nfmin_db"] == pytest.approx(0.6, abs=1e-9)
    (tmp_path / "noise_sp.dat").unlink()
    assert_refused(run_measure("noise", tmp_path), "noise_sp.dat is missing")


@pytest.mark.parametrize(
    "lines, reason",
    [
        ("window five\n", "not a key and a number"),
        ("window 5e-08 extra\n", "not a key and a number"),
        ("window 5e-08\nwindow 5e-08\n", "twice"),
        ("windows 5e-08\n", "unknown key"),
        ("", "lacks window"),
    ],
)
def test_garbled_twotone_settings(tmp_path, lines, reason):
    print(f"measuring twotone with settings {lines!r}")
    settings = {"pin_low_dbm": -35, "pin_high_dbm": -30, "f1": 2.44e9, "f2": 2.46e9, "load": 50}
    write_settings(tmp_path / "twotone.txt", settings)
    with open(tmp_path / "twotone.txt", "a") as file:
        file.write(lines)
    assert_refused(run_measure("twotone", tmp_path), reason)


def test_detector_missing_signal(tmp_path):
    print("measuring a detector file that holds another node")
    time = np.linspace(0, 1e-6, 1001)
    write_wrdata(tmp_path / "detector.dat", "time", time, [("v(rfout)", np.zeros(1001))])
    settings = {"off_start": 1e-7, "off_end": 4e-7, "on_start": 6e-7, "on_end": 9e-7, "pin_dbm": -30, "s21_db": 14, "calibration_db": 15, "replica_ua": 38}
    write_settings(tmp_path / "detector.txt", settings)
    assert_refused(run_measure("detector", tmp_path, SIGNOFF_TEMP="27"), "no column v(det_out)")


def test_no_run_folder():
    print("measuring with neither --dir nor SIGNOFF_DIR")
    assert_refused(run_measure("sparam", None), "no run folder")


def test_unknown_bench(tmp_path):
    print("measuring an unknown bench")
    assert_refused(run_measure("nobench", tmp_path), "invalid choice")
