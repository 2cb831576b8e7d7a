import numpy as np
import pytest

from whalock import measure, plots
from whalock.measure import MeasurementError

PS = 1e-12
REFERENCE_PERIOD = 20e-9
N = 12
LATENCY = 0.5e-9


def clock(periods=20, n=N, long_ps=40.0, jitter_ps=0.0, seed=1):
    """clk_out edges of an MDLL whose last cycle is long_ps longer than the others.

    Each injected falling edge lies at a reference edge plus LATENCY, half an
    ordinary cycle after the last rising edge of the period.
    """
    ordinary = (REFERENCE_PERIOD - long_ps * PS) / n
    reference = REFERENCE_PERIOD * np.arange(periods + 1)
    first = reference + LATENCY + ordinary / 2 + long_ps * PS
    rise = (first[:, None] + ordinary * np.arange(n)).ravel()
    fall = rise + ordinary / 2
    if jitter_ps:
        generator = np.random.default_rng(seed)
        rise = rise + generator.normal(0, jitter_ps * PS, rise.size)
        fall = fall + generator.normal(0, jitter_ps * PS, fall.size)
    return rise, fall, reference


def frames_of(errors_ps, counts=None):
    """Frames with chosen errors and counts, for the lock checks."""
    errors = np.asarray(errors_ps, dtype=float) * PS
    counts = np.full(errors.size, N) if counts is None else np.asarray(counts)
    start = REFERENCE_PERIOD * np.arange(errors.size)
    offset = np.zeros(errors.size)
    return measure.Frames(start, start + REFERENCE_PERIOD, counts, errors, [None] * errors.size, offset)


# crossings

def test_crossings_rise_and_fall():
    time = np.linspace(0.5e-9, 3.5e-9, 301)
    voltage = 0.9 + 0.9 * np.sin(2 * np.pi * time / 2e-9)
    assert measure.crossings(time, voltage, 0.9, "rise") == pytest.approx([2e-9], abs=1e-12)
    assert measure.crossings(time, voltage, 0.9, "fall") == pytest.approx([1e-9, 3e-9], abs=1e-12)


def test_crossings_garbled():
    with pytest.raises(MeasurementError):
        measure.crossings([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(MeasurementError):
        measure.crossings([0, 1], [0, 1], 0.5, "up")


# periods

def test_periods():
    assert measure.periods([0, 1e-9, 2.5e-9]) == pytest.approx([1e-9, 1.5e-9])


@pytest.mark.parametrize("rise", [[], [1e-9], [2e-9, 1e-9, 3e-9], [0, np.nan, 2e-9], "edges"])
def test_periods_garbled(rise):
    with pytest.raises(MeasurementError):
        measure.periods(rise)


# reference frames

@pytest.mark.parametrize("long_ps", [40.0, -40.0, 80.0])
def test_frames_error_and_count(long_ps):
    rise, fall, reference = clock(long_ps=long_ps)
    frames = measure.reference_frames(rise, fall, reference, LATENCY)
    assert len(frames) == 20
    assert np.all(frames.count == N)
    assert frames.error / PS == pytest.approx(np.full(20, long_ps), abs=0.01)
    assert frames.offset / PS == pytest.approx(np.zeros(20), abs=0.01)
    ordinary = (REFERENCE_PERIOD - long_ps * PS) / N
    assert frames.cycles[3][:-1] == pytest.approx(np.full(N - 1, ordinary), rel=1e-9)
    assert frames.cycles[3][-1] == pytest.approx(ordinary + long_ps * PS, rel=1e-9)
    assert frames.start[5] == pytest.approx(5 * REFERENCE_PERIOD + LATENCY)


def test_frames_with_jitter():
    rise, fall, reference = clock(jitter_ps=2.0, seed=7)
    frames = measure.reference_frames(rise, fall, reference, LATENCY)
    assert np.all(frames.count == N)
    assert np.all(np.abs(frames.error / PS - 40) < 10)
    assert np.mean(frames.error) / PS == pytest.approx(40, abs=2)


def test_frames_count_extra_and_missing_cycle():
    rise, fall, reference = clock(long_ps=0.0)
    # drop one cycle from period 4 and add a runt cycle to period 9
    keep = np.ones(rise.size, bool)
    keep[4 * N + 5] = False
    rise_four, fall_four = rise[keep], fall[keep]
    runt = 9 * N + 2
    rise_nine = np.sort(np.append(rise, rise[runt] + 0.4e-9))
    fall_nine = np.sort(np.append(fall, rise[runt] + 0.2e-9))

    frames = measure.reference_frames(rise_four, fall_four, reference, LATENCY)
    assert frames.count[4] == N - 1
    assert np.all(np.delete(frames.count, 4) == N)

    frames = measure.reference_frames(rise_nine, fall_nine, reference, LATENCY)
    assert frames.count[9] == N + 1
    assert np.all(np.delete(frames.count, 9) == N)


def test_frames_drop_unclosed_period():
    rise, fall, reference = clock()
    frames = measure.reference_frames(rise[:-N], fall[:-N], reference, LATENCY)
    assert len(frames) == 19


def test_frames_swapped_edges_fail():
    rise, fall, reference = clock()
    with pytest.raises(MeasurementError):
        measure.reference_frames(fall, rise, reference, LATENCY)


def test_frames_wrong_latency_fails():
    rise, fall, reference = clock()
    half_cycle = REFERENCE_PERIOD / N / 2
    with pytest.raises(MeasurementError):
        measure.reference_frames(rise, fall, reference, LATENCY + half_cycle)
    # latency in nanoseconds instead of seconds
    with pytest.raises(MeasurementError):
        measure.reference_frames(rise, fall, reference, 0.5)


def test_frames_garbled_inputs_fail():
    rise, fall, reference = clock()
    with pytest.raises(MeasurementError):
        measure.reference_frames(rise, fall, reference[:1], LATENCY)
    with pytest.raises(MeasurementError):
        measure.reference_frames([], fall, reference, LATENCY)
    with pytest.raises(MeasurementError):
        measure.reference_frames(rise, np.delete(fall, 30), reference, LATENCY)
    with pytest.raises(MeasurementError):
        measure.reference_frames(rise, fall, reference, float("nan"))


# lock

def test_locked_cycles_at_end():
    assert measure.locked_cycles(frames_of([300, 120, 20, -30, 10, 0, 5]), N) == 5
    assert measure.locked_cycles(frames_of([0, 0, 0, 0, 70]), N) == 0
    assert measure.locked_cycles(frames_of([0, 0, 0, 0, -70]), N) == 0
    assert measure.locked_cycles(frames_of([0, 0, 0]), N) == 3


def test_locked_cycles_limit_and_count():
    assert measure.locked_cycles(frames_of([60, 49, -49]), N) == 2
    assert measure.locked_cycles(frames_of([60, 49, -49]), N, limit_ps=30) == 0
    assert measure.locked_cycles(frames_of([0, 0, 0, 0], counts=[N, N, N - 1, N]), N) == 1
    assert measure.locked_cycles(frames_of([0, 0, 0, 0], counts=[N, N, N, N + 1]), N) == 0


def test_locked_cycles_from_edges():
    rise, fall, reference = clock(long_ps=40.0)
    frames = measure.reference_frames(rise, fall, reference, LATENCY)
    assert measure.locked_cycles(frames, N) == 20
    assert measure.locked_cycles(frames, N + 1) == 0
    rise, fall, reference = clock(long_ps=80.0)
    frames = measure.reference_frames(rise, fall, reference, LATENCY)
    assert measure.locked_cycles(frames, N) == 0


def test_locked_cycles_garbled():
    with pytest.raises(MeasurementError):
        measure.locked_cycles(frames_of([]), N)
    with pytest.raises(MeasurementError):
        measure.locked_cycles(frames_of([0, 0]), 12.5)


def test_relock_cycles():
    errors = [500] * 3 + [200, 90, 60, 40, 20, 10, 0, 0, 0, 0, 0, 0, 0]
    # wake at period 3, locked from period 6, so the eighth locked period is 13
    assert measure.relock_cycles(frames_of(errors), N, 3) == 11
    assert measure.relock_cycles(frames_of(errors), N, 6) == 8
    assert measure.relock_cycles(frames_of(errors), N, 3, hold=4) == 7


def test_relock_cycles_needs_an_unbroken_run():
    errors = [0] * 7 + [80] + [0] * 8 + [80]
    assert measure.relock_cycles(frames_of(errors), N, 0) == 16
    counts = [N] * 7 + [N + 1] + [N] * 9
    assert measure.relock_cycles(frames_of([0] * 17, counts), N, 0) == 16


def test_relock_cycles_never_locks():
    with pytest.raises(MeasurementError):
        measure.relock_cycles(frames_of([0] * 7 + [80] + [0] * 7), N, 0)
    with pytest.raises(MeasurementError):
        measure.relock_cycles(frames_of([0] * 20), N, 20)
    with pytest.raises(MeasurementError):
        measure.relock_cycles(frames_of([0] * 20), N, 2.5)


def test_frame_index():
    frames = frames_of([0] * 5)
    assert measure.frame_index(frames, 2 * REFERENCE_PERIOD) == 2
    assert measure.frame_index(frames, 2.1 * REFERENCE_PERIOD) == 3
    with pytest.raises(MeasurementError):
        measure.frame_index(frames, 4.5 * REFERENCE_PERIOD)


def test_locked_span():
    frames = frames_of([300, 120, 0, 0, 0])
    assert measure.locked_span(frames, N) == pytest.approx((2 * REFERENCE_PERIOD, 5 * REFERENCE_PERIOD))
    with pytest.raises(MeasurementError):
        measure.locked_span(frames_of([0, 0, 90]), N)


# output periods

def test_period_excess_long_last_cycle():
    rise, _, _ = clock(long_ps=40.0)
    start, stop = LATENCY, 20 * REFERENCE_PERIOD + LATENCY
    # longest is 40 ps above the others, the mean only 40/12 ps above them
    assert measure.period_excess(rise, start, stop) / PS == pytest.approx(40 * 11 / 12, abs=0.01)
    ordinary = (REFERENCE_PERIOD - 40 * PS) / N
    assert measure.shortest_period(rise, start, stop) == pytest.approx(ordinary, rel=1e-9)


def test_period_excess_short_last_cycle():
    rise, _, _ = clock(long_ps=-40.0)
    start, stop = LATENCY, 20 * REFERENCE_PERIOD + LATENCY
    ordinary = (REFERENCE_PERIOD + 40 * PS) / N
    assert measure.period_excess(rise, start, stop) / PS == pytest.approx(40 / 12, abs=0.01)
    assert measure.shortest_period(rise, start, stop) == pytest.approx(ordinary - 40 * PS, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_period_excess_picks_longest(order):
    lengths = np.array([1.0, 1.3, 1.1, 0.9, 1.0])[::order] * 1e-9
    rise = np.concatenate([[0], np.cumsum(lengths)])
    assert measure.period_excess(rise, 0, rise[-1]) == pytest.approx(0.24e-9)
    assert measure.shortest_period(rise, 0, rise[-1]) == pytest.approx(0.9e-9)


def test_period_excess_garbled():
    rise, _, _ = clock()
    with pytest.raises(MeasurementError):
        measure.period_excess(rise, 5e-9, 5e-9)
    with pytest.raises(MeasurementError):
        measure.period_excess(rise, 1.0, 2.0)
    with pytest.raises(MeasurementError):
        measure.shortest_period(rise[::-1], 0, 1e-6)


# power

def test_average_power_constant():
    time = np.linspace(0, 40e-9, 101)
    current = np.full(time.size, -5e-3)
    assert measure.average_power(time, current, 1.8, 0, 40e-9) == pytest.approx(9e-3)
    assert measure.average_power(time, current, np.full(time.size, 1.71), 0, 20e-9) == pytest.approx(8.55e-3)


def test_average_power_uneven_steps():
    # dense steps in the first reference period, sparse in the second
    time = np.concatenate([np.linspace(0, 20e-9, 2001), np.linspace(20.5e-9, 40e-9, 40)])
    current = np.where(time < 20.25e-9, -2e-3, -6e-3)
    assert measure.average_power(time, current, 1.8, 0, 40e-9) == pytest.approx(7.2e-3, rel=0.01)
    assert measure.average_power(time, current, 1.8, 20.5e-9, 40e-9) == pytest.approx(10.8e-3)


def test_average_power_sign_and_garbled():
    time = np.linspace(0, 40e-9, 101)
    with pytest.raises(MeasurementError):
        measure.average_power(time, np.full(time.size, 5e-3), 1.8, 0, 40e-9)
    with pytest.raises(MeasurementError):
        measure.average_power(time, np.full(time.size - 1, -5e-3), 1.8, 0, 40e-9)
    with pytest.raises(MeasurementError):
        measure.average_power(time, np.full(time.size, -5e-3), 1.8, 0, 60e-9)
    with pytest.raises(MeasurementError):
        measure.average_power(time, np.full(time.size, np.nan), 1.8, 0, 40e-9)


# worst of several runs

@pytest.mark.parametrize("values", [[12, 9], [9, 12]])
def test_worst_locked(values):
    assert measure.worst_locked(values) == 9


@pytest.mark.parametrize("values", [[13, 20], [20, 13]])
def test_worst_relock(values):
    assert measure.worst_relock(values) == 20


@pytest.mark.parametrize("function", [measure.worst_locked, measure.worst_relock])
@pytest.mark.parametrize("values", [[], [12, None], [12, float("nan")]])
def test_worst_garbled(function, values):
    with pytest.raises(MeasurementError):
        function(values)


# plots

PNG = b"\x89PNG\r\n\x1a\n"


def test_plots_write_png(tmp_path):
    rise, fall, reference = clock(jitter_ps=2.0)
    frames = measure.reference_frames(rise, fall, reference, LATENCY)
    time = np.linspace(0, 0.4e-6, 400)
    vctrl = 0.9 + 0.2 * np.exp(-time / 0.1e-6)
    transient = plots.lock_transient(tmp_path / "lock.png", time, vctrl, frames.start, frames.error)

    vctrl = np.linspace(0.6, 1.2, 13)
    frequency = np.array([(450 + 25 * band + 300 * (vctrl - 0.6)) * 1e6 for band in range(16)])
    tuning = plots.tuning_curves(tmp_path / "tuning.png", vctrl, frequency)

    for path in (transient, tuning):
        assert path.read_bytes()[:8] == PNG
        assert path.stat().st_size > 1000


def test_tuning_curves_band_names(tmp_path):
    with pytest.raises(ValueError):
        plots.tuning_curves(tmp_path / "tuning.png", [0.6, 1.2], [[5e8, 6e8]], bands=[0, 1])


# frame pattern figures

def modulated_edges(n=12, frames=8, period=1.667e-9, beta=0.0, theta=0.0):
    k = np.arange(n * frames)
    return 5e-9 + k * period + beta * period / (2 * np.pi) * np.cos(2 * np.pi * k / n + theta)


def test_tie_of_clean_edges_is_zero():
    assert measure.tie_peak_to_peak(modulated_edges()) == pytest.approx(0, abs=1e-18)


def test_tie_of_known_modulation():
    beta = 0.02
    period = 1.667e-9
    expected = 2 * beta * period / (2 * np.pi)
    got = measure.tie_peak_to_peak(modulated_edges(beta=beta, period=period))
    assert got == pytest.approx(expected, rel=0.03)


def test_spur_of_known_modulation():
    # beta = 0.02 gives sidebands 20 log10(0.01) = -40 dBc, at any phase of the pattern
    for theta in (0.0, 1.0):
        spur = measure.reference_spur_dbc(modulated_edges(beta=0.02, theta=theta), 12)
        assert spur == pytest.approx(-40.0, abs=0.2)
    # twice the modulation is 6 dB higher
    assert measure.reference_spur_dbc(modulated_edges(beta=0.04), 12) == pytest.approx(-34.0, abs=0.2)


def test_spur_needs_whole_frames():
    with pytest.raises(measure.MeasurementError):
        measure.reference_spur_dbc(modulated_edges()[:-1], 12)
    with pytest.raises(measure.MeasurementError):
        measure.reference_spur_dbc([1e-9, float("nan")] * 12, 12)


def test_shortest_period_deficit():
    edges = np.cumsum([1.0e-9, 1.0e-9, 0.9e-9, 1.1e-9, 1.0e-9])
    assert measure.shortest_period_deficit(edges) == pytest.approx(0.1e-9)
    # a long period shifts the mean but not which one is shortest
    edges = np.cumsum([1.0e-9, 1.2e-9, 1.0e-9, 1.0e-9])
    assert measure.shortest_period_deficit(edges) == pytest.approx(0.2e-9 / 3)


def test_settled_edges_checks_the_count():
    n = 4
    rise = 1e-9 * np.arange(1, 41) + 0.1e-9
    start = 1e-9 * np.arange(0, 40, n)
    frames = measure.Frames(start, start + n * 1e-9, np.full(10, n), np.zeros(10), [], 0.0)
    assert measure.settled_edges(frames, rise, n, periods=8).size == 8 * n
    frames.count[-2] = n + 1
    with pytest.raises(measure.MeasurementError):
        measure.settled_edges(frames, rise, n, periods=8)


def test_runt_found():
    vdd = 1.8
    time = np.linspace(0, 4e-9, 401)
    clean = np.where((time > 1e-9) & (time < 2e-9), vdd, 0.0)
    assert measure.pulses(time, clean, vdd)[1] == 0
    runt = clean.copy()
    runt[(time > 3e-9) & (time < 3.05e-9)] = 1.1
    widths, runts = measure.pulses(time, runt, vdd)
    assert runts == 1
    assert widths.min() == pytest.approx(0.05e-9, abs=0.02e-9)


def test_runt_from_the_high_rail_found():
    vdd = 1.8
    time = np.linspace(0, 4e-9, 401)
    high = np.where(time > 0.5e-9, vdd, 0.0)
    high[(time > 2e-9) & (time < 2.05e-9)] = 0.7
    assert measure.pulses(time, high, vdd)[1] == 1


def test_pulses_of_garbled_wave_fail():
    with pytest.raises(MeasurementError):
        measure.pulses(np.linspace(0, 1e-9, 10), np.zeros(9), 1.8)




# mux pair and trim null

def test_mux_pairs_known():
    reference = np.array([0, 20e-9, 40e-9, 60e-9])
    injected = np.array([0.45e-9, 20.45e-9, 40.45e-9, 63e-9])
    dummy = np.array([0.5e-9, 19.0e-9, 20.47e-9, 40.43e-9, 41.2e-9, 62.0e-9])
    pairs = measure.mux_pairs(reference, injected, dummy)
    assert pairs[:3] * 1e12 == pytest.approx([-50, -20, 20], abs=1e-6)
    assert np.isnan(pairs[3])


def test_mux_pairs_garbled():
    with pytest.raises(MeasurementError):
        measure.mux_pairs([0, 20e-9], [], [0.5e-9])
    with pytest.raises(MeasurementError):
        measure.mux_pairs([20e-9, 0], [0.45e-9], [0.5e-9])


LINEAR_TRIM = 200e-12 + 5e-12 * np.arange(32)


def test_trim_null_inside():
    # 155 ps over the 31 codes, the pair zero 4 codes up
    null = measure.trim_null_code(20 * PS, -135 * PS, LINEAR_TRIM, 0.0)
    assert null == pytest.approx(4.0, abs=1e-9)
    # eldet flipping at -10 ps moves the null two codes up
    assert measure.trim_null_code(20 * PS, -135 * PS, LINEAR_TRIM, -10 * PS) == pytest.approx(6.0, abs=1e-9)


def test_trim_null_scaled_span():
    # the loop's pair falls twice as far as the table: steps of 10 ps
    null = measure.trim_null_code(40 * PS, -270 * PS, LINEAR_TRIM, 0.0)
    assert null == pytest.approx(4.0, abs=1e-9)


def test_trim_null_outside_both_ends():
    assert measure.trim_null_code(-30 * PS, -185 * PS, LINEAR_TRIM, 0.0) == pytest.approx(-6.0, abs=1e-9)
    assert measure.trim_null_code(185 * PS, 30 * PS, LINEAR_TRIM, 0.0) == pytest.approx(37.0, abs=1e-9)


def test_trim_null_uneven_table():
    table = LINEAR_TRIM.copy()
    table[16:] += 10e-12
    # 165 ps over the codes with a 15 ps step at 15 to 16: the pair meets zero 100 ps up, at code 18,
    # where a straight line from end to end would put 18.8
    null = measure.trim_null_code(100 * PS, -65 * PS, table, 0.0)
    assert null == pytest.approx(18.0, abs=1e-9)


def test_trim_null_swapped_or_garbled():
    with pytest.raises(MeasurementError):
        measure.trim_null_code(-135 * PS, 20 * PS, LINEAR_TRIM, 0.0)
    with pytest.raises(MeasurementError):
        measure.trim_null_code(20 * PS, float("nan"), LINEAR_TRIM, 0.0)
    with pytest.raises(MeasurementError):
        measure.trim_null_code(20 * PS, -135 * PS, LINEAR_TRIM[::-1], 0.0)
    with pytest.raises(MeasurementError):
        measure.trim_null_code(20 * PS, -135 * PS, LINEAR_TRIM[:20], 0.0)
