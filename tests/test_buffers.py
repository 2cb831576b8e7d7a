import os
import subprocess
import sys

import numpy as np
import pytest

from benches import buffers
from whalock.measure import MeasurementError
from whalock.sim import ROOT, SimulationError

PERIOD = 1.333e-9


def test_known_widths():
    rise = np.arange(5) * PERIOD
    widths = buffers.high_pulses(rise, rise + 0.4 * PERIOD)
    assert widths == pytest.approx(np.full(5, 0.4 * PERIOD))


def test_leading_fall_is_skipped():
    rise = np.arange(1, 5) * PERIOD
    fall = np.arange(5) * PERIOD + 0.5 * PERIOD
    assert buffers.high_pulses(rise, fall) == pytest.approx(np.full(4, 0.5 * PERIOD))


def test_crossings_out_of_turn_fail():
    with pytest.raises(SimulationError):
        buffers.high_pulses(np.array([0, 0.2, 1]) * PERIOD, np.array([0.5, 1.5]) * PERIOD)


def test_cut_pulse_counted():
    widths = np.full(6, 0.5 * PERIOD)
    assert buffers.short_pulses(widths, 0.5 * PERIOD) == 0
    widths[0] = 0.3 * PERIOD
    widths[-1] = 0.44 * PERIOD
    assert buffers.short_pulses(widths, 0.5 * PERIOD) == 2
    assert buffers.short_pulses(widths[::-1], 0.5 * PERIOD) == 2


def test_missing_inputs_fail():
    with pytest.raises(Exception):
        buffers.high_pulses([], [1e-9])
    with pytest.raises(SimulationError):
        buffers.short_pulses([], 0.5 * PERIOD)
    with pytest.raises(SimulationError):
        buffers.short_pulses([0.5 * PERIOD], float("nan"))


# the post step on waveforms as the deck writes them

VDD = 1.8
STEP = 2e-12


def trapezoid(time, rises, falls, edge):
    """Levels with linear edges of edge seconds (0 to 100%) centred on the given times."""
    level = np.zeros_like(time)
    for at in rises:
        level += np.clip((time - at) / edge + 0.5, 0, 1)
    for at in falls:
        level -= np.clip((time - at) / edge + 0.5, 0, 1)
    return VDD * level


def write(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([columns[name] for name in names]))


def write_bench(directory, ring_duty=0.5, cut=False):
    # reference: a 50 MHz sine, and outputs 300 and 330 ps after its rising mid-rail crossings
    time = np.arange(0, 68e-9, STEP)
    sine = VDD / 2 - 0.9 * np.cos(2 * np.pi * 50e6 * time)
    up = 5e-9 + 20e-9 * np.arange(4)
    out = trapezoid(time, up + 300e-12, up + 10e-9 + 300e-12, 62.5e-12)
    clk = trapezoid(time, up + 330e-12, up + 10e-9 + 330e-12, 62.5e-12)
    write(directory / "ref.txt", {"time": time, "v(in)": sine, "v(out)": out, "v(clk)": clk})

    # output buffer at 600 MHz, 350 ps late, drawing 300 uA
    period = 1 / 600e6
    time = np.arange(0, 12 * period, STEP)
    rises = 0.5e-9 + period * np.arange(12)
    falls = rises + ring_duty * period
    ring = trapezoid(time, rises, falls, 125e-12)
    clk_out = trapezoid(time, rises + 350e-12, falls + 350e-12, 100e-12)
    write(directory / "out.txt", {"time": time, "v(ring)": ring, "v(clk_out)": clk_out,
                                  "i(vsupply)": np.full(time.size, -300e-6)})

    # gated output: two bursts of whole pulses, or the last pulse of the first cut short
    period = 1 / 750e6
    time = np.arange(0, 40 * period, STEP)
    rises = 0.5e-9 + period * np.arange(39)
    falls = rises + period / 2
    ring = trapezoid(time, rises, falls, 100e-12)
    kept = np.r_[3:10, 20:30]
    gate_falls = falls[kept] + 300e-12
    if cut:
        gate_falls[6] -= 0.3 * period
    clk_out = trapezoid(time, rises[kept] + 300e-12, gate_falls, 100e-12)
    write(directory / "gate.txt", {"time": time, "v(ring)": ring, "v(clk_out)": clk_out})


def test_post_known_figures(tmp_path):
    write_bench(tmp_path)
    figures = {name: float(value) for name, value in buffers.figures(tmp_path, VDD)}
    assert figures["ref_rise_ps"] == pytest.approx(50.0, abs=0.2)
    assert figures["ref_duty_pct"] == pytest.approx(50.0, abs=0.05)
    assert figures["ref_delay_ps"] == pytest.approx(300.0, abs=0.5)
    assert figures["ref_clk_delay_ps"] == pytest.approx(330.0, abs=0.5)
    gain = (VDD / 62.5e-12) / (0.9 * 2 * np.pi * 50e6)
    assert figures["ref_slew_gain"] == pytest.approx(gain, rel=0.01)
    assert figures["out_input_duty_pct"] == pytest.approx(50.0, abs=0.02)
    assert figures["out_input_rise_ps"] == pytest.approx(100.0, abs=0.2)
    assert figures["out_rise_ps"] == pytest.approx(80.0, abs=0.2)
    assert figures["out_delay_ps"] == pytest.approx(350.0, abs=0.5)
    assert figures["out_buffer_power_uw"] == pytest.approx(540.0, abs=0.5)
    assert figures["gate_short_pulses"] == 0
    assert figures["gate_starts"] == 2
    assert figures["gate_narrowest_pct"] == pytest.approx(100.0, abs=0.5)


def test_post_cut_pulse(tmp_path):
    write_bench(tmp_path, cut=True)
    figures = {name: float(value) for name, value in buffers.figures(tmp_path, VDD)}
    assert figures["gate_short_pulses"] == 1
    assert figures["gate_narrowest_pct"] == pytest.approx(40.0, abs=0.5)


def test_post_untrimmed_stimulus_fails(tmp_path):
    write_bench(tmp_path, ring_duty=0.51)
    with pytest.raises(SimulationError):
        buffers.figures(tmp_path, VDD)


def test_post_missing_or_garbled_waves_fail(tmp_path):
    write_bench(tmp_path)
    (tmp_path / "gate.txt").unlink()
    with pytest.raises(SimulationError):
        buffers.figures(tmp_path, VDD)
    write_bench(tmp_path)
    (tmp_path / "out.txt").write_text("time v(ring) v(clk_out)\n0 0 0\n1e-9 1.8 0\n")
    with pytest.raises(MeasurementError):
        buffers.figures(tmp_path, VDD)
    write_bench(tmp_path)
    path = tmp_path / "ref.txt"
    path.write_text(path.read_text()[:4000] + "\nstopped\n")
    with pytest.raises((SimulationError, ValueError)):
        buffers.figures(tmp_path, VDD)


def test_post_fails_the_bench(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8")
    result = subprocess.run([sys.executable, "-m", "benches.buffers"], env=environment, cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert " = " not in result.stdout
