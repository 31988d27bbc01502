"""Figures of the whole-circuit loop runs: ones-density, heat, power, start-up and swing."""

import numpy as np


class MeasureError(ValueError):
    pass


def _window(time, t0, t1):
    if not np.all(np.isfinite(time)) or len(time) < 2:
        raise MeasureError("time axis is empty or not finite")
    if t0 < time[0] or t1 > time[-1] or t1 <= t0:
        raise MeasureError(f"window {t0:g} to {t1:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")


def sample_bits(time, voltage, threshold, period, offset, count):
    """Bit k is the voltage at k * period + offset, 1 above the threshold."""
    instants = np.arange(count) * period + offset
    _window(time, instants[0], instants[-1])
    if not np.all(np.isfinite(voltage)):
        raise MeasureError("bitstream voltage is not finite")
    return (np.interp(instants, time, voltage) > threshold).astype(int)


def ones_density(bits, start, length):
    if start < 0 or length <= 0 or start + length > len(bits):
        raise MeasureError(f"clocks {start} to {start + length} are not all in a run of {len(bits)} clocks")
    return float(np.mean(bits[start:start + length]))


def ideal_density(signal, working_point, full_scale=1.0, working_point_gain=0.25):
    """Ones-density of an ideal 1-bit modulator at a DC input, both inputs in volts differential."""
    return 0.5 * (1.0 + (signal + working_point_gain * working_point) / full_scale)


def worst_error(measured, ideal):
    """Largest |measured - ideal| over the runs that both name, and that run's name."""
    if not measured or set(measured) != set(ideal):
        raise MeasureError("measured and ideal densities name different runs")
    name = max(measured, key=lambda run: abs(measured[run] - ideal[run]))
    return abs(measured[name] - ideal[name]), name


def integrate(time, value, t0, t1):
    """Trapezoidal integral of value over [t0, t1], ends interpolated."""
    _window(time, t0, t1)
    if not np.all(np.isfinite(value)):
        raise MeasureError("integrand is not finite")
    inside = (time > t0) & (time < t1)
    t = np.concatenate(([t0], time[inside], [t1]))
    v = np.concatenate(([np.interp(t0, time, value)], value[inside], [np.interp(t1, time, value)]))
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)))


def mean_value(time, value, t0, t1):
    return integrate(time, value, t0, t1) / (t1 - t0)


def energy_per_one(time, power, t0, t1, ones):
    if ones <= 0:
        raise MeasureError("no one-bits in the window, so no energy per one-bit")
    return integrate(time, power, t0, t1) / ones


def relative_difference_pct(reference, other):
    if reference == 0 or not np.isfinite(reference) or not np.isfinite(other):
        raise MeasureError("reference value is zero or not finite")
    return 100.0 * abs(other - reference) / abs(reference)


def settling_time(time, traces, target, tolerance):
    """First instant after which every trace stays within tolerance of target to the end of the run."""
    if len(time) < 2:
        raise MeasureError("time axis is empty")
    outside = np.zeros(len(time), dtype=bool)
    for trace in traces:
        if len(trace) != len(time) or not np.all(np.isfinite(trace)):
            raise MeasureError("trace does not match the time axis or is not finite")
        outside |= np.abs(np.asarray(trace) - target) > tolerance
    if outside[-1]:
        raise MeasureError("a trace is still outside the tolerance at the end of the run")
    if not outside.any():
        return float(time[0])
    last = np.nonzero(outside)[0][-1]
    return float(time[last + 1])


def peak_excursion(time, traces, center, t0, t1):
    """Largest |trace - center| inside [t0, t1] over all traces."""
    _window(time, t0, t1)
    inside = (time >= t0) & (time <= t1)
    peaks = [np.max(np.abs(np.asarray(trace)[inside] - center)) for trace in traces]
    return float(max(peaks))
