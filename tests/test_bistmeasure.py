import numpy as np
import pytest

from seiro import bistmeasure as bm

PERIOD = 200e-9


def test_word_is_read_most_significant_bit_first():
    assert bm.word([1.2, 0.0, 0.0, 0.0, 0.0, 1.2, 1.2], 0.6) == 67
    assert bm.word([1.2, 1.2, 0.0, 0.0, 0.0, 0.0, 1.2], 0.6) == 97
    assert bm.word([0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0], 0.6) == 0


def test_word_with_a_garbled_level_fails():
    with pytest.raises(bm.BistMeasureError):
        bm.word([1.2, float("nan"), 0.0], 0.6)
    with pytest.raises(bm.BistMeasureError):
        bm.word([], 0.6)


def test_counted_clocks_known_answer():
    # step rises 2.5 ns after the edge of clock 110
    base, step = bm.counted_clocks(110 * PERIOD + 152.5e-9, PERIOD, 150e-9, 32, 64)
    assert (base.start, base.stop) == (47, 111)
    assert (step.start, step.stop) == (143, 207)
    assert len(base) == len(step) == 64


def test_step_away_from_the_edge_fails():
    # a rise before the edge, or on the falling edge, is not a BIST clock edge
    with pytest.raises(bm.BistMeasureError):
        bm.counted_clocks(110 * PERIOD + 149e-9, PERIOD, 150e-9, 32, 64)
    with pytest.raises(bm.BistMeasureError):
        bm.counted_clocks(110 * PERIOD + 51e-9, PERIOD, 150e-9, 32, 64)


def test_base_side_before_the_run_fails():
    with pytest.raises(bm.BistMeasureError):
        bm.counted_clocks(20 * PERIOD + 152e-9, PERIOD, 150e-9, 32, 64)


def test_first_rise_and_missing_edges():
    time = np.arange(0, 1e-6, 1e-9)
    voltage = np.where(time > 400.5e-9, 1.2, 0.0)
    assert bm.first_rise(time, voltage, 0.6) == pytest.approx(401e-9)
    with pytest.raises(bm.BistMeasureError):
        bm.first_rise(time, np.zeros_like(time), 0.6)
    with pytest.raises(bm.BistMeasureError):
        bm.first_rise(time, np.full_like(time, 1.2), 0.6)
    with pytest.raises(bm.BistMeasureError):
        bm.first_rise(time, voltage[:-3], 0.6)
