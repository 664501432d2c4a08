"""Noise figure from .noise."""

import numpy as np

from measure.report import MeasureError, say
from measure.wrdata import read_wrdata

NOISE_FILE = "noise_out.dat"
GAIN_FILE = "noise_gain.dat"
SP_FILE = "noise_sp.dat"
BOLTZMANN = 1.380649e-23
STANDARD_TEMPERATURE = 290.0
SOURCE_RESISTANCE = 50.0
CENTRE = 2.45e9
NEAREST_LIMIT = 1e6
SHARED_TOLERANCE = 1e-9
# sp writes NF and NFmin as complex vectors whose imaginary part must be zero
IMAGINARY_LIMIT = 1e-9


def noise_factor(onoise, gain, resistance=SOURCE_RESISTANCE, temperature=STANDARD_TEMPERATURE):
    """Return F = 1 + onoise^2 / (4 k T0 Rs |H|^2) for a noiseless source and load."""
    return 1.0 + onoise**2 / (4.0 * BOLTZMANN * temperature * resistance * abs(gain) ** 2)


def noise_figure_db(onoise, gain):
    """Return NF = 10 log10 F, the source held at 290 K."""
    return 10.0 * np.log10(noise_factor(onoise, gain))


def noise_parameters(directory):
    """Return NF and NFmin in dB at 2.45 GHz at the board from the sp noise record."""
    table = read_wrdata(directory / SP_FILE)
    table.require_scale("frequency")
    scale = table.scale.real if np.iscomplexobj(table.scale) else table.scale
    # Take the point at 2.45 GHz
    nearest = int(np.argmin(abs(scale - CENTRE)))
    if abs(scale[nearest] - CENTRE) > NEAREST_LIMIT:
        raise MeasureError(f"the point of {SP_FILE} nearest 2.45 GHz is {scale[nearest] / 1e9:.9g} GHz, more than 1 MHz away")
    found = {}
    for name in ("NF", "NFmin"):
        value = complex(table.complex(name)[nearest])
        if abs(value.imag) > IMAGINARY_LIMIT or not np.isfinite(value.real):
            raise MeasureError(f"{SP_FILE} gives {name} as {value}, not a finite real figure in dB")
        found[name] = value.real
    # Refuse a noise parameter set that no network gives
    if found["NFmin"] < 0 or found["NF"] < found["NFmin"] - IMAGINARY_LIMIT:
        raise MeasureError(f"{SP_FILE} gives NF {found['NF']:.6g} dB and NFmin {found['NFmin']:.6g} dB, which no network gives")
    say(f"{SP_FILE}: sp noise NF {found['NF']:.6g} dB, NFmin {found['NFmin']:.6g} dB at {scale[nearest] / 1e9:.9g} GHz")
    return found["NF"], found["NFmin"]


def figures(directory):
    """Return nf_db from noise_out.dat and noise_gain.dat, and NFmin from noise_sp.dat, in directory."""
    noise = read_wrdata(directory / NOISE_FILE)
    gain = read_wrdata(directory / GAIN_FILE)
    noise.require_scale("frequency")
    gain.require_scale("frequency")
    onoise = noise.real("onoise_spectrum")
    transfer = gain.complex("gain")
    # Check both files hold the same frequencies
    if len(noise.scale) != len(gain.scale) or not np.allclose(noise.scale, gain.scale, rtol=SHARED_TOLERANCE, atol=0):
        raise MeasureError(f"{NOISE_FILE} and {GAIN_FILE} do not hold the same frequencies")
    # Pick the point nearest 2.45 GHz
    nearest = int(np.argmin(abs(noise.scale - CENTRE)))
    frequency = noise.scale[nearest]
    if abs(frequency - CENTRE) > NEAREST_LIMIT:
        raise MeasureError(f"the point nearest 2.45 GHz is {frequency / 1e9:.9g} GHz, more than 1 MHz away")
    density, transfer = onoise[nearest], transfer[nearest]
    say(f"{NOISE_FILE}: output noise {density:.6g} V/sqrt(Hz) and |H| {abs(transfer):.6g} at {frequency / 1e9:.9g} GHz")
    # Refuse a noiseless deck or a dead path
    if density <= 0:
        raise MeasureError(f"{NOISE_FILE} gives an output noise of {density:.6g}, not a positive density")
    if abs(transfer) == 0:
        raise MeasureError(f"{GAIN_FILE} gives zero gain from the source to the output")
    nf_sp, nfmin = noise_parameters(directory)
    return {
        "nf_db": float(noise_figure_db(density, transfer)),
        "nf_sp_db": float(nf_sp),
        "nfmin_db": float(nfmin),
        "nf_minus_nfmin_db": float(nf_sp - nfmin),
    }
