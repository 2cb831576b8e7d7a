import numpy as np
import pytest

from benches import leak
from benches.leak import BenchError
from whalock.sim import SimulationError

LEVELS = (0.6, 0.65, 0.9, 1.05, 1.2)


def linear_band(f_at_0v6, slope_per_v):
    return np.array([f_at_0v6 + slope_per_v * (v - 0.6) for v in LEVELS])


# leak rate

def test_leak_rate_known():
    rates = leak.leak_rates([1e-9, -2e-9, 5e-12], [1e-12, 1e-12, 0.5e-12])
    assert rates == pytest.approx([1.0, -2.0, 0.01])


def test_leak_rate_bad_input_fails():
    for currents, farads in (([], []), ([1e-9], [1e-12, 1e-12]), ([np.nan], [1e-12]),
                             ([1e-9], [0.0]), ([1e-9], [-1e-12])):
        with pytest.raises(BenchError):
            leak.leak_rates(currents, farads)


# refresh interval

def test_interval_known():
    # 2 mV/us at 1/V drifts 0.2 %/us, so 1% takes 5 us
    interval, worst = leak.refresh_interval_us([2.0, 1.0], [1.0, 1.0])
    assert interval == pytest.approx(5.0)
    assert worst == 0


def test_interval_worst_in_both_orders():
    assert leak.refresh_interval_us([1.0, 2.0], [1.0, 1.0]) == pytest.approx((5.0, 1))
    assert leak.refresh_interval_us([2.0, 1.0], [1.0, 1.0]) == pytest.approx((5.0, 0))


def test_interval_sign_of_leak():
    assert leak.refresh_interval_us([-2.0, 1.0], [1.0, 1.0]) == pytest.approx((5.0, 0))
    assert leak.refresh_interval_us([1.0, -2.0], [1.0, 1.0]) == pytest.approx((5.0, 1))


def test_interval_weighs_tuning_slope():
    # the smaller leak sits where the ring tunes four times harder
    interval, worst = leak.refresh_interval_us([1.0, 0.5], [0.5, 2.0])
    assert interval == pytest.approx(10.0)
    assert worst == 1


def test_interval_bad_input_fails():
    for rates, kf in (([], []), ([1.0], [1.0, 1.0]), ([np.inf], [1.0]), ([1.0], [np.nan]),
                      ([1.0], [0.0]), ([1.0], [-1.0]), ([0.0, 0.0], [1.0, 1.0])):
        with pytest.raises(BenchError):
            leak.refresh_interval_us(rates, kf)


def test_drift_over_interval_known():
    assert leak.interval_drift_pct([2.0], [1.0], 2.5) == pytest.approx(0.5)
    assert leak.interval_drift_pct([2.0], [1.0], 0.0) == 0
    with pytest.raises(BenchError):
        leak.interval_drift_pct([2.0], [1.0], -1.0)


# REFRESH codes

def test_refresh_code_known():
    assert leak.refresh_code(40.96) == 8
    assert leak.refresh_code(40.9) == 7
    assert leak.refresh_code(5.0) == 0
    assert leak.refresh_code(1e6) == 255


def test_refresh_code_bad_interval_fails():
    for interval in (0.0, -3.0, np.nan):
        with pytest.raises(BenchError):
            leak.refresh_code(interval)


def test_refresh_reset_parsed():
    assert leak.refresh_reset("  localparam logic [7:0] REFRESH_RESET = 8'd8;\n") == 8
    assert leak.refresh_reset("localparam logic [7:0] REFRESH_RESET = 8'd24 ;") == 24
    assert 0 < leak.refresh_reset(leak.REGISTERS.read_text()) < 256


def test_refresh_reset_garbled_fails():
    for text in ("", "localparam logic [7:0] REFRESH_RESET = 8'h08;",
                 "REFRESH_RESET = 8'd8;\nREFRESH_RESET = 8'd4;"):
        with pytest.raises(BenchError):
            leak.refresh_reset(text)


# tuning slope

def test_worst_slopes_known_in_both_orders():
    slow = linear_band(500e6, 250e6)
    steep = linear_band(400e6, 400e6)
    expected = [400 / 400, 400 / 520, 400 / 640]
    assert leak.worst_slopes({0: slow, 15: steep}, LEVELS) == pytest.approx(expected)
    assert leak.worst_slopes({0: steep, 15: slow}, LEVELS) == pytest.approx(expected)
    assert leak.worst_slopes({0: slow}, LEVELS) == pytest.approx([250 / 500, 250 / 575, 250 / 650])


def test_worst_slopes_missing_curve_fails():
    with pytest.raises(BenchError):
        leak.worst_slopes({}, LEVELS)


# log

LOG = """
leak_a_0p6 = 1.2e-11
supply_a_0p6 = 2.0e-05
farad_0p6 = 9.1e-13
leak_a_0p9 = -1.0e-10
supply_a_0p9 = 2.1e-05
farad_0p9 = 9.2e-13
leak_a_1p2 = -2.2e-10
supply_a_1p2 = 2.2e-05
farad_1p2 = 9.3e-13
"""


def test_read_leak_known():
    currents, farads, supplies = leak.read_leak(LOG)
    assert currents == pytest.approx([1.2e-11, -1.0e-10, -2.2e-10])
    assert farads == pytest.approx([9.1e-13, 9.2e-13, 9.3e-13])
    assert supplies == pytest.approx([2.0e-5, 2.1e-5, 2.2e-5])


def test_read_leak_missing_or_garbled_fails():
    for log in ("", LOG.replace("farad_0p9", "farad_0p8"), LOG.replace("-2.2e-10", "nan?")):
        with pytest.raises(SimulationError):
            leak.read_leak(log)
