import numpy as np
import pytest

from benches import buffers
from whalock.sim import SimulationError

PERIOD = 1.333e-9


def test_known_widths():
    rise = np.arange(5) * PERIOD
    widths = buffers.high_pulses(rise, rise + 0.4 * PERIOD)
    assert widths == pytest.approx(np.full(5, 0.4 * PERIOD))


def test_leading_fall_is_skipped():
    rise = np.arange(1, 5) * PERIOD
    fall = np.arange(5) * PERIOD + 0.5 * PERIOD
    assert buffers.high_pulses(rise, fall) == pytest.approx(np.full(4, 0.5 * PERIOD))


def test_crossings_out_of_turn_fail():
    with pytest.raises(SimulationError):
        buffers.high_pulses(np.array([0, 0.2, 1]) * PERIOD, np.array([0.5, 1.5]) * PERIOD)


def test_cut_pulse_counted():
    widths = np.full(6, 0.5 * PERIOD)
    assert buffers.short_pulses(widths, 0.5 * PERIOD) == 0
    widths[0] = 0.3 * PERIOD
    widths[-1] = 0.44 * PERIOD
    assert buffers.short_pulses(widths, 0.5 * PERIOD) == 2
    assert buffers.short_pulses(widths[::-1], 0.5 * PERIOD) == 2


def test_missing_inputs_fail():
    with pytest.raises(Exception):
        buffers.high_pulses([], [1e-9])
    with pytest.raises(SimulationError):
        buffers.short_pulses([], 0.5 * PERIOD)
    with pytest.raises(SimulationError):
        buffers.short_pulses([0.5 * PERIOD], float("nan"))
