"""Testbench for the reference input buffer and the clock output buffer."""

import sys

import numpy as np

from benches import select
from whalock import measure, sim

REF_FREQUENCY = 50e6
REF_AMPLITUDE = 0.9
REF_CYCLES = 3
REF_LOAD = "30f"
CLK_LOAD = "20f"

OUT_FREQUENCY = 600e6
OUT_CYCLES = 12
OUT_SETTLE_CYCLES = 4
OUT_LOAD = "150f"
STIMULUS_RISE = 100e-12
STIMULUS_FALL = 50e-12
STIMULUS_PRELOAD = "22f"
STIMULUS_LOAD = "3f"
DUTY_ATTEMPTS = 4
DUTY_TOLERANCE = 0.1

GATE_FREQUENCY = 750e6
GATE_TOGGLES = 8
GATE_SPACING_CYCLES = 6 + 1 / 7
GATE_SHORTEST = 0.9


def ref_deck(vdd):
    period = 1 / REF_FREQUENCY
    return sim.preamble("Whalock reference input buffer") + f"""
vsupply vdd 0 {vdd}

* crystal-like sine from an off-chip source, starting at its low peak
vsine source 0 sin({vdd / 2} {REF_AMPLITUDE} {REF_FREQUENCY} 0 0 -90)
* L = 0.37 um gives 1.0 kohm at typical
xsource source in 0 sky130_fd_pr__res_high_po_0p35 L=0.37 mult=1 m=1

xdut in out clk vdd 0 ref_buffer
cout out 0 {REF_LOAD}
cclk clk 0 {CLK_LOAD}

.option reltol=1e-3
.control
set wr_singlescale
set wr_vecnames
tran 5p {REF_CYCLES * period:.4e} 0 5p
wrdata ref.txt v(in) v(out) v(clk) i(vsupply)
quit
.endc
.end
"""


def out_deck(vdd, width, name, frequency=OUT_FREQUENCY, enable="dc 0", stop_cycles=OUT_CYCLES):
    period = 1 / frequency
    return sim.preamble("Whalock clock output buffer") + f"""
vstimulus_supply vdd_stimulus 0 {vdd}
vsupply vdd 0 {vdd}

* Ring-like node with about 100 ps edges. A single inv_1 falls twice as fast as it
* rises, so a second one is driven from the slow rise of the first to even them out.
vpulse drive 0 pulse(0 {vdd} 0.2n {STIMULUS_RISE:.4e} {STIMULUS_FALL:.4e} {width:.4e} {period:.4e})
xfirst drive 0 0 vdd_stimulus vdd_stimulus driven sky130_fd_sc_hd__inv_1
cdriven driven 0 {STIMULUS_PRELOAD}
xsecond driven 0 0 vdd_stimulus vdd_stimulus ring sky130_fd_sc_hd__inv_1
cring ring 0 {STIMULUS_LOAD}

* out_en from the logic through the kit buffer
ven en_in 0 {enable}
xen en_in 0 0 vdd_stimulus vdd_stimulus en sky130_fd_sc_hd__buf_2

xdut ring clk_out en vdd 0 out_buffer
cload clk_out 0 {OUT_LOAD}

.option reltol=1e-3
.control
set wr_singlescale
set wr_vecnames
tran 2p {stop_cycles * period:.4e} 0 2p
wrdata {name}.txt v(ring) v(clk_out) v(en) i(vsupply)
quit
.endc
.end
"""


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


def reference(vdd, directory):
    sim.run(ref_deck(vdd), "ref")
    wave = sim.read_wrdata(directory / "ref.txt")
    time, source, out = wave["time"], wave["v(in)"], wave["v(out)"]

    rise, fall = edge_times(time, out, vdd)
    lag, input_edge, output_edge = delay(time, source, out, vdd)

    # output over input slope at vdd/2 on the rising (injected) edge
    gain = slope(time, out, output_edge) / slope(time, source, input_edge)

    print(f"ref_rise_ps = {rise * 1e12:.1f}")
    print(f"ref_fall_ps = {fall * 1e12:.1f}")
    print(f"ref_duty_pct = {duty(time, out, vdd):.2f}")
    print(f"ref_delay_ps = {lag * 1e12:.1f}")
    print(f"ref_slew_gain = {gain:.1f}")
    print(f"ref_clk_duty_pct = {duty(time, wave['v(clk)'], vdd):.2f}")
    print(f"ref_clk_delay_ps = {delay(time, source, wave['v(clk)'], vdd)[0] * 1e12:.1f}")


def output(vdd, directory):
    period = 1 / OUT_FREQUENCY
    width = period / 2 - (STIMULUS_RISE + STIMULUS_FALL) / 2

    # The two stimulus inverters skew the duty, so we trim the pulse width until
    # the ring node itself is at 50%.
    for attempt in range(DUTY_ATTEMPTS):
        name = f"out{attempt}"
        sim.run(out_deck(vdd, width, name, enable=f"dc {vdd}"), name)
        wave = sim.read_wrdata(directory / f"{name}.txt")
        time, ring, out = wave["time"], wave["v(ring)"], wave["v(clk_out)"]
        ring_duty = duty(time, ring, vdd)
        if abs(ring_duty - 50) <= DUTY_TOLERANCE:
            break
        width += (50 - ring_duty) / 100 * period
    else:
        raise sim.SimulationError(f"stimulus duty stayed at {ring_duty:.2f}%")

    ring_rise, ring_fall = edge_times(time, ring, vdd)
    rise, fall = edge_times(time, out, vdd)
    lag = delay(time, ring, out, vdd)[0]

    # whole periods only, after the start-up cycles
    edges = measure.crossings(time, ring, vdd / 2, "rise")
    edges = edges[edges > OUT_SETTLE_CYCLES * period]
    if edges.size < 2:
        raise sim.SimulationError("too few input cycles for the power figure")
    power = supply_power(time, wave["i(vsupply)"], vdd, edges[0], edges[-1])

    print(f"out_input_rise_ps = {ring_rise * 1e12:.1f}")
    print(f"out_input_fall_ps = {ring_fall * 1e12:.1f}")
    print(f"out_input_duty_pct = {ring_duty:.2f}")
    print(f"out_rise_ps = {rise * 1e12:.1f}")
    print(f"out_fall_ps = {fall * 1e12:.1f}")
    print(f"out_duty_pct = {duty(time, out, vdd):.2f}")
    print(f"out_delay_ps = {lag * 1e12:.1f}")
    print(f"out_buffer_power_uw = {power * 1e6:.1f}")
    return width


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


def gated(vdd, directory, width):
    """out_en toggled at stepped phases of a 750 MHz ring node; clk_out must start and stop
    on whole pulses."""
    period = 1 / GATE_FREQUENCY
    spacing = GATE_SPACING_CYCLES * period
    points = ["0 0"]
    for toggle in range(GATE_TOGGLES):
        at = 3e-9 + toggle * spacing
        low, high = (0, vdd) if toggle % 2 == 0 else (vdd, 0)
        points += [f"{at:.5e} {low}", f"{at + 100e-12:.5e} {high}"]
    stop_cycles = (3e-9 + GATE_TOGGLES * spacing) / period
    deck = out_deck(vdd, width * OUT_FREQUENCY / GATE_FREQUENCY, "gate", GATE_FREQUENCY,
                    f"pwl({' '.join(points)})", stop_cycles)
    sim.run(deck, "gate")
    wave = sim.read_wrdata(directory / "gate.txt")
    time, ring, out = wave["time"], wave["v(ring)"], wave["v(clk_out)"]

    ring_widths = high_pulses(measure.crossings(time, ring, vdd / 2, "rise"),
                              measure.crossings(time, ring, vdd / 2, "fall"))
    out_rise = measure.crossings(time, out, vdd / 2, "rise")
    out_widths = high_pulses(out_rise, measure.crossings(time, out, vdd / 2, "fall"))
    _, runts = select.pulses(time, out, vdd)
    starts = np.count_nonzero(np.diff(out_rise) > 1.5 * period) + 1

    print(f"gate_short_pulses = {short_pulses(out_widths, np.median(ring_widths)) + runts}")
    print(f"gate_narrowest_pct = {100 * out_widths.min() / np.median(ring_widths):.1f}")
    print(f"gate_starts = {starts}")


def main():
    vdd = sim.corner()["vdd"]
    directory = sim.work_dir()
    reference(vdd, directory)
    width = output(vdd, directory)
    gated(vdd, directory, width)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sim.SimulationError, measure.MeasurementError) as error:
        print(f"buffers bench failed: {error}", file=sys.stderr)
        sys.exit(1)
