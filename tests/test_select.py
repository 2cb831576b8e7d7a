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


# the post step on files as the deck writes them

VDD = 1.8
PERIODS = {12: 1 / 607.5e6, 15: 1 / 728.2e6}


def square(time, rises, width, edge=40e-12):
    level = np.zeros_like(time)
    for at in rises:
        level += np.clip((time - at) / edge + 0.5, 0, 1) - np.clip((time - at - width) / edge + 0.5, 0, 1)
    return VDD * level


def write_run(path, n, period, phase, extra=0):
    """An injection run of three frames, the second holding extra ring edges."""
    tref = (n - phase) * period
    stop = 1e-9 + 3.6 * tref
    time = np.arange(0, stop, period / 20)
    launches = 1.2e-9 + tref * np.arange(4)
    rises = []
    for frame, begin in enumerate(launches[:3]):
        count = n + (extra if frame == 1 else 0)
        rises += list(begin + (np.arange(count) + 0.5) * tref / count)
    rises = np.array(rises)
    ring = square(time, rises, period / 4)
    columns = {
        "time": time, "v(r0)": ring, "v(r2)": ring, "v(r4)": ring,
        "v(ref)": square(time, launches - 0.2e-9, tref / 2),
        "v(sel)": square(time, launches - tref / 2, tref / 2),
        "v(tc)": np.zeros_like(time),
        "v(refg)": square(time, launches + 0.3e-9, tref / 4),
    }
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        np.savetxt(handle, np.column_stack(list(columns.values())))


def write_bench(directory, extra=None):
    for n, period in PERIODS.items():
        (directory / f"select_n{n}.txt").write_text(
            f"band = {6 if n == 12 else 3}\nvctrl = 0.845\nperiod = {period:.10e}\n")
        for index, phase in enumerate(select.PHASES):
            more = extra[2] if extra and extra[:2] == (n, index) else 0
            write_run(directory / f"inject_n{n}_{index}.txt", n, period, phase, more)


def test_post_known_figures(tmp_path):
    write_bench(tmp_path)
    figures = dict(select.figures(tmp_path, VDD))
    assert figures["frames"] == "30"
    assert figures["count_errors"] == "0"
    assert figures["gate_errors"] == "0"
    assert figures["runt_frames"] == "0"
    assert figures["edges_per_frame_min"] == "12"
    assert figures["edges_per_frame_max"] == "15"
    assert figures["band_n12"] == "6"
    assert figures["ring_mhz_n15"] == "728.2"
    assert figures["edges_n12_pm658"] == "12"
    assert figures["edges_n12_p823"] == "12"
    assert figures["misses_n15_p549"] == "0"


def test_post_wrong_count(tmp_path):
    write_bench(tmp_path, extra=(15, 3, 1))
    figures = dict(select.figures(tmp_path, VDD))
    assert figures["count_errors"] == "1"
    assert figures["edges_n15_p549"] == "16"
    assert figures["edges_per_frame_max"] == "16"


def test_post_missing_or_garbled_files_fail(tmp_path):
    write_bench(tmp_path)
    (tmp_path / "inject_n15_4.txt").unlink()
    with pytest.raises(sim.SimulationError):
        select.figures(tmp_path, VDD)
    write_bench(tmp_path)
    (tmp_path / "select_n12.txt").write_text("band = 6\nvctrl = 0.845\n")
    with pytest.raises(MeasurementError):
        select.figures(tmp_path, VDD)
    (tmp_path / "select_n12.txt").write_text("band = 6\nvctrl = 0.845\nperiod = -1.6e-09\n")
    with pytest.raises(MeasurementError):
        select.figures(tmp_path, VDD)
    write_bench(tmp_path)
    path = tmp_path / "inject_n12_2.txt"
    path.write_text("time v(r0) v(r4)\n0 0 0\n1e-9 1.8 1.8\n")
    with pytest.raises(MeasurementError):
        select.figures(tmp_path, VDD)
