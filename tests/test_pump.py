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
