import numpy as np
import pytest

from benches import select
from whalock import sim
from whalock.measure import MeasurementError

N = 12
TREF = 20e-9
PERIOD = TREF / N


def frames_of(periods_per_frame, counts, gates_late=0.3e-9):
    """Launch, ring rise and gate edge times for frames of the given lengths and counts."""
    launches = [1e-9]
    for periods in periods_per_frame:
        launches.append(launches[-1] + periods * TREF)
    rises, gates = [], []
    for begin, end, count in zip(launches[:-1], launches[1:], counts):
        rises += list(begin + (end - begin) * (np.arange(count) + 0.5) / count)
        gates.append(end + gates_late)
    return np.array(launches), np.array(rises), np.array(gates), launches[-1] + TREF


def test_injected_frames_are_right():
    launches, rises, gates, stop = frames_of([1, 1, 1, 1], [N] * 4)
    frames = select.frame_checks(launches, rises, gates, N, TREF, stop)
    assert [frame["count"] for frame in frames] == [N, N, N, N]
    assert all(frame["right"] and frame["gates"] == 1 for frame in frames)


def test_short_and_long_frames_are_wrong():
    launches, rises, gates, stop = frames_of([1, 1, 1, 1], [N, N - 1, N + 1, N])
    frames = select.frame_checks(launches, rises, gates, N, TREF, stop)
    assert [frame["right"] for frame in frames] == [True, False, False, True]


def test_clean_miss_and_stall():
    launches, rises, gates, stop = frames_of([1, 2, 3, 1], [N, 2 * N - 1, 3 * N - 1, N])
    frames = select.frame_checks(launches, rises, gates, N, TREF, stop)
    assert [frame["periods"] for frame in frames] == [1, 2, 3, 1]
    assert [frame["right"] for frame in frames] == [True, True, False, True]


def test_miss_with_too_few_edges_is_wrong():
    launches, rises, gates, stop = frames_of([1, 2, 1], [N, N, N])
    frames = select.frame_checks(launches, rises, gates, N, TREF, stop)
    assert [frame["right"] for frame in frames] == [True, False, True]


def test_gate_edges_counted_per_frame():
    launches, rises, gates, stop = frames_of([1, 1, 1, 1], [N] * 4)
    doubled = np.sort(np.append(gates, gates[2] + 5e-9))
    frames = select.frame_checks(launches, rises, doubled, N, TREF, stop)
    assert [frame["gates"] for frame in frames] == [1, 1, 2, 1]
    frames = select.frame_checks(launches, rises, np.delete(gates, 2), N, TREF, stop)
    assert [frame["gates"] for frame in frames] == [1, 1, 0, 1]


def test_frame_past_the_run_is_left_out():
    launches, rises, gates, _ = frames_of([1, 1, 1, 1], [N] * 4)
    frames = select.frame_checks(launches, rises, gates, N, TREF, launches[-1] + 0.1 * TREF)
    assert len(frames) == 3


def test_missing_or_garbled_inputs_fail():
    launches, rises, gates, stop = frames_of([1, 1, 1], [N] * 3)
    with pytest.raises(MeasurementError):
        select.frame_checks(launches[:1], rises, gates, N, TREF, stop)
    with pytest.raises(MeasurementError):
        select.frame_checks(launches, [], gates, N, TREF, stop)
    with pytest.raises(MeasurementError):
        select.frame_checks(launches[::-1], rises, gates, N, TREF, stop)
    with pytest.raises(MeasurementError):
        select.frame_checks(launches, rises, [np.nan], N, TREF, stop)
    with pytest.raises(MeasurementError):
        select.frame_checks(launches[:2], rises, gates, N, TREF, launches[1])
    with pytest.raises(MeasurementError):
        select.frame_checks(launches, rises, gates, N, -TREF, stop)


def test_secant_vctrl_lands_on_an_exponential_curve():
    def frequency(vctrl):
        return 300e6 * np.exp(2.0 * (vctrl - 0.6))

    vctrl = select.secant_vctrl(0.9, frequency(0.9), 0.7, frequency(0.7), 500e6)
    assert abs(frequency(vctrl) / 500e6 - 1) < 1e-9
    assert select.secant_vctrl(0.7, frequency(0.7), 0.9, frequency(0.9), 500e6) == pytest.approx(vctrl)


def test_secant_vctrl_keeps_to_the_window():
    assert select.secant_vctrl(0.8, 400e6, 0.9, 500e6, 5e9) == 1.2
    assert select.secant_vctrl(0.8, 400e6, 0.9, 500e6, 1e6) == 0.6


def test_secant_vctrl_refuses_a_falling_or_flat_curve():
    with pytest.raises(sim.SimulationError):
        select.secant_vctrl(0.8, 500e6, 0.9, 400e6, 450e6)
    with pytest.raises(sim.SimulationError):
        select.secant_vctrl(0.8, 500e6, 0.9, 500e6, 450e6)
