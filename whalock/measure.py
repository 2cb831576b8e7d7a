"""Edge times and the loop figures taken from them."""

from dataclasses import dataclass

import numpy as np

PICOSECOND = 1e-12


class MeasurementError(ValueError):
    pass


def crossings(time, voltage, level, edge="rise"):
    """Times where voltage crosses level, interpolated linearly; edge is 'rise' or 'fall'."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.shape != voltage.shape or time.size < 2:
        raise MeasurementError("time and voltage must be equal arrays of two or more points")
    if edge not in ("rise", "fall"):
        raise MeasurementError(f"unknown edge {edge!r}")
    above = voltage > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = voltage[index], voltage[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def pulses(time, wave, vdd):
    """Widths between mid-rail crossings, and runts: swings past mid-rail that return to the same rail."""
    rise = crossings(time, wave, vdd / 2, "rise")
    fall = crossings(time, wave, vdd / 2, "fall")
    widths = np.diff(np.sort(np.concatenate([rise, fall])))

    runts = 0
    rail, crossed = None, False
    for value in wave:
        band = "low" if value < 0.2 * vdd else "high" if value > 0.8 * vdd else None
        if band:
            runts += band == rail and crossed
            rail, crossed = band, False
        elif rail and (value > vdd / 2) == (rail == "low"):
            crossed = True
    return widths, runts


def edge_times(values, name, least=1):
    """A strictly increasing, finite 1-D array of edge times, or MeasurementError."""
    try:
        times = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name} is not an array of times") from error
    if times.ndim != 1 or times.size < least:
        raise MeasurementError(f"{name} needs at least {least} edge times, got {times.size}")
    if not np.all(np.isfinite(times)):
        raise MeasurementError(f"{name} holds a value that is not a number")
    if np.any(np.diff(times) <= 0):
        raise MeasurementError(f"{name} is not strictly increasing")
    return times


def periods(rise_times):
    """Output periods from consecutive rising edges, in seconds."""
    return np.diff(edge_times(rise_times, "rise times", least=2))


@dataclass
class Frames:
    """One entry a reference period, indexed like the reference edges that start them."""

    start: np.ndarray
    stop: np.ndarray
    count: np.ndarray
    error: np.ndarray
    cycles: list
    offset: np.ndarray

    def __len__(self):
        return self.count.size


def reference_frames(rise, fall, reference_edges, latency):
    """Split clk_out into reference periods.

    Period k runs from reference edge k plus the latency to the next edge plus the
    latency, and holds the cycles that start at a rising edge inside it. Its last
    cycle holds the injected falling edge. error[k] is that cycle minus the mean of
    the others and offset[k] is the falling edge minus its expected time, both in
    seconds (NaN where undefined). A period whose last cycle is not closed by a
    rising edge is dropped.
    """
    rise = edge_times(rise, "rise times", least=2)
    fall = edge_times(fall, "fall times")
    reference = edge_times(reference_edges, "reference edges", least=2)
    latency = float(latency)
    if not np.isfinite(latency):
        raise MeasurementError("latency is not a number")

    # rise and fall must alternate
    times = np.concatenate([rise, fall])
    kinds = np.concatenate([np.ones(rise.size, bool), np.zeros(fall.size, bool)])
    kinds = kinds[np.argsort(times, kind="stable")]
    if np.any(kinds[1:] == kinds[:-1]):
        raise MeasurementError("rising and falling edges do not alternate")

    # periods closed by a rising edge
    boundary = reference + latency
    first = np.searchsorted(rise, boundary)
    complete = int(np.count_nonzero(first[1:] < rise.size))
    if complete == 0:
        raise MeasurementError("no reference period is covered by the rising edges")

    count = np.zeros(complete, int)
    error = np.full(complete, np.nan)
    offset = np.full(complete, np.nan)
    cycles = []
    for k in range(complete):
        begin, end = first[k], first[k + 1]
        lengths = rise[begin + 1:end + 1] - rise[begin:end]
        count[k] = lengths.size
        cycles.append(lengths)
        if lengths.size >= 2:
            error[k] = lengths[-1] - lengths[:-1].mean()
        if lengths.size >= 1:
            injected = fall[np.searchsorted(fall, rise[end - 1])]
            offset[k] = injected - boundary[k + 1]

    # A latency off by about half a cycle would put the boundary in an ordinary
    # cycle and show a lock that is not there, so the falling edges must agree.
    measured = offset[np.isfinite(offset)]
    if measured.size == 0:
        raise MeasurementError("no reference period holds a rising edge")
    typical = np.median(np.diff(rise))
    if np.median(np.abs(measured)) > typical / 4:
        raise MeasurementError(
            f"injected falling edges lie {np.median(measured) / PICOSECOND:.0f} ps "
            "from the reference edges plus the latency"
        )

    return Frames(boundary[:complete], boundary[1:complete + 1], count, error, cycles, offset)


def locked_frames(frames, n, limit_ps=50):
    """True for each reference period with n rising edges and |error| within the limit."""
    if len(frames) == 0:
        raise MeasurementError("no reference periods")
    if int(n) != n or n < 2:
        raise MeasurementError(f"bad multiplication factor {n!r}")
    with np.errstate(invalid="ignore"):
        small = np.abs(frames.error) <= limit_ps * PICOSECOND
    return (frames.count == n) & small


def locked_cycles(frames, n, limit_ps=50):
    """Consecutive locked reference periods at the end of the run (0 when it ends unlocked)."""
    locked = locked_frames(frames, n, limit_ps)
    unlocked = np.nonzero(~locked)[0]
    if unlocked.size == 0:
        return int(locked.size)
    return int(locked.size - 1 - unlocked[-1])


def frame_index(frames, time):
    """Index of the first reference period that starts at or after time."""
    index = int(np.searchsorted(frames.start, time))
    if index >= len(frames):
        raise MeasurementError(f"no reference period starts after {time!r} s")
    return index


def relock_cycles(frames, n, wake_index, hold=8, limit_ps=50):
    """Reference cycles from waking up to the end of the first run of hold locked periods."""
    locked = locked_frames(frames, n, limit_ps)
    if int(wake_index) != wake_index or not 0 <= wake_index < locked.size:
        raise MeasurementError(f"waking index {wake_index!r} is outside 0 to {locked.size - 1}")
    wake_index = int(wake_index)

    run = 0
    for k in range(wake_index, locked.size):
        run = run + 1 if locked[k] else 0
        if run == hold:
            return k - wake_index + 1
    raise MeasurementError(f"no run of {hold} locked periods after period {wake_index}")


def locked_span(frames, n, limit_ps=50):
    """Start and stop times of the locked reference periods at the end of the run."""
    cycles = locked_cycles(frames, n, limit_ps)
    if cycles == 0:
        raise MeasurementError("the run ends unlocked")
    return float(frames.start[-cycles]), float(frames.stop[-1])


def span_periods(rise_times, start, stop):
    """Output periods that start at a rising edge in [start, stop)."""
    rise = edge_times(rise_times, "rise times", least=2)
    if not stop > start:
        raise MeasurementError(f"empty interval {start!r} to {stop!r} s")
    inside = np.nonzero((rise[:-1] >= start) & (rise[:-1] < stop))[0]
    if inside.size < 2:
        raise MeasurementError(f"fewer than two output periods between {start!r} and {stop!r} s")
    return rise[inside + 1] - rise[inside]


def period_excess(rise_times, start, stop):
    """Longest output period minus the mean over [start, stop), in seconds."""
    lengths = span_periods(rise_times, start, stop)
    return float(lengths.max() - lengths.mean())


def shortest_period(rise_times, start, stop):
    """Shortest output period over [start, stop), in seconds."""
    return float(span_periods(rise_times, start, stop).min())


def average_power(time, current, vdd, start, stop):
    """Mean supply power over [start, stop) in watts.

    current is the supply source's own current, which ngspice gives as negative
    while the source delivers power. vdd can be a constant or a waveform.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    vdd = np.broadcast_to(np.asarray(vdd, dtype=float), time.shape)
    if time.ndim != 1 or time.size < 2 or current.shape != time.shape:
        raise MeasurementError("time and current must be equal arrays of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current)) and np.all(np.isfinite(vdd))):
        raise MeasurementError("the supply waveform holds a value that is not a number")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time runs backwards")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"interval {start!r} to {stop!r} s is outside the waveform")

    # integrate delivered power over the interval
    delivered = -vdd * current
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    p = np.concatenate([[np.interp(start, time, delivered)], delivered[inside],
                        [np.interp(stop, time, delivered)]])
    power = float(np.sum((p[1:] + p[:-1]) * np.diff(t)) / 2 / (stop - start))

    if power <= 0:
        raise MeasurementError(
            f"supply delivers {power * 1e3:.3g} mW: pass the source current as ngspice reports it"
        )
    return power


def finite_values(values, name):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name} are not numbers") from error
    if values.ndim != 1 or values.size == 0:
        raise MeasurementError(f"no {name} given")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{name} hold a value that is not a number")
    return values


def worst_locked(values):
    """Least locked_cycles over several runs."""
    return int(finite_values(values, "locked cycles").min())


def worst_relock(values):
    """Larger relock_cycles of several runs (both signs of the frequency step)."""
    return int(finite_values(values, "relock cycles").max())


def settled_edges(frames, rise_times, n, periods=8):
    """Rising output edges of the last `periods` reference periods, each of which must hold n cycles."""
    rise = edge_times(rise_times, "rise times", least=2)
    if len(frames) < periods:
        raise MeasurementError(f"only {len(frames)} reference periods, {periods} wanted")
    if np.any(frames.count[-periods:] != n):
        raise MeasurementError(f"the last {periods} reference periods do not all hold {n} cycles")
    start, stop = float(frames.start[-periods]), float(frames.stop[-1])
    inside = rise[(rise >= start) & (rise < stop)]
    if inside.size != periods * n:
        raise MeasurementError(f"{inside.size} rising edges in the last {periods} periods, not {periods * n}")
    return inside


def time_interval_error(edges):
    """Each edge's distance from the straight line fitted through all of them, in seconds."""
    edges = edge_times(edges, "edges", least=3)
    index = np.arange(edges.size)
    slope, intercept = np.polyfit(index, edges, 1)
    return edges - (intercept + slope * index)


def tie_peak_to_peak(edges):
    error = time_interval_error(edges)
    return float(error.max() - error.min())


def reference_spur_dbc(edges, n):
    """Level of the sidebands at the reference frequency from the edges' phase pattern, in dBc.

    For a small phase modulation phi_k = beta cos(2 pi k / n + theta) each sideband sits at
    beta / 2 below the carrier, which is the magnitude of the pattern's first Fourier coefficient.
    """
    edges = edge_times(edges, "edges", least=2 * n)
    if int(n) != n or n < 2 or edges.size % n:
        raise MeasurementError(f"{edges.size} edges are not whole frames of {n}")
    error = time_interval_error(edges)
    period = float(np.mean(np.diff(edges)))
    phase = 2 * np.pi * error / period
    k = np.arange(edges.size)
    coefficient = np.abs(np.mean(phase * np.exp(-2j * np.pi * k / n)))
    return float(20 * np.log10(max(coefficient, 1e-12)))


def shortest_period_deficit(edges):
    """Mean output period minus the shortest one over the edges, in seconds."""
    lengths = periods(edges)
    return float(lengths.mean() - lengths.min())


def mux_pairs(reference_edges, injected_falls, dummy_falls, window=1.5e-9):
    """ring_mux.out minus dummy_mux.out at the injection after each reference edge, in seconds.

    The injected edge is the first fall of ring_mux.out within window of the reference edge, and
    the natural edge the fall of dummy_mux.out nearest to it. NaN where either is missing.
    """
    reference = edge_times(reference_edges, "reference edges")
    injected = edge_times(injected_falls, "injected edges")
    dummy = edge_times(dummy_falls, "dummy edges")
    pairs = np.full(reference.size, np.nan)
    for index, edge in enumerate(reference):
        after = injected[(injected > edge) & (injected < edge + window)]
        if not after.size:
            continue
        nearest = dummy[np.argmin(np.abs(dummy - after[0]))]
        if abs(after[0] - nearest) < window / 2:
            pairs[index] = after[0] - nearest
    return pairs


def trim_null_code(pair_low, pair_high, trim_delay_s, flip, low=0, high=31):
    """Trim code at which the settled mux pair reaches flip, from runs held at codes low and high.

    The trim moves only the reference edge at the PFD, so the pair falls by the trim delay's rise
    from low. The measured fall between the two runs scales the block run's delay table, and past
    either end the mean step of the table carries on.
    """
    delays = finite_values(trim_delay_s, "trim delays")
    if not 0 <= low < high < delays.size or np.any(np.diff(delays) <= 0):
        raise MeasurementError("trim delays must rise with the code and cover both held codes")
    values = finite_values([pair_low, pair_high, flip], "mux pairs")
    pair_low, pair_high, flip = (float(value) for value in values)
    shifts = delays[low:high + 1] - delays[low]
    if not pair_low > pair_high:
        raise MeasurementError(f"the mux pair did not fall from code {low} to code {high}: "
                               f"{pair_low / PICOSECOND:.1f} and {pair_high / PICOSECOND:.1f} ps")

    # table shift from code low at which the pair meets flip
    needed = (pair_low - flip) * shifts[-1] / (pair_low - pair_high)
    step = shifts[-1] / (high - low)
    if needed < 0:
        return low + needed / step
    if needed > shifts[-1]:
        return high + (needed - shifts[-1]) / step
    return float(np.interp(needed, shifts, np.arange(low, high + 1)))
