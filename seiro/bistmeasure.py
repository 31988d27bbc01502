"""Figures of the BIST's transistor run: its counts read from the bridged outputs, against bs."""

import numpy as np


class BistMeasureError(ValueError):
    pass


def word(levels, threshold):
    """An unsigned number from output levels given most significant bit first."""
    levels = np.asarray(levels, dtype=float)
    if levels.size == 0 or not np.all(np.isfinite(levels)):
        raise BistMeasureError("count levels are missing or not finite")
    value = 0
    for level in levels:
        value = 2 * value + int(level > threshold)
    return value


def first_rise(time, voltage, threshold):
    """Time of the first sample above the threshold."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if len(time) != len(voltage) or len(time) < 2 or not np.all(np.isfinite(voltage)):
        raise BistMeasureError("waveform is empty, garbled or not finite")
    above = np.nonzero(voltage > threshold)[0]
    if len(above) == 0:
        raise BistMeasureError("the waveform never rises")
    if above[0] == 0:
        raise BistMeasureError("the waveform starts high")
    return float(time[above[0]])


def counted_clocks(step_rise, period, edge, settle, count, latest=20e-9):
    """Clocks that a one-segment BIST counts on its base and step sides.

    The step rises at the clock edge (edge seconds into the period) at which the base side
    counts its last clock. The step side then settles for settle clocks and counts the next
    count clocks.
    """
    clock = int(step_rise // period)
    delay = step_rise - clock * period - edge
    if not 0 < delay < latest:
        raise BistMeasureError(f"the step rose {delay * 1e9:.1f} ns after the clock edge")
    if clock - count + 1 < 0:
        raise BistMeasureError("the base side starts before the run")
    return range(clock - count + 1, clock + 1), range(clock + settle + 1, clock + settle + count + 1)
