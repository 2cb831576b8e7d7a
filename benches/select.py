"""Figures of the select bench (benches/select.sp) from the files that it wrote."""

import pathlib
import re
import sys

import numpy as np

from whalock import measure, sim

# N, the phases of the ring's natural edge after the reference in ring periods (in the order of
# the deck's runs), and the capture trials of each N
N_VALUES = (12, 15)
PHASES = (-0.4, 0.0, 0.5)
TRIALS = 5
LAUNCH = 1e-9
SIGNALS = ("r0", "r2", "r4", "ref", "refd", "sel", "refg", "up", "dn")


def phase_label(phase, period):
    # signoff reads no minus sign inside a figure name, so an early ring is marked with m
    picoseconds = round(1e12 * phase * period)
    return f"m{-picoseconds}" if picoseconds < 0 else f"{picoseconds}"


def settings(path):
    """Band, vctrl and ring period that the deck chose for one N."""
    path = pathlib.Path(path)
    if not path.exists():
        raise sim.SimulationError(f"missing settings file {path}")
    found = dict(re.findall(r"^\s*(band|vctrl|period)\s*=\s*(\S+)", path.read_text(), re.MULTILINE))
    try:
        band, vctrl, period = (float(found[name]) for name in ("band", "vctrl", "period"))
    except (KeyError, ValueError) as error:
        raise measure.MeasurementError(f"{path.name} does not hold band, vctrl and period") from error
    if band != int(band) or not 0 <= band <= 15 or not 0.6 <= vctrl <= 1.2 or not 0 < period < 1e-8:
        raise measure.MeasurementError(f"{path.name} holds band {band}, vctrl {vctrl}, period {period}")
    return int(band), vctrl, period


def frame_checks(launches, rises, gate_rises, n, tref, last_end):
    """Counts and reference-gate edges for each frame, the first one from park included.

    A frame runs from one launch (sel falling) to the next. It is right with exactly n ring
    rises in one reference period, or, for a clean miss, more than n and at most 2n rises in
    two periods. Gate edges are counted half a period late, so each window holds exactly one
    trimmed reference edge of the frame, which the gate must pass.
    """
    launches = measure.edge_times(launches, "launches", least=2)
    rises = measure.edge_times(rises, "ring rises", least=1)
    gate_rises = np.asarray(gate_rises, dtype=float)
    if gate_rises.ndim != 1 or not np.all(np.isfinite(gate_rises)):
        raise measure.MeasurementError("gate rises are not a list of times")
    if not tref > 0:
        raise measure.MeasurementError("the reference period must be positive")

    frames = []
    for begin, end in zip(launches[:-1], launches[1:]):
        if end + tref / 2 > last_end:
            break
        count = int(np.count_nonzero((rises > begin) & (rises <= end)))
        periods = int(round((end - begin) / tref))
        right = (periods == 1 and count == n) or (periods == 2 and n < count <= 2 * n)
        gates = int(np.count_nonzero((gate_rises > begin + tref / 2) & (gate_rises <= end + tref / 2)))
        frames.append({"begin": begin, "end": end, "count": count, "periods": periods,
                       "right": right, "gates": gates})
    if not frames:
        raise measure.MeasurementError("no whole frame after the first launch")
    return frames


def on_times(time, wave, vdd, start=None):
    """How long each high pulse of a PFD output lasts; one still high at the end runs to it.

    A pulse that rose before start and ended is left out. The PFD leaves the operating point with
    an output high, which ref_gate's clear after the first launch ends; that pulse is no hold.
    """
    rises = measure.crossings(time, wave, vdd / 2, "rise")
    falls = measure.crossings(time, wave, vdd / 2, "fall")
    if wave[0] > vdd / 2:
        rises = np.insert(rises, 0, time[0])
    lengths = []
    for rise in rises:
        later = falls[falls > rise]
        if start is not None and rise < start and later.size:
            continue
        lengths.append((later[0] if later.size else time[-1]) - rise)
    return np.array(lengths)


def decision_times(ring_falls, sel_rises, period):
    """Time from each ring fall to the sel rise that follows it within half a ring period."""
    times = []
    for rise in sel_rises:
        earlier = ring_falls[(ring_falls < rise) & (ring_falls > rise - period / 2)]
        if earlier.size:
            times.append(rise - earlier[-1])
    return np.array(times)


def capture_trial(launches, rises, reference, n):
    """Lateness of the judged frame's natural Nth edge, its ring rises and whether it relaunched.

    reference holds the three reference edges at the mux (the launch, the end of the first frame
    and the end of the judged frame). The judged frame starts at the first launch after the
    second edge. It is injected when a launch follows the third edge with exactly n ring rises
    since the frame's start, and missed when no launch follows it. A ring that stalls on an
    injected pulse too short to carry never makes its Nth edge, and its lateness is None.
    """
    launches = measure.edge_times(launches, "launches", least=1)
    rises = measure.edge_times(rises, "ring rises", least=1)
    reference = measure.edge_times(reference, "reference edges", least=3)
    if reference.size != 3:
        raise measure.MeasurementError(f"a capture trial holds 3 reference edges, not {reference.size}")

    start = launches[(launches > reference[1]) & (launches < reference[2])]
    if start.size != 1:
        raise measure.MeasurementError("the first frame of a capture trial was not injected exactly once")
    following = rises[rises > start[0]]
    lateness = following[n - 1] - reference[2] if following.size >= n else None

    end = launches[launches > reference[2]]
    if not end.size:
        return lateness, int(following.size), False
    return lateness, int(np.count_nonzero((rises > start[0]) & (rises <= end[0]))), True


def capture_range(trials):
    """Largest lateness among the trials injected cleanly; a search with none of them fails."""
    clean = [lateness for lateness, injected in trials if injected and lateness is not None]
    if not clean:
        raise measure.MeasurementError("no capture trial was injected")
    if not all(np.isfinite(clean)):
        raise measure.MeasurementError("a capture trial's lateness is not a number")
    return max(clean)


def read(path, vdd):
    wave = sim.read_wrdata(path)
    missing = [name for name in SIGNALS if f"v({name})" not in wave]
    if missing:
        raise measure.MeasurementError(f"{pathlib.Path(path).name} holds no {', '.join(missing)}")
    time = wave["time"]

    def edges(name, kind):
        return measure.crossings(time, wave[f"v({name})"], vdd / 2, kind)

    return wave, time, edges


def runts(time, wave, vdd, begin, end):
    span = (time >= begin) & (time < end)
    count, narrowest = 0, np.inf
    for node in ("r0", "r2"):
        widths, found = measure.pulses(time[span], wave[f"v({node})"][span], vdd)
        count += found
        if widths.size:
            narrowest = min(narrowest, widths.min())
    return count, narrowest


def longest_on(time, wave, vdd, start):
    return max([0.0] + [length.max() for length in (on_times(time, wave[f"v({name})"], vdd, start)
                                                      for name in ("up", "dn")) if length.size])


def analyse(path, vdd, n, tref, period):
    wave, time, edges = read(path, vdd)
    launches = edges("sel", "fall")
    launches = launches[launches > LAUNCH / 2]
    frames = frame_checks(launches, edges("r4", "rise"), edges("refg", "rise"), n, tref, time[-1])

    narrowest = np.inf
    for frame in frames:
        frame["runts"], pulse = runts(time, wave, vdd, frame["begin"], frame["end"])
        narrowest = min(narrowest, pulse)

    # the ring is armed well ahead of its fall only after the first frame from park
    decisions = decision_times(edges("r4", "fall"), edges("sel", "rise"), period)
    decisions = decisions[1:] if decisions.size > 1 else np.array([])
    delays = []
    delayed = edges("refd", "rise")
    for edge in edges("ref", "rise"):
        later = delayed[delayed > edge]
        if later.size:
            delays.append(later[0] - edge)
    return frames, narrowest, decisions, delays, longest_on(time, wave, vdd, launches[0])


def analyse_trial(path, vdd, n):
    wave, time, edges = read(path, vdd)
    launches = edges("sel", "fall")
    launches = launches[launches > LAUNCH / 2]
    reference = edges("refd", "rise")
    lateness, count, relaunched = capture_trial(launches, edges("r4", "rise"), reference, n)

    start = launches[launches > reference[1]][0]
    found, narrowest = runts(time, wave, vdd, start, time[-1])
    middle = (reference[1] + reference[2]) / 2
    gates = int(np.count_nonzero(edges("refg", "rise") > middle))
    # a clean miss keeps the ring running past its Nth edge; a stall is a count error
    missed = not relaunched and lateness is not None
    frame = {"right": missed or (relaunched and count == n), "runts": found, "gates": gates}
    injected = relaunched and count == n and found == 0
    return (lateness, injected), frame, narrowest, longest_on(time, wave, vdd, launches[0]), relaunched


def figures(directory, vdd):
    directory = pathlib.Path(directory)
    lines, every, narrowest, captures = [], [], np.inf, []
    decisions, delays, holds, judged = [], [], [], []
    for n in N_VALUES:
        band, vctrl, period = settings(directory / f"select_n{n}.txt")
        lines += [(f"band_n{n}", f"{band}"), (f"vctrl_n{n}_v", f"{vctrl:.3f}"),
                  (f"ring_mhz_n{n}", f"{1e-6 / period:.1f}")]
        for index, phase in enumerate(PHASES):
            tref = (n - phase) * period
            frames, pulse, decided, delayed, hold = analyse(
                directory / f"inject_n{n}_{index}.txt", vdd, n, tref, period)
            label = phase_label(phase, period)
            misses = sum(frame["periods"] == 2 for frame in frames)
            lines.append((f"edges_n{n}_p{label}", f"{max(frame['count'] for frame in frames)}"))
            lines.append((f"misses_n{n}_p{label}", f"{misses}"))
            every += frames
            narrowest = min(narrowest, pulse)
            if phase <= 0:
                decisions += list(decided)
            delays += list(delayed)
            if misses:
                holds.append(hold)

        trials = []
        for trial in range(TRIALS):
            outcome, frame, pulse, hold, relaunched = analyse_trial(
                directory / f"capture_n{n}_{trial}.txt", vdd, n)
            trials.append(outcome)
            judged.append(frame)
            narrowest = min(narrowest, pulse)
            if not relaunched:
                holds.append(hold)
        reach = capture_range(trials)
        captures.append(reach)
        lines.append((f"capture_range_n{n}_ps", f"{1e12 * reach:.0f}"))

    if not decisions:
        raise measure.MeasurementError("no frame armed ahead of the ring's fall gives a decision time")
    if not holds:
        raise measure.MeasurementError("no run missed an injection, so the PFD hold was not exercised")
    summary = [
        ("frames", f"{len(every) + len(judged)}"),
        ("count_errors", f"{sum(not frame['right'] for frame in every + judged)}"),
        ("runt_frames", f"{sum(frame['runts'] > 0 for frame in every + judged)}"),
        ("gate_errors", f"{sum(frame['gates'] != 1 for frame in every + judged)}"),
        ("edges_per_frame_min", f"{min(frame['count'] for frame in every)}"),
        ("edges_per_frame_max", f"{max(frame['count'] for frame in every)}"),
        ("narrowest_pulse_ps", f"{1e12 * narrowest:.0f}"),
        ("capture_range_ps", f"{1e12 * min(captures):.0f}"),
        ("decision_ps", f"{1e12 * max(decisions):.0f}"),
        ("ref_delay_ps", f"{1e12 * max(delays):.0f}"),
        ("pfd_longest_on_ns", f"{1e9 * max(holds):.3f}"),
    ]
    return summary + lines


def main():
    vdd = float(sim.environment("SIGNOFF_VDD"))
    for name, value in figures(sim.environment("SIGNOFF_DIR"), vdd):
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sim.SimulationError, measure.MeasurementError, ValueError) as error:
        print(f"select bench failed: {error}", file=sys.stderr)
        sys.exit(1)
