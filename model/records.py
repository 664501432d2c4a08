"""Long records of the model."""

import json

import numpy as np
import skrf

from model.amplifier import compose, s11_db, s21_db
from model.blocks import block_network
from model.network import noise_parameters
from model.twotone import core_intercept

WIDE_GRID = {"POINTS": "991", "START": "0.1e9", "STOP": "10e9"}
# Tone pairs 20 MHz apart, whole periods in the 50 ns window, across the band
TONE_PAIRS = [(2.40e9, 2.42e9), (2.44e9, 2.46e9), (2.46e9, 2.48e9)]
# Input 1 dB compression of a cubic a1 x + a3 x^3 with a3 against a1, 9.64 dB under IIP3
COMPRESSION_BELOW_IIP3_DB = 10 * np.log10(4 / 3 / 0.145)


def touchstone(corner, folder, frequency, amplifier):
    """Write the amplifier's S-parameters and noise parameters as a Touchstone file."""
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=amplifier.s, z0=50, name=f"saddlenoise_{corner.name}")
    network.noise = amplifier.whole.correlation
    network.noise_freq = network.frequency
    network.comments = f"saddlenoise model at {corner.name}, {corner.temperature:g} C, from sp of the blocks with the drawn ones extracted; noise without the kit's 1/f term"
    path = folder / f"saddlenoise_{corner.name}.s2p"
    network.write_touchstone(str(path.with_suffix("")), form="ma")
    return path


def write(corner, folder):
    """Write the Touchstone file and the band records of one corner."""
    # Compose the amplifier on the wide grid
    folder.mkdir(parents=True, exist_ok=True)
    frequency, behind_lg = block_network(corner, WIDE_GRID, suffix="_wide")
    amplifier = compose(frequency, behind_lg, corner.inductance, corner.quality, corner.temperature)
    path = touchstone(corner, folder, frequency, amplifier)
    f_min, rn, y_opt = noise_parameters(amplifier.whole)
    # Run the core's two tones across the band
    rows = []
    for f1, f2 in TONE_PAIRS:
        centre = (f1 + f2) / 2
        index = int(np.argmin(abs(frequency - centre)))
        found = core_intercept(corner, abs(amplifier.rfin_gain[index]), f1, f2, name=f"twotone_{centre / 1e6:.0f}")
        # Give P1dB only where the cubic compresses, since an expanding one never loses 1 dB
        p1db = found["iip3_dbm"] - COMPRESSION_BELOW_IIP3_DB if found["compression_db"] < 0 else None
        rows.append({"centre_ghz": centre / 1e9, "iip3_dbm": found["iip3_dbm"], "p1db_dbm": p1db, "im3_slope": found["im3_slope"], "compression_db": found["compression_db"], "grid_ghz": frequency[index] / 1e9})
    # Record the band in 10 MHz steps
    inside = (frequency >= 2.3e9) & (frequency <= 2.6e9)
    sweep = {
        "frequency_ghz": (frequency[inside] / 1e9).tolist(),
        "s21_db": s21_db(amplifier)[inside].tolist(),
        "s11_db": s11_db(amplifier)[inside].tolist(),
        "nf_db": amplifier.nf_db[inside].tolist(),
        "nf_min_db": (10 * np.log10(f_min[inside])).tolist(),
        "rn_ohm": rn[inside].tolist(),
    }
    # Write the corner's record
    record = {"corner": corner.name, "temperature_c": corner.temperature, "touchstone": path.name, "intercepts": rows, "band": sweep}
    (folder / f"records_{corner.name}.json").write_text(json.dumps(record, indent=1))
