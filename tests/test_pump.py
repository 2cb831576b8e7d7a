import pytest

from benches import pump
from whalock.sim import SimulationError


def test_known_mismatch():
    assert pump.mismatch_pct([45.0, 45.0, 40.0], [45.0, 45.0, 45.0]) == pytest.approx(500 / 42.5)


def test_worst_point_in_both_orders():
    up, down = [44.0, 45.0, 40.0], [46.0, 45.0, 45.0]
    assert pump.mismatch_pct(up, down) == pytest.approx(500 / 42.5)
    assert pump.mismatch_pct(down, up) == pytest.approx(500 / 42.5)
    assert pump.mismatch_pct(up[::-1], down[::-1]) == pytest.approx(500 / 42.5)


def test_equal_currents():
    assert pump.mismatch_pct([45.0, 46.0], [45.0, 46.0]) == 0


def test_bad_currents_fail():
    for up, down in (([], []), ([45.0], [45.0, 45.0]), ([45.0, float("nan")], [45.0, 45.0]),
                     ([-45.0], [45.0]), ([0.0], [45.0])):
        with pytest.raises(SimulationError):
            pump.mismatch_pct(up, down)


def test_balance_known_point():
    # 10 uA pump, balanced where fb lags ref by 12 ps
    skews = [-20.0, 20.0]
    charges = [10e-6 * (skew - 12.0) * 1e-12 for skew in skews]
    assert pump.balance_ps(skews, charges) == pytest.approx(12.0)


def test_balance_both_signs():
    skews = [-20.0, 0.0, 20.0]
    early = [25e-6 * (skew + 7.5) * 1e-12 for skew in skews]
    late = [25e-6 * (skew - 7.5) * 1e-12 for skew in skews]
    assert pump.balance_ps(skews, early) == pytest.approx(-7.5)
    assert pump.balance_ps(skews, late) == pytest.approx(7.5)
    assert pump.balance_ps(skews[::-1], late[::-1]) == pytest.approx(7.5)


def test_balance_bad_input_fails():
    for skews, charges in (([0.0], [1e-16]), ([-20.0, 20.0], [1e-16]), ([20.0, 20.0], [1e-16, 2e-16]),
                           ([-20.0, 20.0], [1e-16, float("nan")]), ([-20.0, 20.0], [3e-16, -1e-16]),
                           ([-20.0, 20.0], ["a", "b"])):
        with pytest.raises(SimulationError):
            pump.balance_ps(skews, charges)


def test_gain_nodes_lsb_first():
    assert pump.gain_nodes(3) == "logic_high logic_high logic_low logic_low"
    assert pump.gain_nodes(12) == "logic_low logic_low logic_high logic_high"
    for code in (-1, 16):
        with pytest.raises(SimulationError):
            pump.gain_nodes(code)


def test_unknown_bench_argument_fails_before_any_run(monkeypatch):
    monkeypatch.setattr(pump, "currents", lambda vdd: pytest.fail("a deck ran"))
    with pytest.raises(SimulationError):
        pump.main(["dc"])
