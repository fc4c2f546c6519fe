"""Input-referred noise estimate."""

import math
from pathlib import Path

import numpy as np

from frolt.measure import MeasureError, read_pairs

BOLTZMANN = 1.380649e-23
PARAMETERS = ("a1", "beta", "co", "cs", "td")


def read_parameters(path):
    """Lines of 'name value'; every name in PARAMETERS must be a positive number."""
    values = read_pairs(path)
    for name in PARAMETERS:
        if name not in values:
            raise MeasureError(f"{path}: no value for {name}")
        if not math.isfinite(values[name]) or values[name] <= 0:
            raise MeasureError(f"{path}: {name} is {values[name]}, not a positive number")
    return values


def read_spectrum(path):
    """Header 'frequency onoise_spectrum', then one row per frequency in rising order."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["frequency", "onoise_spectrum"]:
        raise MeasureError(f"{path}: the header is not 'frequency onoise_spectrum'")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise MeasureError(f"{path}: a value is not a number") from None
    if data.ndim != 2 or data.shape[1] != 2 or len(data) < 10:
        raise MeasureError(f"{path}: fewer than ten rows of two values")
    frequency, density = data[:, 0], data[:, 1]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError(f"{path}: frequencies do not rise from above zero")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise MeasureError(f"{path}: a noise density is negative or not finite")
    return frequency, density


def band_power(frequency, density):
    """∫ v²(f) df, trapezoidal on the spectrum's own points."""
    power = density**2
    return float(np.sum((power[1:] + power[:-1]) * np.diff(frequency)) / 2)


def window_power(frequency, density, window):
    """Var of ∫ i dt over a window T: ∫ S(f)·(sin(πfT)/(πf))² df."""
    shape = (np.sin(np.pi * frequency * window) / (np.pi * frequency)) ** 2
    power = density**2 * shape
    return float(np.sum((power[1:] + power[:-1]) * np.diff(frequency)) / 2)


def input_noise(parameters, detector, ramp, temperature_c):
    """Input-referred terms in V rms: sampled charge, detector over 2β, ramp charge over Td over 2·Co."""
    kelvin = temperature_c + 273.15

    # Sampled charge kT·(C1 + C2 + Cx) over C1 + C2, with C2 = cs/2 and C1 + C2 + Cx = C2/β
    summing_node = parameters["cs"] / 2 / parameters["beta"]
    sampling = math.sqrt(BOLTZMANN * kelvin * summing_node) / parameters["cs"]
    detector_at_vx = math.sqrt(band_power(*detector)) / parameters["a1"]
    detector_at_input = detector_at_vx / (2 * parameters["beta"])
    ramp_at_output = math.sqrt(window_power(*ramp, parameters["td"])) / parameters["co"]
    ramp_at_input = ramp_at_output / 2
    total = math.sqrt(sampling**2 + detector_at_input**2 + ramp_at_input**2)
    return {"sampling": sampling, "detector": detector_at_input, "ramp": ramp_at_input, "total": total}
