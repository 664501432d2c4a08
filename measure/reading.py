"""Detector reading arithmetic."""

import numpy as np

from measure.report import MeasureError


def gain_read_db(step, calibration, pin_dbm):
    """Return the gain read by the detector, 10 log10(step / 1 V) + calibration - Pin."""
    return 10.0 * np.log10(step / 1.0) + calibration - pin_dbm


def calibration_db(step, s21_db, pin_dbm):
    """Return the calibration that makes the detector read s21_db, s21_db + Pin - 10 log10(step / 1 V)."""
    if not step > 0:
        raise MeasureError(f"a detector step of {step:.6g} V cannot be calibrated")
    return s21_db + pin_dbm - 10.0 * np.log10(step / 1.0)
