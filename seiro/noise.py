"""In-band input-referred noise of the first integrator, estimated from .noise and kT/C."""

import re

import numpy as np

BOLTZMANN = 1.380649e-23
PERIOD = 200e-9
OSR = 256
CDS_DELAY = PERIOD / 2

UNITS = {"cs": 4, "cwp": 1, "cst": 4, "ci": 8}
SUMMING_PARASITIC = 65e-15


class NoiseError(ValueError):
    pass


def ktc_sampling(temperature_k, cs, cwp, osr=OSR):
    """Cs and Cwp sampled on both sides in both phases, referred to the input: 4kT(Cs+Cwp)/(Cs^2 OSR)."""
    return np.sqrt(4 * BOLTZMANN * temperature_k * (cs + cwp) / (cs ** 2 * osr))


def ktc_storage(temperature_k, cs, cwp, cst, parasitic=SUMMING_PARASITIC, osr=OSR):
    """Cst sampled on both sides in phi1; its error at the summing node moves (Cs+Cwp+Cp)/Cs of charge."""
    gain = (cs + cwp + parasitic) / cs
    return np.sqrt(2 * BOLTZMANN * temperature_k / cst / osr) * gain


def ota_sampled(frequency, density_across_ci, cs, ci, delay=CDS_DELAY, osr=OSR):
    """OTA noise held on Ci at the end of phi2, with CDS subtracting the sample taken one delay earlier.

    The CDS weight 4 sin^2(pi f delay) removes flicker noise and doubles white noise on average.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density_across_ci, dtype=float)
    if len(frequency) < 2 or len(frequency) != len(density):
        raise NoiseError("noise spectrum is empty or its columns differ in length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))) or np.any(np.diff(frequency) <= 0):
        raise NoiseError("noise spectrum is not finite or not in rising frequency")
    weight = 4 * np.sin(np.pi * frequency * delay) ** 2
    variance = np.trapezoid(density ** 2 * weight, frequency)
    return np.sqrt(variance / osr) * ci / cs


def read_spectrum(path):
    """Frequency and the output density from a wrdata file of onoise_spectrum and inoise_spectrum."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise NoiseError(f"{path}: {error}") from error
    if table.shape[1] < 2 or table.shape[0] < 2:
        raise NoiseError(f"{path}: too few columns or rows")
    return table[:, 0], table[:, 1]


def read_unit_capacitance(log_text):
    found = re.findall(r"^unit_cap_ff\s*=\s*([-+0-9.eE]+)\s*$", log_text, flags=re.MULTILINE)
    if len(found) != 1:
        raise NoiseError("the run log gives no single unit_cap_ff line")
    value = float(found[0]) * 1e-15
    if not 50e-15 < value < 250e-15:
        raise NoiseError(f"unit capacitance {value:g} F is not a 125 fF unit")
    return value


def estimate(frequency, density, unit, temperature_k):
    cs = UNITS["cs"] * unit
    cwp = UNITS["cwp"] * unit
    cst = UNITS["cst"] * unit
    ci = UNITS["ci"] * unit
    parts = {
        "noise_ota_uv": ota_sampled(frequency, density, cs, ci) * 1e6,
        "noise_ktc_sampling_uv": ktc_sampling(temperature_k, cs, cwp) * 1e6,
        "noise_ktc_storage_uv": ktc_storage(temperature_k, cs, cwp, cst) * 1e6,
    }
    parts["input_noise_uv"] = float(np.sqrt(sum(value ** 2 for value in parts.values())))
    return parts
