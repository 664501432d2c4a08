"""Third-order coefficient of the schematic core."""

import numpy as np

from measure.report import MeasureError, say
from measure.twotone import level_powers, whole_cycles, window_samples
from model.blocks import DECKS, simulate

SOURCE_OHMS = 50.0
LEVELS_DBM = {"low": -35.0, "high": -30.0}
WINDOW = 50e-9
LOAD_OHMS = 50.0


def emf_amplitude(power_dbm):
    """Return the EMF amplitude whose available power into 50 ohm is power_dbm, E^2 / (8 Rs)."""
    return np.sqrt(8 * SOURCE_OHMS * 1e-3 * 10 ** (power_dbm / 10))


def core_intercept(corner, rfin_gain, f1=2.44e9, f2=2.46e9, name="twotone"):
    """Drive the schematic core at rfin with what the source gives it at -35 and -30 dBm a tone.

    The core's input-referred third-order coefficient a3 / a1 = (4/3) (A_im3 / A_fund) / V^2 at rfin,
    and with the model's EMF-to-rfin gain it gives IIP3 = Pin + (Pfund - Pim3) / 2 at the source.
    """
    amplitudes = {level: rfin_gain * emf_amplitude(power) for level, power in LEVELS_DBM.items()}
    values = {"AMPLITUDE_LOW": f"{amplitudes['low']:.6g}", "AMPLITUDE_HIGH": f"{amplitudes['high']:.6g}", "F1": f"{f1:.6g}", "F2": f"{f2:.6g}"}
    tables = simulate(corner, DECKS / "core_twotone.sp", name, ["twotone_low.dat", "twotone_high.dat"], netlist=corner.folder / "schematic.spice", values=values)
    cycles = {
        "fundamentals": [whole_cycles(WINDOW, f1, "f1"), whole_cycles(WINDOW, f2, "f2")],
        "products": [whole_cycles(WINDOW, 2 * f1 - f2, "2f1-f2"), whole_cycles(WINDOW, 2 * f2 - f1, "2f2-f1")],
    }
    found = {}
    for level, power in LEVELS_DBM.items():
        samples = window_samples(tables[f"twotone_{level}.dat"], WINDOW)
        powers = level_powers(samples, cycles, LOAD_OHMS)
        found[level] = (min(powers["fundamentals"]), max(powers["products"]))
        say(f"model: {corner.name}: core at {power:g} dBm a tone, {amplitudes[level] * 1e3:.4g} mV at rfin, fundamental {found[level][0]:.4g} dBm, product {found[level][1]:.4g} dBm")
    fundamental, product = found["low"]
    if not fundamental > product:
        raise MeasureError(f"the core's product ({product:.4g} dBm) is not below its fundamental ({fundamental:.4g} dBm)")
    ratio = 10 ** ((product - fundamental) / 20)
    return {
        "iip3_dbm": LEVELS_DBM["low"] + (fundamental - product) / 2,
        "im3_slope": (found["high"][1] - product) / (LEVELS_DBM["high"] - LEVELS_DBM["low"]),
        "cubic_per_v2": 4 / 3 * ratio / amplitudes["low"] ** 2,
        "compression_db": (found["high"][0] - fundamental) - (LEVELS_DBM["high"] - LEVELS_DBM["low"]),
    }
