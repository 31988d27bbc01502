import numpy as np
import pytest

from seiro import loopmeasure as lm

PERIOD = 200e-9


def square_bitstream(pattern, clocks, high=3.3):
    """A bs waveform whose bit k (valid from 95 ns to 295 ns of clock k) follows the repeated pattern."""
    time = np.arange(0, clocks * PERIOD, 1e-9)
    bits = np.resize(pattern, clocks)
    index = np.clip(((time - 95e-9) // PERIOD).astype(int), 0, clocks - 1)
    return time, np.where(bits[index] == 1, high, 0.0), bits


def test_density_known_answer():
    time, voltage, bits = square_bitstream([1, 0, 1, 1, 0, 1, 0, 1], 320)
    sampled = lm.sample_bits(time, voltage, 1.65, PERIOD, 150e-9, 312)
    assert np.array_equal(sampled, bits[:312])
    assert lm.ones_density(sampled, 56, 256) == pytest.approx(0.625)


def test_sampling_on_the_wrong_edge_is_seen():
    time, voltage, bits = square_bitstream([1, 0], 40)
    late = lm.sample_bits(time, voltage, 1.65, PERIOD, 150e-9 + PERIOD, 38)
    assert not np.array_equal(late, bits[:38])


def test_ideal_density_signs_and_working_point():
    assert lm.ideal_density(0.25, 0.0) == pytest.approx(0.625)
    assert lm.ideal_density(-0.5, 0.0) == pytest.approx(0.25)
    assert lm.ideal_density(0.3, 0.8) == pytest.approx(0.75)
    assert lm.ideal_density(0.3, -0.8) == pytest.approx(0.55)


def test_worst_error_in_both_orders():
    ideal = {"a": 0.625, "c": 0.25}
    assert lm.worst_error({"a": 0.63, "c": 0.22}, ideal) == (pytest.approx(0.03), "c")
    assert lm.worst_error({"a": 0.595, "c": 0.26}, ideal) == (pytest.approx(0.03), "a")


def test_worst_error_needs_the_same_runs():
    with pytest.raises(lm.MeasureError):
        lm.worst_error({"a": 0.6}, {"a": 0.6, "c": 0.25})


def test_energy_known_answer():
    time = np.linspace(0, 1e-6, 1001)
    power = 2e-6 * np.sin(2 * np.pi * 5e6 * time) ** 2
    total = lm.integrate(time, power, 0, 1e-6)
    assert total == pytest.approx(1e-12, rel=1e-3)
    assert lm.energy_per_one(time, power, 0, 1e-6, 4) == pytest.approx(0.25e-12, rel=1e-3)
    assert lm.mean_value(time, power, 0, 1e-6) == pytest.approx(1e-6, rel=1e-3)


def test_energy_needs_ones_and_finite_data():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(lm.MeasureError):
        lm.energy_per_one(time, np.ones(11), 0, 1e-6, 0)
    power = np.ones(11)
    power[3] = np.nan
    with pytest.raises(lm.MeasureError):
        lm.integrate(time, power, 0, 1e-6)
    with pytest.raises(lm.MeasureError):
        lm.integrate(time, np.ones(11), 0, 2e-6)


def test_relative_difference():
    assert lm.relative_difference_pct(100.0, 103.0) == pytest.approx(3.0)
    assert lm.relative_difference_pct(100.0, 97.0) == pytest.approx(3.0)
    with pytest.raises(lm.MeasureError):
        lm.relative_difference_pct(0.0, 1.0)


def test_settling_time_known_answer():
    time = np.linspace(0, 10e-6, 10001)
    fast = 1.65 - 1.65 * np.exp(-time / 1e-6)
    slow = 1.65 + 0.5 * np.exp(-time / 2e-6)
    expected = 2e-6 * np.log(0.5 / 0.05)
    assert lm.settling_time(time, [fast, slow], 1.65, 0.05) == pytest.approx(expected, abs=2e-8)
    assert lm.settling_time(time, [slow, fast], 1.65, 0.05) == pytest.approx(expected, abs=2e-8)


def test_settling_time_unsettled_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(lm.MeasureError):
        lm.settling_time(time, [np.full(101, 1.0)], 1.65, 0.05)


def test_peak_excursion_both_orders():
    time = np.linspace(0, 1e-6, 101)
    up = 1.65 + 0.7 * np.sin(2 * np.pi * 3e6 * time)
    down = 1.65 - 0.5 * np.sin(2 * np.pi * 3e6 * time)
    assert lm.peak_excursion(time, [up, down], 1.65, 0, 1e-6) == pytest.approx(0.7, abs=2e-3)
    assert lm.peak_excursion(time, [down, up], 1.65, 0, 1e-6) == pytest.approx(0.7, abs=2e-3)
