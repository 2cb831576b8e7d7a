import numpy as np
import pytest

from whalock import gain


def test_kf_of_a_parabola_is_exact():
    volts = np.array([0.6, 0.9, 1.2])
    hertz = 400e6 + 500e6 * (volts - 0.6) - 200e6 * (volts - 0.6) ** 2
    expected = (500e6 - 400e6 * 0.3) / (400e6 + 500e6 * 0.3 - 200e6 * 0.09)
    assert gain.kf(volts, hertz, 0.9) == pytest.approx(expected, rel=1e-9)


def test_kf_falls_where_the_tuning_flattens():
    volts = np.array([0.6, 0.75, 0.9, 1.05, 1.2])
    hertz = 1e9 * (1 - np.exp(-(volts - 0.3) / 0.3))
    assert gain.kf(volts, hertz, 0.6) > 2 * gain.kf(volts, hertz, 1.2)


def test_loop_gain_known_value():
    # 45 uA, 0.5 /V, 2.5 pF at 50 MHz: 45e-6 * 0.5 / (50e6 * 2.5e-12) = 0.18
    assert gain.loop_gain(45e-6, 0.5, 2.5e-12) == pytest.approx(0.18)
    assert gain.loop_gain(90e-6, 0.5, 2.5e-12) == pytest.approx(0.36)


def test_multiplier_of_the_legs():
    assert gain.multiplier(gain.GAIN_RESET) == 1.0
    assert gain.multiplier(0) == pytest.approx(0.4)
    assert gain.multiplier(15) == pytest.approx(3.4)
    with pytest.raises(gain.GainError):
        gain.multiplier(16)


def test_frames_to_flip_at_the_planned_gains():
    assert gain.frames_to_flip(0.28) == pytest.approx(3.8, abs=0.05)
    assert gain.frames_to_flip(0.18) == pytest.approx(6.3, abs=0.05)
    assert gain.frames_to_flip(0.44) == pytest.approx(2.2, abs=0.05)
    assert gain.frames_to_flip(0.28, swing=16) == pytest.approx(4.2, abs=0.05)


def test_garbled_tables_fail():
    with pytest.raises(gain.GainError):
        gain.kf([0.6, 0.9], [1e8, 2e8], 0.7)
    with pytest.raises(gain.GainError):
        gain.kf([0.6, 0.9, 0.8], [1e8, 2e8, 3e8], 0.7)
    with pytest.raises(gain.GainError):
        gain.kf([0.6, 0.9, 1.2], [1e8, np.nan, 3e8], 0.7)
    with pytest.raises(gain.GainError):
        gain.loop_gain([1e-6, 2e-6], [0.5], 1e-12)
    with pytest.raises(gain.GainError):
        gain.loop_gain(1e-6, 0.5, 0.0)


def test_calibrated_window_of_frames_four_and_five():
    low, high = gain.calibrated_window()
    assert low == pytest.approx(0.222, abs=0.001)
    assert high == pytest.approx(0.341, abs=0.001)
    assert low < 0.28 < high
    for g in (low + 0.001, high - 0.001):
        assert 3 < gain.frames_to_flip(g) <= 5
