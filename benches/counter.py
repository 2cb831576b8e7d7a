"""Counts of the counter bench (benches/counter.sp) from the waveforms it wrote."""

import pathlib
import sys

import numpy as np

from whalock import measure, sim

N_VALUES = tuple(range(10, 16))

# in the order that the deck drives them
FRAMES = ("start", "high", "low")


def frame_counts(clock_rises, load_rises, load_falls, tc_rises):
    """Clock rises from each release (load falling) up to and including the one that raised tc.

    A frame runs from a release to the next load rise. A frame in which tc never rises
    counts 0, and one in which it rises more than once is a measurement error.
    """
    clock_rises = measure.edge_times(clock_rises, "clock rises", least=1)
    releases = measure.edge_times(load_falls, "releases", least=1)
    ends = measure.edge_times(load_rises, "load rises", least=0)
    tc_rises = np.asarray(tc_rises, dtype=float)
    if tc_rises.ndim != 1 or not np.all(np.isfinite(tc_rises)):
        raise measure.MeasurementError("tc rises are not a list of times")

    counts = []
    for release in releases:
        later = ends[ends > release]
        if later.size == 0:
            raise measure.MeasurementError("a release has no load rise after it to close its frame")
        end = later[0]
        terminal = tc_rises[(tc_rises > release) & (tc_rises < end)]
        if terminal.size > 1:
            raise measure.MeasurementError("tc rose twice in one frame")
        if terminal.size == 0:
            counts.append(0)
            continue
        counted = clock_rises[(clock_rises > release) & (clock_rises < terminal[0])]
        counts.append(int(counted.size))
    return counts


def analyse(path, vdd):
    wave = sim.read_wrdata(path)
    time = wave["time"]
    level = vdd / 2

    def edges(name, kind):
        if f"v({name})" not in wave:
            raise measure.MeasurementError(f"{path.name} holds no v({name})")
        return measure.crossings(time, wave[f"v({name})"], level, kind)

    counts = frame_counts(edges("clk", "rise"), edges("load", "rise"), edges("load", "fall"),
                          edges("tc", "rise"))
    if len(counts) != len(FRAMES):
        raise measure.MeasurementError(f"{path.name}: {len(counts)} frames where {len(FRAMES)} were driven")
    return dict(zip(FRAMES, counts))


def figures(directory, vdd):
    directory = pathlib.Path(directory)
    lines, errors = [], 0
    for n in N_VALUES:
        counts = analyse(directory / f"counter_n{n}.txt", vdd)
        errors += any(count != n - 1 for count in counts.values())
        lines += [(f"count_n{n}_{frame}", count) for frame, count in counts.items()]
    return lines + [("count_errors", errors)]


def main():
    vdd = float(sim.environment("SIGNOFF_VDD"))
    for name, value in figures(sim.environment("SIGNOFF_DIR"), vdd):
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sim.SimulationError, measure.MeasurementError, ValueError) as error:
        print(f"counter bench failed: {error}", file=sys.stderr)
        sys.exit(1)
