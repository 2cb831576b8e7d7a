import numpy as np
import pytest

from benches import counter
from whalock.measure import MeasurementError

PERIOD = 2e-9


def square(first_rise, cycles):
    rises = first_rise + PERIOD * np.arange(cycles)
    return rises, rises + PERIOD / 2


# one frame released while the clock is low, tc 150 ps after the ninth rise
def frame(count=9, release=0.75e-9, tc_after=150e-12):
    rises, falls = square(1e-9, 12)
    tc = rises[count - 1] + tc_after
    return rises, falls, [release], [rises[10] + 0.6e-9], [tc]


def test_known_count():
    rises, _, releases, ends, tc = frame()
    assert counter.frame_counts(rises, ends, releases, tc) == [9]


def test_other_count():
    rises, _, releases, ends, tc = frame(count=4)
    assert counter.frame_counts(rises, ends, releases, tc) == [4]


def test_falling_edges_give_another_count():
    rises, falls, releases, ends, tc = frame()
    assert counter.frame_counts(falls, ends, releases, tc) == [8]


def test_release_while_high():
    rises, _, _, ends, tc = frame()
    assert counter.frame_counts(rises, ends, [rises[0] - PERIOD / 4], tc) == [9]


def test_two_frames_in_order():
    rises, _ = square(1e-9, 30)
    releases = [0.75e-9, rises[14] + 0.5e-9]
    ends = [rises[12] + 0.6e-9, rises[29] + 0.6e-9]
    tc = [rises[8] + 1e-10, rises[15 + 10] + 1e-10]
    assert counter.frame_counts(rises, ends, releases, tc) == [9, 11]


def test_missing_terminal_count_counts_zero():
    rises, _, releases, ends, _ = frame()
    assert counter.frame_counts(rises, ends, releases, []) == [0]


def test_terminal_count_twice_fails():
    rises, _, releases, ends, tc = frame()
    with pytest.raises(MeasurementError):
        counter.frame_counts(rises, ends, releases, tc + [tc[0] + PERIOD])


def test_unclosed_frame_fails():
    rises, _, releases, _, tc = frame()
    with pytest.raises(MeasurementError):
        counter.frame_counts(rises, [], releases, tc)


def test_missing_clock_fails():
    _, _, releases, ends, tc = frame()
    with pytest.raises(MeasurementError):
        counter.frame_counts([], ends, releases, tc)


def test_garbled_times_fail():
    rises, _, releases, ends, tc = frame()
    with pytest.raises(MeasurementError):
        counter.frame_counts(rises[::-1], ends, releases, tc)
    with pytest.raises(MeasurementError):
        counter.frame_counts(rises, ends, releases, [np.nan])


def test_clock_plan_matches_the_count():
    for n in (10, 15):
        points, loads, period = counter.clock_edges(n)
        times = np.array([at for at, level in points])
        levels = np.array([level for at, level in points])
        rises = times[1:][(levels[1:] == 1) & (levels[:-1] == 0)]
        releases, ends = loads[0::2], loads[1::2]
        tc = [ends[index] - 0.3 * period for index in range(len(ends))]
        assert counter.frame_counts(rises, ends, releases, tc) == [n - 1] * len(counter.FRAMES)
