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


VDD = 1.8


def square(time, rises, width, edge=100e-12):
    level = np.zeros_like(time)
    for at in rises:
        level += np.clip((time - at) / edge + 0.5, 0, 1) - np.clip((time - at - width) / edge + 0.5, 0, 1)
    return VDD * level


# the PFD on-times, decision times and capture trials

def test_on_times_known_and_open_ended():
    time = np.linspace(0, 10e-9, 10001)
    wave = square(time, [1e-9, 5e-9], 2e-9) + square(time, [9e-9], 5e-9)
    lengths = select.on_times(time, wave, VDD)
    assert np.allclose(lengths, [2e-9, 2e-9, 1e-9], atol=2e-12)
    assert select.on_times(time, np.full_like(time, VDD), VDD) == pytest.approx([10e-9])
    assert select.on_times(time, np.zeros_like(time), VDD).size == 0


def test_on_times_leave_out_the_pulse_from_the_operating_point():
    time = np.linspace(0, 10e-9, 10001)
    # high from the start until 2.5 ns, then a 1 ns hold after the launch at 1 ns
    wave = np.where(time < 2.5e-9, VDD, 0.0) + square(time, [4e-9], 1e-9)
    assert np.allclose(select.on_times(time, wave, VDD, 1e-9), [1e-9], atol=2e-12)
    assert np.allclose(select.on_times(time, wave, VDD), [2.5e-9, 1e-9], atol=2e-12)
    # a pulse that rose before the launch and never ended still counts
    stuck = np.where(time < 0.5e-9, 0.0, VDD)
    assert select.on_times(time, stuck, VDD, 1e-9) == pytest.approx([9.5e-9], abs=2e-12)
    assert select.on_times(time, np.full_like(time, VDD), VDD, 1e-9) == pytest.approx([10e-9])


def test_decision_times_pair_each_sel_rise_with_the_fall_before():
    falls = np.array([1e-9, 2e-9, 3e-9])
    rises = np.array([1.25e-9, 3.1e-9])
    assert np.allclose(select.decision_times(falls, rises, 1e-9), [0.25e-9, 0.1e-9])
    assert select.decision_times(falls, np.array([1.7e-9]), 1e-9).size == 0


def trial_edges(n, period, lateness, relaunch=True, count=None):
    reference = np.array([1e-9, 1e-9 + (n + 0.35) * period, 0.0])
    reference[2] = reference[1] + n * period
    start = reference[1] + 0.2e-9
    count = n if count is None else count
    nth = reference[2] + lateness
    rises = nth - (n - 1 - np.arange(count + 3)) * period
    rises = rises[rises > start]
    launches = [reference[0] + 0.2e-9, start]
    if relaunch:
        launches.append(max(reference[2], nth) + 0.3e-9)
        rises = np.concatenate([rises[rises <= launches[-1]][:count], [launches[-1] + 0.6 * period]])
    return np.array(launches), np.sort(rises), reference


def test_capture_trial_known_lateness_and_outcome():
    period = 1 / 728.2e6
    launches, rises, reference = trial_edges(15, period, 0.35e-9)
    lateness, count, relaunched = select.capture_trial(launches, rises, reference, 15)
    assert lateness == pytest.approx(0.35e-9)
    assert (count, relaunched) == (15, True)
    launches, rises, reference = trial_edges(15, period, -0.2e-9)
    assert select.capture_trial(launches, rises, reference, 15)[0] == pytest.approx(-0.2e-9)
    launches, rises, reference = trial_edges(15, period, 0.6e-9, relaunch=False)
    lateness, count, relaunched = select.capture_trial(launches, rises, reference, 15)
    assert lateness == pytest.approx(0.6e-9) and count >= 15 and not relaunched


def test_capture_trial_stalled_ring_has_no_lateness():
    period = 1 / 728.2e6
    launches, rises, reference = trial_edges(15, period, 0.35e-9, relaunch=False)
    stalled = rises[rises < reference[2] - 2 * period]
    lateness, count, relaunched = select.capture_trial(launches, stalled, reference, 15)
    assert lateness is None and not relaunched and count < 15


def test_capture_trial_garbled_inputs_fail():
    period = 1 / 728.2e6
    launches, rises, reference = trial_edges(15, period, 0.3e-9)
    with pytest.raises(MeasurementError):
        select.capture_trial(launches[:1], rises, reference, 15)
    with pytest.raises(MeasurementError):
        select.capture_trial(launches, rises, reference[:2], 15)
    with pytest.raises(MeasurementError):
        select.capture_trial(launches, rises, reference[::-1], 15)


def test_capture_range_takes_the_latest_clean_trial():
    trials = [(100e-12, True), (450e-12, False), (380e-12, True), (400e-12, False)]
    assert select.capture_range(trials) == pytest.approx(380e-12)
    assert select.capture_range(trials[::-1]) == pytest.approx(380e-12)
    with pytest.raises(MeasurementError):
        select.capture_range([(100e-12, False)])
    with pytest.raises(MeasurementError):
        select.capture_range([(np.nan, True)])


# the post step on files as the deck writes them

VDD_RUN = VDD
PERIODS = {12: 1 / 607.5e6, 15: 1 / 728.2e6}
DECISION = 0.2e-9
REF_DELAY = 0.3e-9


def write_columns(path, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        np.savetxt(handle, np.column_stack(list(columns.values())))


def ring_frames(frames, period):
    """Ring rises, sel pulses and launches for frames given as (launch, rises, next launch)."""
    rises, sel_rises, sel_widths = [], [], []
    for begin, count, end in frames:
        spacing = period if end is None else min(period, (end - begin) / count)
        edges = begin + (np.arange(count) + 0.5) * spacing
        rises += list(edges)
        if end is not None:
            sel_rises.append(edges[-1] - spacing / 2 + DECISION)
            sel_widths.append(end - sel_rises[-1])
    return np.array(rises), np.array(sel_rises), np.array(sel_widths)


def write_fixed(path, n, period, phase, up_width, extra=0):
    """A run of 2.6 reference periods from the launch: a miss every other frame at phase 0.5."""
    tref = (n - phase) * period
    stop = 1e-9 + 2.6 * tref
    time = np.arange(0, stop, period / 40)
    reference = 1e-9 + tref * np.arange(3)
    launches = reference + 0.2e-9
    if phase >= 0.5:
        frames = [(launches[0], 2 * n - 1, launches[2])]
    else:
        frames = [(launches[0], n, launches[1]), (launches[1], n + extra, launches[2])]
    frames.append((launches[2], n, None))
    rises, sel_rises, sel_widths = ring_frames(frames, period)
    ring = square(time, rises, period / 2)
    sel = square(time, [-1e-9], launches[0] + 1e-9)
    sel += sum(square(time, [rise], width) for rise, width in zip(sel_rises, sel_widths))
    write_columns(path, {
        "time": time, "v(r0)": ring, "v(r2)": ring, "v(r4)": ring,
        "v(ref)": square(time, reference - REF_DELAY, tref / 2),
        "v(refd)": square(time, reference, tref / 2),
        "v(sel)": sel, "v(tc)": np.zeros_like(time),
        "v(refg)": square(time, reference[:2 if phase >= 0.5 else 3] + 0.5e-9, tref / 4),
        "v(lastd)": np.zeros_like(time),
        "v(up)": square(time, reference + 0.5e-9, up_width),
        "v(dn)": square(time, reference + 0.5e-9, 0.1e-9),
    })


def write_trial(path, n, period, lateness, injected, up_width):
    launches, rises, reference = trial_edges(n, period, lateness, relaunch=injected)
    stop = reference[2] + 2.5e-9
    time = np.arange(0, stop, period / 40)
    ring = square(time, rises, period / 2)
    sel = square(time, [-1e-9], launches[0] + 1e-9)
    sel += sum(square(time, [launch - 0.5e-9], 0.5e-9) for launch in launches[1:])
    write_columns(path, {
        "time": time, "v(r0)": ring, "v(r2)": ring, "v(r4)": ring,
        "v(ref)": square(time, reference - REF_DELAY, 5e-9),
        "v(refd)": square(time, reference, 5e-9),
        "v(sel)": sel, "v(tc)": np.zeros_like(time),
        "v(refg)": square(time, reference + 0.5e-9, 1e-9),
        "v(lastd)": np.zeros_like(time),
        "v(up)": square(time, [reference[2] + 0.5e-9], up_width),
        "v(dn)": np.zeros_like(time),
    })


def write_bench(directory, reach=None, hold=None, extra=None, misses=True):
    """Settings, fixed runs and capture trials; reach gives each N's latest clean trial."""
    reach = reach or {12: 380e-12, 15: 420e-12}
    hold = hold or {12: 1.5e-9, 15: 2e-9}
    for n, period in PERIODS.items():
        (directory / f"select_n{n}.txt").write_text(
            f"band = {6 if n == 12 else 3}\nvctrl = 0.845\nperiod = {period:.10e}\n")
        for index, phase in enumerate(select.PHASES):
            more = extra[2] if extra and extra[:2] == (n, index) else 0
            width = hold[n] if phase >= 0.5 else 0.1e-9
            write_fixed(directory / f"inject_n{n}_{index}.txt", n, period, phase, width, more)
        latenesses = [0.0, reach[n], reach[n] + 150e-12, reach[n] - 100e-12, reach[n] + 60e-12]
        for trial, lateness in enumerate(latenesses):
            injected = lateness <= reach[n] or not misses
            write_trial(directory / f"capture_n{n}_{trial}.txt", n, period, lateness, injected, 0.4e-9)


def test_post_known_figures(tmp_path):
    write_bench(tmp_path)
    figures = dict(select.figures(tmp_path, VDD))
    assert figures["frames"] == "20"
    assert figures["count_errors"] == "0"
    assert figures["gate_errors"] == "0"
    assert figures["runt_frames"] == "0"
    assert figures["edges_per_frame_min"] == "12"
    assert figures["edges_per_frame_max"] == "29"
    assert figures["band_n12"] == "6"
    assert figures["ring_mhz_n15"] == "728.2"
    assert figures["misses_n15_p687"] == "1"
    assert figures["misses_n15_p0"] == "0"
    assert figures["capture_range_n12_ps"] == "380"
    assert figures["capture_range_n15_ps"] == "420"
    assert figures["capture_range_ps"] == "380"
    assert figures["decision_ps"] == "200"
    assert figures["ref_delay_ps"] == "300"
    assert figures["pfd_longest_on_ns"] == "2.000"


def test_post_worst_in_both_orders(tmp_path):
    write_bench(tmp_path, reach={12: 450e-12, 15: 390e-12}, hold={12: 3e-9, 15: 1e-9})
    figures = dict(select.figures(tmp_path, VDD))
    assert figures["capture_range_ps"] == "390"
    assert figures["pfd_longest_on_ns"] == "3.000"


def test_post_wrong_count(tmp_path):
    write_bench(tmp_path, extra=(15, 1, 1))
    figures = dict(select.figures(tmp_path, VDD))
    assert figures["count_errors"] == "1"
    assert figures["edges_n15_p0"] == "16"
    assert figures["edges_per_frame_max"] == "29"


def test_post_missing_or_garbled_files_fail(tmp_path):
    write_bench(tmp_path)
    (tmp_path / "inject_n15_2.txt").unlink()
    with pytest.raises(sim.SimulationError):
        select.figures(tmp_path, VDD)
    write_bench(tmp_path)
    (tmp_path / "capture_n12_3.txt").unlink()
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


def test_post_without_a_miss_fails(tmp_path):
    write_bench(tmp_path, misses=False)
    for n, period in PERIODS.items():
        write_fixed(tmp_path / f"inject_n{n}_2.txt", n, period, 0.4, 1e-9)
    with pytest.raises(MeasurementError):
        select.figures(tmp_path, VDD)
