import subprocess
import sys

import numpy as np
import pytest

from whalock import fit, sim

VDD = 1.8


def square(time, hertz, delay=0.0):
    return VDD / 2 * (1 + np.tanh(40 * np.sin(2 * np.pi * hertz * (time - delay))))


def write_wave(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with path.open("w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data)


def test_ring_frequency_from_a_file(tmp_path):
    time = np.arange(0, 20e-9, 5e-12)
    path = tmp_path / "ring.txt"
    write_wave(path, {"time": time, "v(r4)": square(time, 500e6)})
    hertz, _ = fit.ring_frequency(path, VDD)
    assert hertz == pytest.approx(500e6, rel=1e-3)


def test_ring_frequency_garbled_or_short_fails(tmp_path):
    path = tmp_path / "ring.txt"
    path.write_text("time v(r4)\n0 0\n1e-9\n")
    with pytest.raises((sim.SimulationError, ValueError)):
        fit.ring_frequency(path, VDD)
    time = np.arange(0, 4e-9, 5e-12)
    write_wave(path, {"time": time, "v(r4)": square(time, 500e6)})
    with pytest.raises(sim.SimulationError):
        fit.ring_frequency(path, VDD)
    with pytest.raises(sim.SimulationError):
        fit.ring_frequency(tmp_path / "missing.txt", VDD)


def test_mux_skew_sign_both_ways():
    time = np.arange(0, 20e-9, 1e-12)
    for delay in (3e-12, -5e-12):
        wave = {"time": time, "v(r0)": square(time, 500e6), "v(d0)": square(time, 500e6, delay)}
        assert fit.mux_skew(wave, VDD) == pytest.approx(delay, abs=0.3e-12)


def test_mux_skew_unpaired_edges_fail():
    time = np.arange(0, 20e-9, 1e-12)
    wave = {"time": time, "v(r0)": square(time, 500e6), "v(d0)": square(time, 500e6, 0.5e-9)}
    with pytest.raises(sim.SimulationError):
        fit.mux_skew(wave, VDD)


def test_settling_tau_of_a_known_step():
    times = np.arange(0, 80e-9, 1.7e-9)
    for tau, initial, final in ((9e-9, 540e6, 580e6), (4e-9, 580e6, 540e6), (12e-9, 0.0, 560e6)):
        hertz = final + (initial - final) * np.exp(-times / tau)
        assert fit.settling_tau(times, hertz, 0.0, final, initial) == pytest.approx(tau, rel=0.02)


def test_settling_tau_faster_than_the_ring_is_bounded():
    # 1 ns against cycles of 1.7 ns: bounded by the first settled cycle, not fitted
    times = np.arange(0, 80e-9, 1.7e-9)
    hertz = 580e6 + (540e6 - 580e6) * np.exp(-times / 1e-9)
    bound = fit.settling_tau(times, hertz, 0.0, 580e6, 540e6)
    assert 1e-9 <= bound <= 2.5e-9


def test_settling_tau_without_a_step_fails():
    times = np.arange(0, 80e-9, 1.7e-9)
    with pytest.raises(sim.SimulationError):
        fit.settling_tau(times, np.full(times.size, 560e6), 0.0, 580e6, 540e6)


def test_tuning_groups_deal_runs_in_turn():
    assert fit.tuning_groups(range(16)) == [[0, 4, 8, 12], [1, 5, 9, 13], [2, 6, 10, 14], [3, 7, 11, 15]]
    assert fit.tuning_groups(range(9)) == [[0, 4, 8], [1, 5], [2, 6], [3, 7]]
    assert fit.tuning_groups([(3, 0.6), (3, 0.9)]) == [[(3, 0.6)], [(3, 0.9)]]


def search(bands_mhz):
    return np.array(bands_mhz, dtype=float) * 1e6


# band k runs 900 - 30 k MHz at the search voltage: N = 10 (500 MHz) keeps band 14, N = 15 (750 MHz) band 5
STEPPED = search([900 - 30 * band for band in range(16)])


def test_tuned_bands_of_each_divider_and_a_spare_either_side():
    assert fit.tuned_bands(STEPPED, (15,)) == [4, 5, 6]
    assert fit.tuned_bands(STEPPED, (10,)) == [13, 14, 15]
    assert fit.tuned_bands(STEPPED, (12, 15)) == [4, 5, 6, 9, 10, 11]
    # a band exactly at N times the reference is slow enough; a ring too fast everywhere keeps band 15
    assert fit.tuned_bands(STEPPED, (12,), spare=0) == [10]
    assert fit.tuned_bands(search([2000] * 16), (12,), spare=0) == [15]
    assert fit.tuned_bands(search([100] * 16), (12,)) == [0, 1]


def test_tuned_bands_need_every_search_frequency():
    for bad in (STEPPED[:15], np.where(np.arange(16) == 3, np.nan, STEPPED), -STEPPED):
        with pytest.raises(sim.SimulationError):
            fit.tuned_bands(bad, (12,))


def test_whole_table_scales_the_nearest_tuned_curve():
    column = fit.TUNING_V.index(fit.SEARCH_V)
    curve = np.interp(fit.TUNING_V, [0.6, 0.65, 0.9, 1.15, 1.2], [1.0, 1.1, 1.5, 1.8, 1.85]) * 1e8
    rows = {4: curve * 6, 9: curve * 5}
    hertz = np.array([6e8 * 1.1 - 1e7 * band for band in range(16)])
    table = fit.whole_table(rows, hertz)
    assert np.array_equal(table[4], rows[4]) and np.array_equal(table[9], rows[9])
    # every band reads its own frequency at the search voltage
    assert np.allclose(table[:, column], np.where(np.isin(np.arange(16), [4, 9]), table[:, column], hertz))
    # band 0 takes band 4's shape, band 15 band 9's, and band 6 (nearer 4 than 9) band 4's
    for band, nearest in ((0, 4), (15, 9), (6, 4), (7, 9)):
        assert np.allclose(table[band] / table[band, column], rows[nearest] / rows[nearest][column])
    with pytest.raises(sim.SimulationError):
        fit.whole_table({}, hertz)


def test_tuning_stop_shorter_only_in_the_middle():
    full = fit.tuning_stop(5, "tt")
    for volts in (0.6, 0.65, 1.15, 1.2):
        assert fit.tuning_stop(5, "tt", volts) == pytest.approx(full)
    assert fit.tuning_stop(5, "tt", 0.9) == pytest.approx(0.75 * full)
    assert fit.tuning_stop(5, "ss", 0.9) > fit.tuning_stop(5, "tt", 0.9)


def test_middle_stop_from_the_search_frequency():
    cycles = fit.SKIP_CYCLES + fit.MIDDLE_CYCLES + 2.5
    assert fit.middle_stop(500e6, fit.SKEW_V, 1.4) == pytest.approx(cycles / 700e6)
    halfway = (fit.SEARCH_V + fit.SKEW_V) / 2
    assert fit.middle_stop(500e6, halfway, 1.4) == pytest.approx(cycles / 600e6)
    # above the skew voltage the ring is at least as fast as there
    assert fit.middle_stop(500e6, 1.05, 1.4) == pytest.approx(cycles / 700e6)
    assert fit.middle_stop(250e6, 1.05, 1.4) == pytest.approx(2 * cycles / 700e6)


def test_middle_stop_holds_enough_cycles(tmp_path):
    # a ring exactly at the bound, the slowest that the run is sized for, still gives a frequency
    path = tmp_path / "ring.txt"
    for search_hz, volts in ((420e6, 0.75), (780e6, 1.05)):
        hertz = search_hz * (1 + 0.3 * min(1.0, (volts - fit.SEARCH_V) / (fit.SKEW_V - fit.SEARCH_V)))
        time = np.arange(0, fit.middle_stop(search_hz, volts, 1.3), 5e-12)
        write_wave(path, {"time": time, "v(r4)": square(time, hertz, delay=0.6 / hertz)})
        found, _ = fit.ring_frequency(path, VDD)
        assert found == pytest.approx(hertz, rel=1e-3)


def test_middle_stop_bad_inputs_fail():
    for search_hz, volts, speedup in ((500e6, fit.SEARCH_V, 1.4), (500e6, 0.6, 1.4), (0.0, 0.9, 1.4),
                                      (float("nan"), 0.9, 1.4), (500e6, 0.9, 0.8), (500e6, 0.9, float("nan"))):
        with pytest.raises(sim.SimulationError):
            fit.middle_stop(search_hz, volts, speedup)


def test_run_stops_ends_keep_their_length():
    hertz = {5: 500e6}
    runs = [(5, volts) for volts in fit.TUNING_V] + [(fit.SKEW_BAND, fit.SKEW_V)]
    stops = fit.run_stops(runs, "ss", {5: 500e6, fit.SKEW_BAND: 400e6}, 1.3)
    for volts in (0.6, 0.65, 1.15, 1.2):
        assert stops[5, volts] == pytest.approx(fit.tuning_stop(5, "ss", volts))
    assert stops[fit.SKEW_BAND, fit.SKEW_V] == pytest.approx(fit.tuning_stop(fit.SKEW_BAND, "ss", fit.SKEW_V))
    for volts in (0.75, 0.9, 1.05):
        assert stops[5, volts] == pytest.approx(fit.middle_stop(hertz[5], volts, 1.3))
    # a run inside the table cannot be sized before the search
    with pytest.raises(sim.SimulationError):
        fit.run_stops([(5, 0.75)], "tt")


def test_tuning_without_the_skew_run_fails(tmp_path):
    with pytest.raises(sim.SimulationError):
        fit.read_tuning(1.8, tmp_path, [])


def pulse_wave(zero, slope):
    """vctrl stepping by slope (skew - zero) at each comparison, with a leakage drift between them."""
    time = np.arange(0, fit.PULSE_FIRST + len(fit.PULSE_SKEWS) * fit.PULSE_PERIOD, 5e-12)
    ref = np.zeros(time.size)
    fb = np.zeros(time.size)
    vctrl = 0.7 + 2.5 * time
    for index, skew in enumerate(fit.PULSE_SKEWS):
        edge = fit.PULSE_FIRST + index * fit.PULSE_PERIOD
        ref += VDD * ((time > edge) & (time < edge + fit.PULSE_WIDTH))
        fb += VDD * ((time > edge + skew) & (time < edge + skew + fit.PULSE_WIDTH))
        vctrl += slope * (skew - zero) * (time > edge + 0.5e-9)
    return {"time": time, "v(vctrl)": vctrl, "v(ref)": ref, "v(fb)": fb}


def test_pump_zero_and_slope_both_signs():
    for zero, slope in ((40e-12, 9.8e6), (-25e-12, 8.8e6)):
        found, gain = fit.pump_zero(pulse_wave(zero, slope), VDD)
        assert found == pytest.approx(zero, abs=1e-12)
        assert gain == pytest.approx(slope, rel=0.01)


def test_pump_zero_garbled_or_backwards_fails():
    wave = pulse_wave(40e-12, 9.8e6)
    cut = {name: values[: values.size // 2] for name, values in wave.items()}
    with pytest.raises(sim.SimulationError):
        fit.pump_zero(cut, VDD)
    with pytest.raises(sim.SimulationError):
        fit.pump_zero(pulse_wave(40e-12, -9.8e6), VDD)


def offset_frames(levels_p, launch_lead=50e-12, curve=lambda p: 120e-12 - 0.3 * (p - 30e-12), path=110e-12):
    """Frames of the stepped core run with e + p = curve(p), p held at each level in turn."""
    skews = np.full(fit.OFFSET_FRAMES, np.nan)
    for frames, p in zip(fit.OFFSET_LEVELS, levels_p):
        skews[list(frames)] = p
    skews[0] = levels_p[0] - launch_lead
    errors = np.array([curve(p) - p if np.isfinite(p) else np.nan for p in skews])
    lateness = [p - path for p in levels_p]
    return errors, skews, lateness


LEVELS_P = (230e-12, 130e-12, 30e-12, -70e-12)


def test_core_offsets_at_the_lock_point():
    # e + p = 120 ps - 0.3 (p - 30 ps); with 1 ps left by the trim loop the loop settles where
    # p = e + p - 1 ps, at p = 128 / 1.3 ps, where e + p is 129.3 / 1.3 = 99.46 ps
    for lead, path in ((50e-12, 110e-12), (-20e-12, 230e-12)):
        errors, skews, lateness = offset_frames(LEVELS_P, launch_lead=lead, path=path)
        offset, found, advance = fit.core_offsets(errors, skews, lateness, 1e-12)
        assert offset == pytest.approx(129.3e-12 / 1.3, abs=0.05e-12)
        assert found == pytest.approx(path, abs=0.1e-12)
        assert advance == pytest.approx(lead, abs=0.1e-12)


def test_core_offsets_follow_the_residual_and_the_slope():
    # a flat line gives its own offset at any residual
    errors, skews, lateness = offset_frames(LEVELS_P, curve=lambda p: 120e-12)
    for residual in (-5e-12, 5e-12):
        offset, _, _ = fit.core_offsets(errors, skews, lateness, residual)
        assert offset == pytest.approx(120e-12, abs=0.05e-12)

    # a rising line (ff_cold): lock at p = (120 - 0.125 * 30 - 0) / 0.875 ps
    errors, skews, lateness = offset_frames(LEVELS_P, curve=lambda p: 120e-12 + 0.125 * (p - 30e-12))
    offset, _, _ = fit.core_offsets(errors, skews, lateness, 0.0)
    assert offset == pytest.approx((120e-12 - 0.125 * 30e-12) / 0.875, abs=0.05e-12)

    # a larger residual moves the lock point down a falling line, so the offset rises
    errors, skews, lateness = offset_frames(LEVELS_P)
    low, _, _ = fit.core_offsets(errors, skews, lateness, -10e-12)
    high, _, _ = fit.core_offsets(errors, skews, lateness, 10e-12)
    assert high - low == pytest.approx(20e-12 * 0.3 / 1.3, abs=0.05e-12)


def test_core_offsets_read_between_the_bracketing_levels():
    # e + p bends: 60 ps at 30 ps, 50 ps at 130 ps, then steeply down to -100 ps at 230 ps.
    # The lock point p = e + p lies between 30 and 130 ps, on the line 60 - 0.1 (p - 30): p = 63 / 1.1
    def bent(p):
        return float(np.interp(p, [-70e-12, 30e-12, 130e-12, 230e-12], [70e-12, 60e-12, 50e-12, -100e-12]))
    errors, skews, lateness = offset_frames(LEVELS_P, curve=bent)
    offset, found, _ = fit.core_offsets(errors, skews, lateness, 0.0)
    assert offset == pytest.approx(63e-12 / 1.1, abs=0.05e-12)
    assert found == pytest.approx(110e-12, abs=0.1e-12)

    # a lock point past the fastest level extends the last two levels' line: 20 ps flat ends at p = 20
    errors, skews, lateness = offset_frames((330e-12, 230e-12, 130e-12, 60e-12), curve=lambda p: 20e-12)
    offset, _, _ = fit.core_offsets(errors, skews, lateness, 0.0)
    assert offset == pytest.approx(20e-12, abs=0.05e-12)


def test_core_offsets_garbled_frames_fail():
    errors, skews, lateness = offset_frames(LEVELS_P)
    with pytest.raises(sim.SimulationError):
        fit.core_offsets(errors[:-1], skews[:-1], lateness, 0.0)
    with pytest.raises(sim.SimulationError):
        fit.core_offsets(errors, skews, lateness[:-1], 0.0)
    for lost_frames in [list(frames) for frames in fit.OFFSET_LEVELS] + [[0]]:
        lost = skews.copy()
        lost[lost_frames] = np.nan
        with pytest.raises(sim.SimulationError):
            fit.core_offsets(errors, lost, lateness, 0.0)
    # a level that did not speed the ring up, or slowed it
    for levels in ((230e-12, 220e-12, 30e-12, -70e-12), (230e-12, 130e-12, 160e-12, -70e-12)):
        errors, skews, lateness = offset_frames(levels)
        with pytest.raises(sim.SimulationError):
            fit.core_offsets(errors, skews, lateness, 0.0)
    # a residual that is not a number, and e + p rising as fast as p
    errors, skews, lateness = offset_frames(LEVELS_P)
    with pytest.raises(sim.SimulationError):
        fit.core_offsets(errors, skews, lateness, float("nan"))
    errors, skews, lateness = offset_frames(LEVELS_P, curve=lambda p: 0.9 * p)
    with pytest.raises(sim.SimulationError):
        fit.core_offsets(errors, skews, lateness, 0.0)


# lock window

def window_ends(fast=-1e-12, late=78e-12, early=-80e-12, pair=35e-12, spread=2e-12):
    """Ends of the four searches around known edges, as the window deck echoes them."""
    values = {}
    for name, edge, inside_fast, outside_fast in (("fast", fast, VDD, 0.0), ("late", late, 0.0, 0.0),
                                                  ("early", early, VDD, VDD), ("pair", pair, 0.0, 0.0)):
        # the inside end sits nearer zero skew, except for fast, whose inside end reads fast
        inward = -1 if name == "fast" else (1 if edge > 0 else -1)
        values[f"{name}_inside_pin"] = edge - inward * spread / 2
        values[f"{name}_outside_pin"] = edge + inward * spread / 2
        inside_level, outside_level = (VDD, VDD) if name == "fast" else (VDD, 0.0)
        values[f"{name}_inside_level"] = inside_level
        values[f"{name}_outside_level"] = outside_level
        values[f"{name}_inside_fast"] = inside_fast
        values[f"{name}_outside_fast"] = outside_fast
    return values


def test_window_figures_of_known_edges():
    figures = fit.window_figures(window_ends(), VDD)
    assert figures["fast_offset_s"] == pytest.approx(-1e-12)
    assert figures["inwin_late_s"] == pytest.approx(78e-12)
    assert figures["inwin_early_s"] == pytest.approx(80e-12)
    assert figures["pair_half_width_s"] == pytest.approx(35e-12)


def test_window_figures_keep_early_and_late_apart_both_ways():
    wide_late = fit.window_figures(window_ends(late=100e-12, early=-40e-12), VDD)
    wide_early = fit.window_figures(window_ends(late=40e-12, early=-100e-12), VDD)
    assert (wide_late["inwin_early_s"], wide_late["inwin_late_s"]) == pytest.approx((40e-12, 100e-12))
    assert (wide_early["inwin_early_s"], wide_early["inwin_late_s"]) == pytest.approx((100e-12, 40e-12))


def test_window_figures_lost_bracket_fails():
    for name, key in (("late", "outside_level"), ("early", "inside_level"), ("pair", "outside_level"),
                      ("fast", "outside_fast")):
        values = window_ends()
        # an end that no run reached keeps -1, and the other end reads the wrong level
        values[f"{name}_{key}"] = -1.0 if "outside" in key else 0.0
        if name == "fast":
            values["fast_outside_fast"] = VDD
        with pytest.raises(sim.SimulationError):
            fit.window_figures(values, VDD)


def test_window_figures_garbled_or_missing_fail():
    for change in ({"late_inside_pin": float("nan")}, {"pair_outside_pin": "35p"}, {"fast_inside_fast": None}):
        with pytest.raises(sim.SimulationError):
            fit.window_figures(dict(window_ends(), **change), VDD)
    values = window_ends()
    del values["early_outside_pin"]
    with pytest.raises(sim.SimulationError):
        fit.window_figures(values, VDD)


def test_window_figures_wrong_side_fails():
    # fast that reads 1 with fb late, an edge past zero skew, and a flip outside the window
    values = window_ends()
    values["late_inside_fast"] = VDD
    with pytest.raises(sim.SimulationError):
        fit.window_figures(values, VDD)
    with pytest.raises(sim.SimulationError):
        fit.window_figures(window_ends(early=10e-12), VDD)
    with pytest.raises(sim.SimulationError):
        fit.window_figures(window_ends(fast=90e-12), VDD)


def test_window_deck_searches_every_edge(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    deck = fit.window_deck(VDD)
    assert deck.startswith("* Whalock model fit: lock window edges")
    assert deck.count("repeat ") == 4
    assert "xdut ref fb arm ring dummy fast inwin pairwin vdd 0 lock_window" in deck
    for name in fit.WINDOW_SEARCHES:
        assert f'echo "{name}_outside_pin = $&{name}_outside_pin"' in deck
    # every source keeps its count of points through the alters
    assert "alter @varm[pwl] = [ 0 1.8 $&arm_open 1.8 $&arm_open_end 0 $&arm_close 0 $&arm_close_end 1.8 ]" in deck


def test_gain_ratios_of_the_drawn_legs():
    up = [(2 + code) * 9e-6 for code in range(16)]
    down = [(2 + code) * 9.2e-6 for code in range(16)]
    ratios = fit.gain_ratios(up, down)
    assert ratios[3] == pytest.approx(1.0)
    assert ratios[0] == pytest.approx(0.4)
    assert ratios[15] == pytest.approx(3.4)


def test_gain_ratios_average_up_and_down_either_way():
    up = [45e-6] * 16
    down = [45e-6] * 16
    up[7], down[7] = 80e-6, 100e-6
    assert fit.gain_ratios(up, down)[7] == pytest.approx(2.0)
    assert fit.gain_ratios(down, up)[7] == pytest.approx(2.0)


def test_gain_ratios_bad_currents_fail():
    good = [45e-6] * 16
    for up, down in ((good[:15], good[:15]), (good, good[:15]), (good[:3] + [float("nan")] + good[4:], good),
                     (good[:5] + [-45e-6] + good[6:], good), (good, good[:2] + [0.0] + good[3:]),
                     (["a"] * 16, good)):
        with pytest.raises(sim.SimulationError):
            fit.gain_ratios(up, down)


def test_gain_inputs_lsb_first():
    assert fit.gain_inputs(3) == "high high low low"
    assert fit.gain_inputs(8) == "low low low high"
    for code in (-1, 16):
        with pytest.raises(sim.SimulationError):
            fit.gain_inputs(code)


def test_gain_deck_sets_every_code_lsb_first(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    deck = fit.gain_deck(VDD)
    assert deck.count("charge_pump") == 2 and deck.count(" vtoi") == 2
    bits, codes = {}, []
    for line in deck.splitlines():
        if line.startswith("alter vg"):
            bits[int(line[8])] = float(line.split("dc=")[1]) > VDD / 2
        elif line == "op":
            codes.append(sum(1 << bit for bit, high in bits.items() if high))
        elif line.startswith("print "):
            assert line == f"print up{codes[-1]} dn{codes[-1]}"
    assert codes == list(range(16))


def test_offset_band_fastest_not_above_twelve_references():
    hertz = np.linspace(800e6, 350e6, 16)
    band = fit.offset_band(hertz)
    assert hertz[band] <= 600e6 < hertz[band - 1]
    assert fit.offset_band(np.full(16, 900e6)) == 15


def test_core_band_gives_its_lock_voltage_before_the_core_run(monkeypatch, tmp_path):
    search_hz = np.linspace(800e6, 350e6, 16)
    curve = dict(zip(fit.TUNING_V, (540e6, 590e6, 680e6, 780e6, 840e6, 865e6, 875e6)))
    # the skew band, whose run at SKEW_V comes from the search decks
    band = fit.SKEW_BAND
    search_hz[band] = curve[fit.SEARCH_V]
    runs = [(band, volts) for volts in fit.TUNING_V if volts not in (fit.SEARCH_V, fit.SKEW_V)]
    known = {fit.SEARCH_V: curve[fit.SEARCH_V], fit.SKEW_V: curve[fit.SKEW_V]}

    def tune(runs_given, vdd, directory, name, stops):
        for run_band, volts in runs_given:
            time = np.arange(0, 20e-9, 5e-12)
            write_wave(directory / f"{fit.run_name(run_band, volts)}.txt",
                       {"time": time, "v(r4)": square(time, curve[volts], delay=0.3e-9)})
        return 1.0

    ready = fit.concurrent.futures.Future()
    seen = []

    def core(vdd, directory, core_band, levels_v):
        seen.append((ready.done(), core_band, levels_v))
        return np.zeros(fit.OFFSET_FRAMES), np.zeros(fit.OFFSET_FRAMES), np.zeros(fit.OFFSET_FRAMES), 2.0

    monkeypatch.setattr(fit, "run_tuning", tune)
    monkeypatch.setattr(fit, "last_cycle_offset", core)
    *_, lateness, cpu_tuning, cpu_core = fit.offset_levels(VDD, tmp_path, band, runs, {}, known, search_hz, ready)
    vctrl = ready.result()
    # 600 MHz lies between the curve's 590 MHz at 0.65 V and 680 MHz at 0.75 V
    assert 0.65 < vctrl < 0.67
    assert seen[0][0] and seen[0][1] == band and seen[0][2][0] == pytest.approx(vctrl)
    assert all(later > earlier for earlier, later in zip(seen[0][2], seen[0][2][1:]))
    assert lateness[0] == pytest.approx(12 / 600e6 - 20e-9, abs=2e-12)
    assert (cpu_tuning, cpu_core) == (1.0, 2.0)

    # a voltage missing from the band's row fails before the core run
    missing = fit.concurrent.futures.Future()
    with pytest.raises(KeyError):
        fit.offset_levels(VDD, tmp_path, band, runs, {}, {fit.SEARCH_V: curve[fit.SEARCH_V]}, search_hz, missing)
    assert missing.exception() is not None and len(seen) == 1

    # a band that cannot reach twelve references fails the lock voltage, and the core never runs
    curve.update({volts: hertz / 2 for volts, hertz in curve.items()})
    known = {volts: curve[volts] for volts in known}
    search_hz[band] = curve[fit.SEARCH_V]
    failed = fit.concurrent.futures.Future()
    with pytest.raises(fit.model.ModelError):
        fit.offset_levels(VDD, tmp_path, band, runs, {}, known, search_hz, failed)
    assert failed.exception() is not None and len(seen) == 1


def shared_setting(monkeypatch, tmp_path, corner="tt"):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    monkeypatch.setattr(fit, "STORE", tmp_path / "store")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    return netlist


def test_shared_fit_runs_once_a_corner(monkeypatch, tmp_path):
    netlist = shared_setting(monkeypatch, tmp_path)
    calls = []

    def measure(dividers, processes):
        calls.append(tuple(dividers))
        return {"tuned_bands": [len(calls)]}, {"core": 10.0}

    monkeypatch.setattr(fit, "measure_corner", measure)
    first, cpu, _ = fit.shared_measure_corner(range(10, 16))
    # the second bench asks with a tuple and another run folder, and reads the first result
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "other"))
    second, cpu_second, origin = fit.shared_measure_corner((10, 11, 12, 13, 14, 15))
    assert calls == [(10, 11, 12, 13, 14, 15)]
    assert cpu == {"core": 10.0} and cpu_second == {}
    assert second == first and origin == str(tmp_path / "run")

    # another corner, other dividers or another netlist fit again
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_hot")
    assert fit.shared_measure_corner(range(10, 16))[0] == {"tuned_bands": [2]}
    assert fit.shared_measure_corner((12, 15))[0] == {"tuned_bands": [3]}
    netlist.write_text("* cells\nxm1 d g s b nfet W=2\n")
    assert fit.shared_measure_corner((12, 15))[0] == {"tuned_bands": [4]}
    assert len(calls) == 4


def test_shared_fit_that_failed_leaves_nothing_to_read(monkeypatch, tmp_path):
    shared_setting(monkeypatch, tmp_path)

    def fails(dividers, processes):
        raise sim.SimulationError("ngspice stopped")

    monkeypatch.setattr(fit, "measure_corner", fails)
    for _ in range(2):
        with pytest.raises(sim.SimulationError):
            fit.shared_measure_corner((12, 15))


def test_shared_fit_needs_the_signoff_files(monkeypatch, tmp_path):
    shared_setting(monkeypatch, tmp_path)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing.spice"))
    with pytest.raises(FileNotFoundError):
        fit.shared_measure_corner((12, 15))


def test_background_benches_give_way(tmp_path):
    script = "import os; from whalock import sim; before = os.nice(0); print(sim.background() - before)"
    raised = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True, check=True,
                            cwd=sim.ROOT)
    assert int(raised.stdout) == sim.BACKGROUND_NICE > 0


def test_shared_fit_reads_past_the_bench_name(monkeypatch, tmp_path):
    netlist = shared_setting(monkeypatch, tmp_path)
    netlist.write_text("* The cells of bench model\n.subckt a\n.ends\n")
    first = fit.fit_key((12, 15))
    netlist.write_text("* The cells of bench loop\n.subckt a\n.ends\n")
    assert fit.fit_key((12, 15)) == first
    netlist.write_text("* The cells of bench loop\n.subckt b\n.ends\n")
    assert fit.fit_key((12, 15)) != first


def test_injection_gap_from_the_frames_with_both():
    errors = np.array([np.nan, 30e-12, 22e-12, 10e-12, -40e-12])
    pairs = np.array([5e-12, 5e-12, -3e-12, np.nan, -65e-12])
    # 25 ps in each of the three frames with both
    assert fit.injection_gap(errors, pairs) == pytest.approx(25e-12)
    # a gap of the other sign
    assert fit.injection_gap(-errors, -pairs) == pytest.approx(-25e-12)


def test_injection_gap_garbled_or_short_fails():
    with pytest.raises(fit.sim.SimulationError):
        fit.injection_gap(np.array([1e-12, 2e-12]), np.array([1e-12]))
    with pytest.raises(fit.sim.SimulationError):
        fit.injection_gap(np.array([1e-12, np.nan]), np.array([np.nan, 2e-12]))
