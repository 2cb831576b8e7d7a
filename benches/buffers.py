"""Figures of the buffers bench (benches/buffers.sp) from the waveforms that it wrote."""

import pathlib
import sys

import numpy as np

from whalock import measure, sim

# the reference buffer's three cycles at 50 MHz, as it was timed in a run of its own
REFERENCE_STOP = 60e-9

OUT_PERIOD = 1 / 600e6
OUT_SETTLE_CYCLES = 4
DUTY_TOLERANCE = 0.1

GATE_PERIOD = 1 / 750e6
GATE_SHORTEST = 0.9


def wave(directory, name, columns):
    data = sim.read_wrdata(pathlib.Path(directory) / f"{name}.txt")
    missing = [column for column in ("time", *columns) if column not in data]
    if missing:
        raise measure.MeasurementError(f"{name}.txt holds no {', '.join(missing)}")
    return data


def edge_times(time, voltage, vdd):
    """10-90% times of the last complete rising and falling edges."""
    low, high = 0.1 * vdd, 0.9 * vdd
    rise_end = measure.crossings(time, voltage, high, "rise")
    fall_end = measure.crossings(time, voltage, low, "fall")
    if rise_end.size == 0 or fall_end.size == 0:
        raise sim.SimulationError("no complete edge")

    rise_start = measure.crossings(time, voltage, low, "rise")
    fall_start = measure.crossings(time, voltage, high, "fall")
    rise_start = rise_start[rise_start < rise_end[-1]]
    fall_start = fall_start[fall_start < fall_end[-1]]
    if rise_start.size == 0 or fall_start.size == 0:
        raise sim.SimulationError("no complete edge")
    return rise_end[-1] - rise_start[-1], fall_end[-1] - fall_start[-1]


def duty(time, voltage, vdd):
    """High time over period between the last two rising crossings of vdd/2."""
    rising = measure.crossings(time, voltage, vdd / 2, "rise")
    falling = measure.crossings(time, voltage, vdd / 2, "fall")
    if rising.size < 2:
        raise sim.SimulationError("fewer than two rising edges")
    falling = falling[(falling > rising[-2]) & (falling < rising[-1])]
    if falling.size != 1:
        raise sim.SimulationError("no single falling edge inside the last period")
    return 100 * (falling[0] - rising[-2]) / (rising[-1] - rising[-2])


def delay(time, source, target, vdd):
    """Last rising crossing of vdd/2 at target minus the source crossing just before it."""
    start = measure.crossings(time, source, vdd / 2, "rise")
    stop = measure.crossings(time, target, vdd / 2, "rise")
    if start.size == 0 or stop.size == 0:
        raise sim.SimulationError("no rising crossing to time")
    before = start[start < stop[-1]]
    if before.size == 0:
        raise sim.SimulationError("no input edge ahead of the last output edge")
    return stop[-1] - before[-1], before[-1], stop[-1]


def slope(time, voltage, at):
    """dV/dt at one instant, from the two samples around it."""
    index = np.searchsorted(time, at)
    if index <= 0 or index >= time.size:
        raise sim.SimulationError("slope asked outside the run")
    return (voltage[index] - voltage[index - 1]) / (time[index] - time[index - 1])


def supply_power(time, current, vdd, start, stop):
    span = (time >= start) & (time <= stop)
    return -vdd * np.trapezoid(current[span], time[span]) / (time[span][-1] - time[span][0])


def reference(data, vdd):
    inside = data["time"] <= REFERENCE_STOP
    time, source, out, clk = (data[name][inside] for name in ("time", "v(in)", "v(out)", "v(clk)"))

    rise, fall = edge_times(time, out, vdd)
    lag, input_edge, output_edge = delay(time, source, out, vdd)

    # output over input slope at vdd/2 on the rising (injected) edge
    gain = slope(time, out, output_edge) / slope(time, source, input_edge)

    return [
        ("ref_rise_ps", f"{rise * 1e12:.1f}"),
        ("ref_fall_ps", f"{fall * 1e12:.1f}"),
        ("ref_duty_pct", f"{duty(time, out, vdd):.2f}"),
        ("ref_delay_ps", f"{lag * 1e12:.1f}"),
        ("ref_slew_gain", f"{gain:.1f}"),
        ("ref_clk_duty_pct", f"{duty(time, clk, vdd):.2f}"),
        ("ref_clk_delay_ps", f"{delay(time, source, clk, vdd)[0] * 1e12:.1f}"),
    ]


def output(data, vdd):
    time, ring, out = data["time"], data["v(ring)"], data["v(clk_out)"]

    # the deck's trim of the stimulus must have brought the ring node to 50%
    ring_duty = duty(time, ring, vdd)
    if abs(ring_duty - 50) > DUTY_TOLERANCE:
        raise sim.SimulationError(f"stimulus duty stayed at {ring_duty:.2f}%")

    ring_rise, ring_fall = edge_times(time, ring, vdd)
    rise, fall = edge_times(time, out, vdd)
    lag = delay(time, ring, out, vdd)[0]

    # whole periods only, after the start-up cycles
    edges = measure.crossings(time, ring, vdd / 2, "rise")
    edges = edges[edges > OUT_SETTLE_CYCLES * OUT_PERIOD]
    if edges.size < 2:
        raise sim.SimulationError("too few input cycles for the power figure")
    power = supply_power(time, data["i(vsupply)"], vdd, edges[0], edges[-1])

    return [
        ("out_input_rise_ps", f"{ring_rise * 1e12:.1f}"),
        ("out_input_fall_ps", f"{ring_fall * 1e12:.1f}"),
        ("out_input_duty_pct", f"{ring_duty:.2f}"),
        ("out_rise_ps", f"{rise * 1e12:.1f}"),
        ("out_fall_ps", f"{fall * 1e12:.1f}"),
        ("out_duty_pct", f"{duty(time, out, vdd):.2f}"),
        ("out_delay_ps", f"{lag * 1e12:.1f}"),
        ("out_buffer_power_uw", f"{power * 1e6:.1f}"),
    ]


def high_pulses(rise, fall):
    """Widths of the high pulses between mid-rail crossings, each from a rise to the next fall."""
    rise = measure.edge_times(rise, "rising crossings", least=1)
    fall = measure.edge_times(fall, "falling crossings", least=1)
    fall = fall[fall > rise[0]]
    count = min(rise.size, fall.size)
    if count == 0:
        raise sim.SimulationError("no whole high pulse")
    widths = fall[:count] - rise[:count]
    if np.any(widths <= 0) or (count > 1 and np.any(rise[1:count] < fall[:count - 1])):
        raise sim.SimulationError("rising and falling crossings do not alternate")
    return widths


def short_pulses(widths, reference_width, fraction=GATE_SHORTEST):
    """High pulses shorter than fraction of a whole one: a gate that cut a pulse."""
    widths = np.asarray(widths, dtype=float)
    if widths.size == 0 or not reference_width > 0:
        raise sim.SimulationError("no pulses to judge")
    return int(np.count_nonzero(widths < fraction * reference_width))


def gated(data, vdd):
    """clk_out while out_en starts and stops it at stepped phases of a 750 MHz ring node: it must
    start and stop on whole pulses."""
    time, ring, out = data["time"], data["v(ring)"], data["v(clk_out)"]
    ring_widths = high_pulses(measure.crossings(time, ring, vdd / 2, "rise"),
                              measure.crossings(time, ring, vdd / 2, "fall"))
    out_rise = measure.crossings(time, out, vdd / 2, "rise")
    out_widths = high_pulses(out_rise, measure.crossings(time, out, vdd / 2, "fall"))
    _, runts = measure.pulses(time, out, vdd)
    starts = np.count_nonzero(np.diff(out_rise) > 1.5 * GATE_PERIOD) + 1

    return [
        ("gate_short_pulses", f"{short_pulses(out_widths, np.median(ring_widths)) + runts}"),
        ("gate_narrowest_pct", f"{100 * out_widths.min() / np.median(ring_widths):.1f}"),
        ("gate_starts", f"{starts}"),
    ]


def figures(directory, vdd):
    gate = wave(directory, "gate", ("v(ring)", "v(clk_out)"))
    return (reference(wave(directory, "ref", ("v(in)", "v(out)", "v(clk)")), vdd)
            + output(wave(directory, "out", ("v(ring)", "v(clk_out)", "i(vsupply)")), vdd)
            + gated(gate, vdd))


def main():
    vdd = float(sim.environment("SIGNOFF_VDD"))
    for name, value in figures(sim.environment("SIGNOFF_DIR"), vdd):
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sim.SimulationError, measure.MeasurementError, ValueError) as error:
        print(f"buffers bench failed: {error}", file=sys.stderr)
        sys.exit(1)
