"""Figures of the select bench (benches/select.sp) from the files that it wrote."""

import pathlib
import re
import sys

import numpy as np

from whalock import measure, sim

# N and the phases of the ring's natural edge after the reference, in ring periods, in the
# order of the deck's runs
N_VALUES = (12, 15)
PHASES = (-0.4, 0.0, 1 / 3, 0.4, 0.5)
LAUNCH = 1e-9
REFERENCE_PERIODS = 3.6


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


def analyse(path, vdd, n, tref):
    wave = sim.read_wrdata(path)
    time = wave["time"]
    missing = [name for name in ("r0", "r2", "r4", "sel", "refg") if f"v({name})" not in wave]
    if missing:
        raise measure.MeasurementError(f"{pathlib.Path(path).name} holds no {', '.join(missing)}")

    def edges(name, kind):
        return measure.crossings(time, wave[f"v({name})"], vdd / 2, kind)

    launches = edges("sel", "fall")
    launches = launches[launches > LAUNCH / 2]
    frames = frame_checks(launches, edges("r4", "rise"), edges("refg", "rise"), n, tref, time[-1])

    narrowest = np.inf
    for frame in frames:
        span = (time >= frame["begin"]) & (time < frame["end"])
        frame["runts"] = 0
        for node in ("r0", "r2"):
            widths, runts = measure.pulses(time[span], wave[f"v({node})"][span], vdd)
            frame["runts"] += runts
            if widths.size:
                narrowest = min(narrowest, widths.min())
    return frames, narrowest


def figures(directory, vdd):
    directory = pathlib.Path(directory)
    lines, every, narrowest = [], [], np.inf
    for n in N_VALUES:
        band, vctrl, period = settings(directory / f"select_n{n}.txt")
        lines += [(f"band_n{n}", f"{band}"), (f"vctrl_n{n}_v", f"{vctrl:.3f}"),
                  (f"ring_mhz_n{n}", f"{1e-6 / period:.1f}")]
        for index, phase in enumerate(PHASES):
            tref = (n - phase) * period
            frames, pulse = analyse(directory / f"inject_n{n}_{index}.txt", vdd, n, tref)
            label = phase_label(phase, period)
            counts = [frame["count"] for frame in frames]
            lines.append((f"edges_n{n}_p{label}", f"{max(counts)}"))
            lines.append((f"misses_n{n}_p{label}", f"{sum(frame['periods'] == 2 for frame in frames)}"))
            every += frames
            narrowest = min(narrowest, pulse)

    summary = [
        ("frames", f"{len(every)}"),
        ("count_errors", f"{sum(not frame['right'] for frame in every)}"),
        ("runt_frames", f"{sum(frame['runts'] > 0 for frame in every)}"),
        ("gate_errors", f"{sum(frame['gates'] != 1 for frame in every)}"),
        ("edges_per_frame_min", f"{min(frame['count'] for frame in every)}"),
        ("edges_per_frame_max", f"{max(frame['count'] for frame in every)}"),
        ("narrowest_pulse_ps", f"{1e12 * narrowest:.0f}"),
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
