"""Counter testbench: the count from each release to terminal count, at every N."""

import sys
import time as clock_time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from whalock import measure, sim

N_VALUES = tuple(range(10, 16))
REFERENCE_HZ = 50e6
EDGE = 60e-12
STEPS_PER_CYCLE = 50
START_LOW = 3e-9
# one process: signoff runs the corners and the other benches beside it (whalock.fit.PROCESSES)
WORKERS = 1

# Frames as the loop leaves them. The load rises in the low phase after terminal count, with
# the count at 14 - N. In "high" the injected edge rises during the preload and the release
# comes while the clock is high, as after an injection. In "low" the clock also falls again
# before the release, as in a park.
FRAMES = ("start", "high", "low")


def clock_edges(n):
    """Clock PWL corners, load edge times and the clock period for one run at N."""
    period = 1 / (n * REFERENCE_HZ)
    points = [(0.0, 0.0)]
    loads = []
    moment = START_LOW

    def rise(at):
        points.extend([(at, 0.0), (at + EDGE, 1.0)])

    def fall(at):
        points.extend([(at, 1.0), (at + EDGE, 0.0)])

    for frame in FRAMES:
        if frame == "start":
            release = moment - period / 4
        elif frame == "high":
            rise(moment)
            release = moment + period / 4
            fall(moment + period / 2)
            moment += period
        else:
            rise(moment)
            fall(moment + period / 2)
            release = moment + 0.75 * period
            moment += period
        loads.append(release)

        # N - 1 counted rises, then the load in the low phase after terminal count
        for _ in range(n - 1):
            rise(moment)
            fall(moment + period / 2)
            moment += period
        loads.append(moment - period / 2 + 0.3 * period)
    return points, loads, period


def pwl(points, vdd):
    return " ".join(f"{at:.5e} {level * vdd:.4g}" for at, level in points)


def load_pwl(loads, vdd):
    """Load high from the start, then low at each release and high at each frame end."""
    points = [(0.0, 1.0)]
    for index, at in enumerate(loads):
        if index % 2 == 0:
            points += [(at, 1.0), (at + EDGE, 0.0)]
        else:
            points += [(at, 0.0), (at + EDGE, 1.0)]
    return pwl(points, vdd)


def deck(vdd, n):
    points, loads, period = clock_edges(n)
    stop = loads[-1] + period
    step = period / STEPS_PER_CYCLE
    bits = " ".join("high" if (n >> bit) & 1 else "low" for bit in range(4))
    return sim.preamble(f"Whalock counter at N = {n}", ("counter",)) + f"""
vsupply vdd 0 {vdd}
vdriver vdd_driver 0 {vdd}

* static N through the kit buffer, as from the logic
vhigh high_in 0 {vdd}
vlow low_in 0 0
xhigh high_in 0 0 vdd_driver vdd_driver high sky130_fd_sc_hd__buf_2
xlow low_in 0 0 vdd_driver vdd_driver low sky130_fd_sc_hd__buf_2

* Ring-like clock with about 100 ps edges: a second inv_1 evens out the first one's
* unequal rise and fall. The capacitor stands for the other loads on r4.
vclock drive 0 pwl({pwl(points, vdd)})
xclock1 drive 0 0 vdd_driver vdd_driver driven sky130_fd_sc_hd__inv_1
cdriven driven 0 22f
xclock2 driven 0 0 vdd_driver vdd_driver clk sky130_fd_sc_hd__inv_1
cclk clk 0 12f

* load from the select's own sel driver stand-in
vload load_in 0 pwl({load_pwl(loads, vdd)})
xload load_in 0 0 vdd_driver vdd_driver load sky130_fd_sc_hd__buf_2

xdut clk {bits} load tc vdd 0 counter

* the select's latch and window gate on tc
xtc1 tc 0 0 vdd_driver vdd_driver tc_load1 sky130_fd_sc_hd__inv_1
xtc2 tc 0 0 vdd_driver vdd_driver tc_load2 sky130_fd_sc_hd__inv_1

.option reltol=1e-3
.control
set wr_singlescale
set wr_vecnames
tran {step:.3e} {stop:.4e} 0 {step:.3e}
wrdata counter_n{n}.txt v(clk) v(load) v(tc) v(xdut.q0) v(xdut.q1) v(xdut.q2) v(xdut.q3) i(vsupply)
quit
.endc
.end
"""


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
        return measure.crossings(time, wave[f"v({name})"], level, kind)

    counts = frame_counts(edges("clk", "rise"), edges("load", "rise"), edges("load", "fall"),
                          edges("tc", "rise"))
    if len(counts) != len(FRAMES):
        raise sim.SimulationError(f"{path.name}: {len(counts)} frames where {len(FRAMES)} were driven")
    return dict(zip(FRAMES, counts))


def main():
    vdd = sim.corner()["vdd"]
    directory = sim.work_dir()
    started = clock_time.time()

    def one(n):
        return sim.run_timed(deck(vdd, n), f"counter_n{n}")[1]

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        cpu_seconds = sum(pool.map(one, N_VALUES))

    errors = 0
    for n in N_VALUES:
        counts = analyse(directory / f"counter_n{n}.txt", vdd)
        errors += any(count != n - 1 for count in counts.values())
        for frame, count in counts.items():
            print(f"count_n{n}_{frame} = {count}")
    print(f"count_errors = {errors}")
    print(f"cpu_s = {cpu_seconds:.1f}")
    print(f"wall_s = {clock_time.time() - started:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sim.SimulationError, measure.MeasurementError) as error:
        print(f"counter bench failed: {error}", file=sys.stderr)
        sys.exit(1)
