import numpy as np
import pytest

from benches import osc
from benches.osc import BenchError

LEVELS = (0.6, 0.65, 0.9, 1.05, 1.2)


def square(frequency, stop=40e-9, step=5e-12):
    time = np.arange(0, stop, step)
    return time, np.where(np.sin(2 * np.pi * frequency * time) > 0, 1.8, 0.0)


def linear_band(f_at_0v6, slope_per_v):
    return np.array([f_at_0v6 + slope_per_v * (v - 0.6) for v in LEVELS])


# frequency of a plateau

def test_plateau_frequency_known():
    time, ring = square(600e6)
    assert osc.plateau_frequency(time, ring, 0.9, 2e-9, 38e-9) == pytest.approx(600e6, rel=1e-3)


def test_plateau_frequency_too_few_edges():
    time, ring = square(50e6)
    with pytest.raises(BenchError):
        osc.plateau_frequency(time, ring, 0.9, 2e-9, 38e-9)


def test_window_mean_known():
    time = np.linspace(0, 10e-9, 101)
    assert osc.window_mean(time, 2 * np.ones_like(time), 1e-9, 9e-9) == pytest.approx(2.0)
    with pytest.raises(BenchError):
        osc.window_mean(time, time, 11e-9, 12e-9)


# band curves

def test_curve_missing_point_fails():
    with pytest.raises(BenchError):
        osc.curve({0.6: 500.0, 0.9: 600.0}, (0.6, 0.9, 1.2))
    with pytest.raises(BenchError):
        osc.curve({0.6: 500.0, 0.9: float("nan"), 1.2: 700.0}, (0.6, 0.9, 1.2))


def test_frequency_at_interpolates_and_refuses_outside():
    band = linear_band(500.0, 400.0)
    assert osc.frequency_at(LEVELS, band, 0.7) == pytest.approx(540.0)
    with pytest.raises(BenchError):
        osc.frequency_at(LEVELS, band, 1.3)


def test_tuning_slope_known():
    # f proportional to vctrl + 0.4 V gives Kf = 1 / (vctrl + 0.4)
    levels = np.array(LEVELS)
    kf = osc.tuning_slope(levels, 300.0 * (levels + 0.4))
    assert kf == pytest.approx(1 / (levels + 0.4), rel=1e-6)


def test_tuning_slope_needs_points():
    with pytest.raises(BenchError):
        osc.tuning_slope((0.6, 1.2), (500.0, 600.0))


# overlap

def test_overlap_known():
    curves = {0: np.array([700.0, 900.0]), 1: np.array([600.0, 770.0])}
    assert osc.overlap(curves) == pytest.approx(10.0)


def test_overlap_worst_in_both_orders():
    tight = {0: np.array([700.0, 900.0]), 1: np.array([600.0, 714.0]), 2: np.array([500.0, 660.0])}
    wide = {0: np.array([700.0, 900.0]), 1: np.array([600.0, 800.0]), 2: np.array([500.0, 612.0])}
    assert osc.overlap(tight) == pytest.approx(2.0)
    assert osc.overlap(wide) == pytest.approx(2.0)


def test_overlap_ignores_bands_outside_window():
    curves = {0: np.array([1000.0, 1200.0]), 1: np.array([800.0, 900.0]), 2: np.array([600.0, 880.0])}
    assert osc.overlap(curves) == pytest.approx(10.0)


def test_overlap_needs_a_band_in_window():
    with pytest.raises(BenchError):
        osc.overlap({0: np.array([1000.0, 1200.0]), 1: np.array([900.0, 1100.0])})


# band order

def test_band_step_known():
    curves = {0: linear_band(700.0, 300.0), 1: linear_band(600.0, 300.0), 2: linear_band(550.0, 300.0)}
    # at 0.9 V: 790, 690, 640
    assert osc.band_step(curves, LEVELS) == pytest.approx(100 * (690 / 640 - 1))


def test_band_step_worst_in_both_orders():
    small_first = {0: linear_band(700.0, 0.0), 1: linear_band(690.0, 0.0), 2: linear_band(600.0, 0.0)}
    small_last = {0: linear_band(700.0, 0.0), 1: linear_band(610.0, 0.0), 2: linear_band(600.0, 0.0)}
    assert osc.band_step(small_first, LEVELS) == pytest.approx(100 * (700 / 690 - 1))
    assert osc.band_step(small_last, LEVELS) == pytest.approx(100 * (610 / 600 - 1))


def test_band_step_out_of_order_is_negative():
    curves = {0: linear_band(700.0, 300.0), 1: linear_band(500.0, 300.0), 2: linear_band(600.0, 300.0)}
    assert osc.band_step(curves, LEVELS) < 0
    with pytest.raises(BenchError):
        osc.band_step({0: linear_band(700.0, 300.0)}, LEVELS)


# drift margin

def test_search_band_keeps_fastest_band_not_fast():
    curves = {0: linear_band(700.0, 300.0), 1: linear_band(600.0, 300.0), 2: linear_band(500.0, 300.0)}
    # f at 0.65 V: 715, 615, 515
    assert osc.search_band(curves, LEVELS, 620.0) == 1
    assert osc.search_band(curves, LEVELS, 615.0) == 1
    assert osc.search_band(curves, LEVELS, 500.0) is None


def test_drift_margin_known():
    curves = {0: linear_band(700.0, 300.0), 1: linear_band(600.0, 300.0)}
    margin, target, band = osc.drift_margin(curves, LEVELS, [650.0])
    # band 1 runs 600 to 780 MHz: up 20%, down 7.69%
    assert band == 1 and target == 650.0
    assert margin == pytest.approx(100 * (1 - 600 / 650))


def test_drift_margin_worst_in_both_orders():
    curves = {0: linear_band(700.0, 300.0), 1: linear_band(600.0, 300.0)}
    low = osc.drift_margin(curves, LEVELS, [620.0, 760.0])
    high = osc.drift_margin(curves, LEVELS, [760.0, 620.0])
    # 620 MHz in band 1 leaves 3.2% below; 760 MHz in band 0 leaves 7.9% below
    assert low[0] == pytest.approx(high[0]) == pytest.approx(100 * (1 - 600 / 620))
    assert low[1] == high[1] == 620.0


def test_drift_margin_unreachable_target():
    curves = {0: linear_band(700.0, 300.0)}
    assert osc.drift_margin(curves, LEVELS, [600.0])[0] == -np.inf
    with pytest.raises(BenchError):
        osc.drift_margin(curves, LEVELS, [])


def test_locked_vctrl():
    band = linear_band(600.0, 300.0)
    assert osc.locked_vctrl(LEVELS, band, 690.0) == pytest.approx(0.9)
    with pytest.raises(BenchError):
        osc.locked_vctrl(LEVELS, band, 900.0)
    with pytest.raises(BenchError):
        osc.locked_vctrl(LEVELS, band[::-1], 690.0)


# loop gain

def test_loop_gain_known():
    # 14 uA, Kf 1 /V, 20 ns, 1 pF
    assert osc.loop_gain([14e-6], [1.0])[0] == pytest.approx(0.28)
    assert osc.loop_gain([14e-6], [1.0], capacitance=2e-12)[0] == pytest.approx(0.14)


def test_loop_gain_garbled():
    with pytest.raises(BenchError):
        osc.loop_gain([14e-6, 10e-6], [1.0])
    with pytest.raises(BenchError):
        osc.loop_gain([], [])
    with pytest.raises(BenchError):
        osc.loop_gain([np.nan], [1.0])


def test_ramp_capacitance_known():
    time = np.linspace(0, 20e-9, 401)
    assert osc.ramp_capacitance(time, 10e-6 * time / 1.1e-12, 10e-6) == pytest.approx(1.1e-12)
    with pytest.raises(BenchError):
        osc.ramp_capacitance(time, -time, 10e-6)


# settling

def test_settle_time_known():
    tau = 0.5e-9
    time = np.linspace(0, 10e-9, 4001)
    value = np.where(time < 1e-9, 0.8, 0.9 - 0.1 * np.exp(-(time - 1e-9) / tau))
    assert osc.settle_time(time, value, 1e-9) == pytest.approx(-tau * np.log(0.02), rel=0.02)


def test_settle_time_falling_step():
    tau = 1e-9
    time = np.linspace(0, 20e-9, 8001)
    value = np.where(time < 2e-9, 1.8, 1.0 + 0.8 * np.exp(-(time - 2e-9) / tau))
    assert osc.settle_time(time, value, 2e-9) == pytest.approx(-tau * np.log(0.02), rel=0.02)


def test_settle_time_unsettled_fails():
    time = np.linspace(0, 10e-9, 1001)
    with pytest.raises(BenchError):
        osc.settle_time(time, np.sin(2 * np.pi * time / 3e-9), 1e-9)
    with pytest.raises(BenchError):
        osc.settle_time(time, np.ones_like(time), 1e-9)


def bias_run(path, en_falls=True):
    """A bias run whose lines settle with 0.4 ns (vbp) and 0.8 ns (vbn) after en rises,
    and with 0.3 ns (vbp) and 0.6 ns (vbn) after the vctrl step."""
    time = np.linspace(0, osc.VCTRL_STEP_AT + 8e-9, 14001)
    edge = 50e-12
    rise, step = osc.EN_RISE + edge / 2, osc.VCTRL_STEP_AT + edge / 2
    off = (time > osc.EN_FALL + edge / 2) & (time < rise) if en_falls else np.zeros(time.size, bool)
    en = np.where(off, 0.0, 1.8)
    vctrl = np.where(time < step, 0.8, 1.0)
    after = np.maximum(time - rise, 0)
    later = np.maximum(time - step, 0)
    vbp = np.where(time < rise, 1.8, 1.0 + 0.8 * np.exp(-after / 0.4e-9)) - 0.1 * (1 - np.exp(-later / 0.3e-9))
    vbn = np.where(time < rise, 0.0, 0.5 - 0.5 * np.exp(-after / 0.8e-9)) + 0.1 * (1 - np.exp(-later / 0.6e-9))
    ring = np.where(time < 1e-12, -0.6e-3, np.where(off, -0.02e-3, -0.5e-3))
    logic = np.full(time.size, -0.1e-3)
    columns = np.column_stack([time, en, vctrl, vbp, vbn, np.zeros(time.size), ring, logic])
    with open(path, "w") as handle:
        handle.write("time v(en) v(vctrl) v(vbp) v(vbn) v(r4) i(vring) i(vlogic)\n")
        np.savetxt(handle, columns)
    return path


def test_analyse_bias_known(tmp_path):
    enable, control, parked, off = osc.analyse_bias(bias_run(tmp_path / "bias.txt"), 1.8)
    assert enable == pytest.approx(-0.8e-9 * np.log(0.02), rel=0.03)
    assert control == pytest.approx(-0.6e-9 * np.log(0.02), rel=0.03)
    assert parked == pytest.approx(0.7e-3)
    assert off == pytest.approx(0.12e-3, rel=1e-3)


def test_analyse_bias_needs_the_bias_off_and_on(tmp_path):
    with pytest.raises(BenchError):
        osc.analyse_bias(bias_run(tmp_path / "bias.txt", en_falls=False), 1.8)


# icp Kf over the window

def test_gain_spread_known():
    # a linear band gives Kf = slope / f, so icp proportional to f is flat and a fixed icp spreads f_max / f_min
    band = linear_band(500.0, 500.0)
    assert osc.gain_spread(LEVELS, band, 2e-6 * band) == pytest.approx(1.0, rel=1e-6)
    assert osc.gain_spread(LEVELS, band, np.full(5, 20e-6)) == pytest.approx(800.0 / 500.0, rel=1e-6)


def test_gain_spread_garbled():
    band = linear_band(500.0, 500.0)
    with pytest.raises(BenchError):
        osc.gain_spread(LEVELS, band, [20e-6] * 4)
    with pytest.raises(BenchError):
        osc.gain_spread(LEVELS, band, [20e-6, 20e-6, float("nan"), 20e-6, 20e-6])
    with pytest.raises(BenchError):
        osc.gain_spread(LEVELS, band[::-1], np.full(5, 20e-6))
    with pytest.raises(BenchError):
        osc.gain_spread(LEVELS[:2], band[:2], np.full(2, 20e-6))


def test_gain_spread_max_worst_in_both_orders():
    fast, slow = linear_band(700.0, 500.0), linear_band(500.0, 500.0)
    flat = {0: 2e-6 * fast, 1: np.full(5, 20e-6)}
    for pumps, worst in ((flat, 1), ({0: flat[1], 1: 2e-6 * slow}, 0)):
        spread, band = osc.gain_spread_max({0: fast, 1: slow}, pumps, LEVELS, [600.0, 750.0])
        assert band == worst
        assert spread == pytest.approx((1000.0 / 700.0, 800.0 / 500.0)[worst], rel=1e-6)


def test_gain_spread_max_only_bands_in_use():
    fast, slow = linear_band(700.0, 500.0), linear_band(500.0, 500.0)
    pumps = {0: np.full(5, 20e-6), 1: 2e-6 * slow}
    spread, band = osc.gain_spread_max({0: fast, 1: slow}, pumps, LEVELS, [600.0])
    assert (band, spread) == (1, pytest.approx(1.0))


def test_gain_spread_max_unreachable_target_fails():
    band = linear_band(500.0, 500.0)
    with pytest.raises(BenchError):
        osc.gain_spread_max({0: band}, {0: 2e-6 * band}, LEVELS, [400.0])
    with pytest.raises(BenchError):
        osc.gain_spread_max({0: band}, {0: 2e-6 * band}, LEVELS, [])
