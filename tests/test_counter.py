import os
import subprocess
import sys

import numpy as np
import pytest

from benches import counter
from whalock.measure import MeasurementError
from whalock.sim import ROOT, SimulationError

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


# the post step on waveforms as the deck writes them

VDD = 1.8


def write_run(path, n, counts):
    """A wrdata file of one run at N whose frames count the given clock rises before tc."""
    period = 1 / (n * 50e6)
    first = 3e-9
    releases = [first - 0.25 * period, first + (n - 0.75) * period, first + (2 * n - 0.25) * period]
    ends = [first + ((frame + 1) * n - 1.2) * period for frame in range(3)]
    time = np.arange(0, first + (3 * n - 0.2) * period, period / 50)
    rises = first + period * np.arange(3 * n)
    clock = np.where(((time - first) % period < period / 2) & (time >= first), VDD, 0.0)
    load = np.full(time.size, VDD)
    tc = np.zeros(time.size)
    for release, end, count in zip(releases, ends, counts):
        load[(time > release) & (time < end)] = 0.0
        if count:
            terminal = rises[rises > release][count - 1] + 0.1 * period
            tc[(time > terminal) & (time < end)] = VDD
    data = np.column_stack([time, clock, load, tc])
    with open(path, "w") as handle:
        handle.write("time v(clk) v(load) v(tc)\n")
        np.savetxt(handle, data)


def write_bench(directory, wrong=None):
    for n in counter.N_VALUES:
        counts = [n - 1] * 3
        if wrong and wrong[0] == n:
            counts[wrong[1]] = wrong[2]
        write_run(directory / f"counter_n{n}.txt", n, counts)


def test_post_known_counts(tmp_path):
    write_bench(tmp_path)
    figures = dict(counter.figures(tmp_path, VDD))
    assert figures["count_n10_start"] == 9
    assert figures["count_n15_low"] == 14
    assert figures["count_errors"] == 0
    assert len(figures) == 3 * len(counter.N_VALUES) + 1


def test_post_wrong_count(tmp_path):
    write_bench(tmp_path, wrong=(12, 1, 10))
    figures = dict(counter.figures(tmp_path, VDD))
    assert figures["count_n12_high"] == 10
    assert figures["count_n12_low"] == 11
    assert figures["count_errors"] == 1


def test_post_missing_terminal_count(tmp_path):
    write_bench(tmp_path, wrong=(15, 2, 0))
    figures = dict(counter.figures(tmp_path, VDD))
    assert figures["count_n15_low"] == 0
    assert figures["count_errors"] == 1


def test_post_missing_run_fails(tmp_path):
    write_bench(tmp_path)
    (tmp_path / "counter_n13.txt").unlink()
    with pytest.raises(SimulationError):
        counter.figures(tmp_path, VDD)


def test_post_garbled_run_fails(tmp_path):
    write_bench(tmp_path)
    path = tmp_path / "counter_n11.txt"
    path.write_text(path.read_text()[:5000] + "nan ngspice stopped\n")
    with pytest.raises((SimulationError, ValueError)):
        counter.figures(tmp_path, VDD)
    path.write_text("time v(clk) v(load)\n0 0 1.8\n1e-9 1.8 1.8\n")
    with pytest.raises(MeasurementError):
        counter.figures(tmp_path, VDD)


def test_post_fails_the_bench(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8")
    result = subprocess.run([sys.executable, "-m", "benches.counter"], env=environment, cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert " = " not in result.stdout
