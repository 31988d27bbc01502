"""Figures of the heat carrier inside each phi2 window: high half, transitions and whole windows."""

from dataclasses import dataclass

import numpy as np

# Transitions are counted from this long after phi2 rises, because a bench carrier that
# rises with phi2 crosses half the supply a fraction of a nanosecond after it.
RISE_GUARD = 3e-9


class CarrierError(ValueError):
    pass


@dataclass
class Window:
    start: float
    end: float
    high_at_start: bool
    falls: list
    rises: list

    @property
    def transitions(self):
        return len(self.falls) + len(self.rises)

    @property
    def high_half(self):
        """From the rise of phi2 to the first fall, the whole window if the carrier never falls, 0 if it starts low."""
        if not self.high_at_start:
            return 0.0
        return (self.falls[0] if self.falls else self.end) - self.start

    @property
    def whole(self):
        return self.high_at_start and len(self.falls) == 1 and not self.rises


def crossings(time, voltage, threshold, rising):
    """Instants where voltage crosses threshold upwards (rising) or downwards, interpolated."""
    above = voltage > threshold
    step = np.nonzero(above[1:] != above[:-1])[0]
    step = step[above[step + 1] == rising]
    fraction = (threshold - voltage[step]) / (voltage[step + 1] - voltage[step])
    return time[step] + fraction * (time[step + 1] - time[step])


def windows(time, phi2, threshold):
    """The phi2 windows wholly inside the run, as (rise, fall) pairs."""
    _check(time, phi2)
    rises = crossings(time, phi2, threshold, True)
    falls = crossings(time, phi2, threshold, False)
    pairs = []
    for start in rises:
        later = falls[falls > start]
        if len(later):
            pairs.append((float(start), float(later[0])))
    if not pairs:
        raise CarrierError("no whole phi2 window in the run")
    return pairs


def carrier_windows(time, carrier, pairs, threshold):
    """The carrier's state and transitions inside each window."""
    _check(time, carrier)
    falls = crossings(time, carrier, threshold, False)
    rises = crossings(time, carrier, threshold, True)
    found = []
    for start, end in pairs:
        first = start + RISE_GUARD
        if first >= end:
            raise CarrierError("phi2 window shorter than the rise guard")
        found.append(Window(start, end, bool(np.interp(first, time, carrier) > threshold),
                            [float(t) for t in falls if first < t < end],
                            [float(t) for t in rises if first < t < end]))
    return found


def extra_transitions(found):
    """Windows with more than one transition of the carrier."""
    return sum(window.transitions > 1 for window in found)


def worst_high_half(found, centre):
    """The high half furthest from centre over the windows."""
    return max((window.high_half for window in found), key=lambda half: abs(half - centre))


def cut_windows(found, references, modes, tolerance):
    """Windows of a carrier whose mode changes, that are not the whole carrier of their mode.

    references maps each mode to the windows of a carrier that stays in that mode; modes gives
    the mode each window must have, and a window is whole when its one fall lies within tolerance
    of that mode's fall in the same window. A window whose reference is not whole counts as cut.
    """
    if len(modes) != len(found) or any(len(references[mode]) != len(found) for mode in set(modes)):
        raise CarrierError("modes and reference carriers do not cover the same windows")
    cut = 0
    for index, (window, mode) in enumerate(zip(found, modes)):
        reference = references[mode][index]
        if not (window.whole and reference.whole) or abs(window.falls[0] - reference.falls[0]) > tolerance:
            cut += 1
    return cut


def _check(time, voltage):
    if len(time) < 2 or len(voltage) != len(time):
        raise CarrierError("trace does not match the time axis")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(voltage)):
        raise CarrierError("trace is not finite")
