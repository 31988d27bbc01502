"""In-band input-referred noise of the first integrator, estimated from .noise and kT/C."""

import re

import numpy as np

from seiro import rawfile

BOLTZMANN = 1.380649e-23
PERIOD = 200e-9
OSR = 256
CDS_DELAY = PERIOD / 2

# capacitances the noise bench measures, with a window twice the design value either way
DESIGN_FF = {"cs": 500, "cwp": 125, "cst": 1000, "ci": 1000, "summing": 690}


class NoiseError(ValueError):
    pass


def ktc_sampling(temperature_k, cs, cwp, osr=OSR):
    """Cs and Cwp sampled on both sides in both phases, referred to the input: 4kT(Cs+Cwp)/(Cs^2 OSR)."""
    return np.sqrt(4 * BOLTZMANN * temperature_k * (cs + cwp) / (cs ** 2 * osr))


def ktc_storage(temperature_k, cst, gain, osr=OSR):
    """Cst sampled on both sides in phi1; in phi2 its error moves the summing node's charge.

    gain is the summing node's capacitance (Cs, Cwp and parasitics, not Ci or Cst) over Cs.
    """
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


def ota_density(vectors, instance="xota"):
    """Output density from the devices inside one instance, summed in power.

    vectors maps the names of a noise1 plot to their values. ngspice gives each device's
    density as onoise_<device> in V/sqrt(Hz), and each of its generators as
    onoise_<device>_<generator>, which are left out here because the device holds them.
    """
    if "frequency" not in vectors:
        raise NoiseError("the noise plot has no frequency vector")
    names = [name for name in vectors
             if name.startswith("onoise_") and name not in ("onoise_spectrum", "onoise_total")]
    generators = {name for name in names for device in names if name.startswith(device + "_")}
    marker = f".{instance}."
    devices = [name for name in names
               if name not in generators and marker in f".{name[len('onoise_'):]}"]
    if not devices:
        raise NoiseError(f"the noise plot has no device inside {instance}")
    power = np.sum([np.asarray(vectors[name], dtype=float) ** 2 for name in devices], axis=0)
    if not np.all(np.isfinite(power)):
        raise NoiseError(f"the noise of {instance} is not finite")
    return np.asarray(vectors["frequency"], dtype=float), np.sqrt(power)


def read_spectrum(path, instance="xota"):
    """Frequency and the output density of one instance, from a raw file of the noise1 plot."""
    try:
        vectors = rawfile.read(path)
    except (OSError, rawfile.RawFileError) as error:
        raise NoiseError(f"{path}: {error}") from error
    return ota_density(vectors, instance)


def read_capacitances(log_text):
    """The capacitances the noise bench printed, in farads."""
    values = {}
    for name, design in DESIGN_FF.items():
        found = re.findall(rf"^noise_{name}_ff\s*=\s*([-+0-9.eE]+)\s*$", log_text, flags=re.MULTILINE)
        if len(found) != 1:
            raise NoiseError(f"the run log gives no single noise_{name}_ff line")
        value = float(found[0])
        if not design / 2 < value < design * 2:
            raise NoiseError(f"{name} of {value:g} fF is far from its design value of {design} fF")
        values[name] = value * 1e-15
    if values["summing"] <= values["cs"] + values["cwp"]:
        raise NoiseError("the summing node measures less than Cs and Cwp together")
    return values


def estimate(frequency, density, capacitance, temperature_k):
    cs = capacitance["cs"]
    parts = {
        "noise_ota_uv": ota_sampled(frequency, density, cs, capacitance["ci"]) * 1e6,
        "noise_ktc_sampling_uv": ktc_sampling(temperature_k, cs, capacitance["cwp"]) * 1e6,
        "noise_ktc_storage_uv": ktc_storage(temperature_k, capacitance["cst"], capacitance["summing"] / cs) * 1e6,
    }
    parts["input_noise_uv"] = float(np.sqrt(sum(value ** 2 for value in parts.values())))
    return parts
