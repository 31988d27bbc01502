import numpy as np
import pytest

from seiro import carrier

PERIOD = 200e-9
STEP = 0.1e-9
HIGH = 3.3


def phases(windows):
    time = np.arange(0, windows * PERIOD, STEP)
    phase = np.mod(time, PERIOD)
    phi2 = np.where((phase >= 100e-9) & (phase < 190e-9), HIGH, 0.0)
    return time, phi2


def square(time, edges, start_high):
    """A rail-to-rail waveform that toggles at each of the given instants."""
    toggles = np.searchsorted(np.sort(edges), time, side="right")
    level = np.mod(toggles, 2) == 0
    return np.where(level == start_high, HIGH, 0.0)


def one_shot(time, windows, high_half):
    """High outside phi2 and from the rise of phi2 for high_half, as carosc's carrier."""
    edges = []
    for index in range(windows):
        edges += [index * PERIOD + 100e-9 + high_half, index * PERIOD + 192e-9]
    return square(time, edges, True)


def test_crossing_is_interpolated():
    time = np.array([0.0, 1.0, 2.0])
    voltage = np.array([0.0, 2.0, 0.0])
    assert carrier.crossings(time, voltage, 1.0, True) == pytest.approx([0.5])
    assert carrier.crossings(time, voltage, 1.0, False) == pytest.approx([1.5])


def test_one_shot_known_answer():
    time, phi2 = phases(4)
    pairs = carrier.windows(time, phi2, HIGH / 2)
    assert len(pairs) == 4
    found = carrier.carrier_windows(time, one_shot(time, 4, 47e-9), pairs, HIGH / 2)
    assert carrier.worst_high_half(found, 45e-9) == pytest.approx(47e-9, abs=0.2e-9)
    assert carrier.extra_transitions(found) == 0
    assert all(window.whole for window in found)


def test_carrier_that_runs_on_is_counted():
    time, phi2 = phases(3)
    edges = []
    for index in range(3):
        start = index * PERIOD + 100e-9
        edges += [start + 42e-9, start + 44e-9, start + 86e-9, start + 92e-9]
    found = carrier.carrier_windows(time, square(time, edges, True), carrier.windows(time, phi2, HIGH / 2),
                                    HIGH / 2)
    assert carrier.extra_transitions(found) == 3
    assert not any(window.whole for window in found)


def test_bench_carrier_rising_with_phi2_is_one_transition():
    time, phi2 = phases(2)
    edges = []
    for index in range(2):
        start = index * PERIOD + 100e-9
        edges += [start + 0.5e-9, start + 45.5e-9]
    found = carrier.carrier_windows(time, square(time, edges, False), carrier.windows(time, phi2, HIGH / 2),
                                    HIGH / 2)
    assert carrier.extra_transitions(found) == 0
    assert found[0].high_half == pytest.approx(45.5e-9, abs=0.2e-9)


def test_carrier_that_never_falls_or_starts_low():
    time, phi2 = phases(2)
    pairs = carrier.windows(time, phi2, HIGH / 2)
    stuck = carrier.carrier_windows(time, np.full_like(time, HIGH), pairs, HIGH / 2)
    assert carrier.worst_high_half(stuck, 45e-9) == pytest.approx(90e-9, abs=0.2e-9)
    dead = carrier.carrier_windows(time, np.zeros_like(time), pairs, HIGH / 2)
    assert carrier.worst_high_half(dead, 45e-9) == 0.0
    assert not any(window.whole for window in stuck + dead)


def test_mode_change_inside_a_window_is_a_cut():
    windows = 6
    time, phi2 = phases(windows)
    pairs = carrier.windows(time, phi2, HIGH / 2)
    internal = one_shot(time, windows, 47e-9)
    pin = np.where(np.mod(time, PERIOD) - 100e-9 < 25e-9, HIGH, 0.0) * (phi2 > 0)
    references = {"internal": carrier.carrier_windows(time, internal, pairs, HIGH / 2),
                  "pin": carrier.carrier_windows(time, pin, pairs, HIGH / 2)}
    modes = ["internal", "internal", "pin", "pin", "internal", "internal"]
    chosen = np.array([0, 0, 1, 1, 0, 0])[np.clip((time // PERIOD).astype(int), 0, windows - 1)]

    latched = np.where(chosen == 1, pin, internal)
    found = carrier.carrier_windows(time, latched, pairs, HIGH / 2)
    assert carrier.cut_windows(found, references, modes, 2e-9) == 0

    # the mode follows the pin 35 ns into windows 1 and 3, one window early
    moved = (time // PERIOD).astype(int) + (np.mod(time, PERIOD) >= 135e-9)
    early = np.array([0, 0, 1, 1, 0, 0, 0])[np.clip(moved, 0, windows)]
    found = carrier.carrier_windows(time, np.where(early == 1, pin, internal), pairs, HIGH / 2)
    assert carrier.cut_windows(found, references, modes, 2e-9) == 2

    # a mode that never changes
    found = carrier.carrier_windows(time, internal, pairs, HIGH / 2)
    assert carrier.cut_windows(found, references, modes, 2e-9) == 2


def test_refuses_runs_without_windows_or_references():
    time = np.arange(0, 100e-9, STEP)
    with pytest.raises(carrier.CarrierError):
        carrier.windows(time, np.zeros_like(time), HIGH / 2)
    time, phi2 = phases(2)
    pairs = carrier.windows(time, phi2, HIGH / 2)
    found = carrier.carrier_windows(time, one_shot(time, 2, 47e-9), pairs, HIGH / 2)
    with pytest.raises(carrier.CarrierError):
        carrier.cut_windows(found, {"internal": found[:1]}, ["internal", "internal"], 2e-9)
    with pytest.raises(carrier.CarrierError):
        carrier.carrier_windows(time, np.full(3, np.nan), pairs, HIGH / 2)
