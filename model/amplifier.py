"""The amplifier composed from its blocks."""

from dataclasses import dataclass

import numpy as np

from model.network import TwoPort, db, input_impedance, noise_factor, s_from_chain, series

SOURCE_OHMS = 50.0
INDUCTOR_FREQUENCY = 2.45e9
CENTRE = 2.45e9
BAND = (2.400e9, 2.4835e9)
# Put 2.45 GHz and both band edges on the model's grid, 0.5 MHz apart
GRID = {"POINTS": "168", "START": "2.4e9", "STOP": "2.4835e9"}


@dataclass
class Amplifier:
    """The whole amplifier and the voltage that reaches rfin from the source's EMF."""

    frequency: np.ndarray
    whole: TwoPort
    rfin_gain: np.ndarray

    @property
    def s(self):
        return s_from_chain(self.whole.chain, SOURCE_OHMS)

    @property
    def nf_db(self):
        return 10 * np.log10(noise_factor(self.whole, SOURCE_OHMS))


def gate_inductor(frequency, inductance, quality, temperature):
    """Return Lg as a series Z = w0 L / Q + j w L, the lumped inductor's loss fixed at 2.45 GHz."""
    resistance = 2 * np.pi * INDUCTOR_FREQUENCY * inductance / quality
    return series(frequency, resistance + 2j * np.pi * frequency * inductance, temperature)


def compose(frequency, behind_lg, inductance, quality, temperature):
    """Return Lg followed by the joined blocks, from the board source to rfout."""
    lg = gate_inductor(frequency, inductance, quality, temperature)
    # Divide the EMF between the source, Lg and what rfin sees
    rfin_impedance = input_impedance(behind_lg, SOURCE_OHMS)
    lg_impedance = lg.chain[:, 0, 1]
    rfin_gain = rfin_impedance / (SOURCE_OHMS + lg_impedance + rfin_impedance)
    return Amplifier(frequency, lg >> behind_lg, rfin_gain)


def at(frequency, values, point):
    """Return the value at one frequency of the grid, which must lie on it."""
    index = int(np.argmin(abs(frequency - point)))
    if abs(frequency[index] - point) > 1e-6 * point:
        raise ValueError(f"{point / 1e9:.6g} GHz is not on the model's grid")
    return values[index]


def band(frequency, values, low, high):
    """Return the values from low to high."""
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"the model's grid holds fewer than two points from {low / 1e9:.6g} to {high / 1e9:.6g} GHz")
    return values[inside]


def s21_db(amplifier):
    """Return S21 in dB over the grid."""
    return db(amplifier.s[:, 1, 0])


def s11_db(amplifier):
    """Return S11 in dB over the grid."""
    return db(amplifier.s[:, 0, 0])
