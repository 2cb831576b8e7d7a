import numpy as np
import pytest

from benches import eldet
from whalock.measure import MeasurementError
from whalock.sim import SimulationError

PS = 1e-12
VDD = 1.8


def square(time, falls, period):
    """A ring-like square wave whose falls are at falls, low for half a period."""
    level = np.full(time.size, VDD)
    for fall in falls:
        level[(time >= fall) & (time < fall + period / 2)] = 0.0
    return level


# mux skew

def test_pair_skew_known_delay():
    time = np.arange(0, 8e-9, 1e-12)
    period = 1.5e-9
    ring_falls = 0.7e-9 + period * np.arange(5)
    ring = square(time, ring_falls, period)
    dummy = square(time, ring_falls + 12 * PS, period)
    assert eldet.pair_skew(time, ring, dummy, VDD / 2) == pytest.approx(12 * PS, abs=1.5 * PS)


def test_pair_skew_sign():
    time = np.arange(0, 8e-9, 1e-12)
    period = 1.5e-9
    ring_falls = 0.7e-9 + period * np.arange(5)
    early = eldet.pair_skew(time, square(time, ring_falls, period),
                            square(time, ring_falls - 20 * PS, period), VDD / 2)
    late = eldet.pair_skew(time, square(time, ring_falls - 20 * PS, period),
                           square(time, ring_falls, period), VDD / 2)
    assert early == pytest.approx(-20 * PS, abs=1.5 * PS)
    assert late == pytest.approx(20 * PS, abs=1.5 * PS)


def test_pair_skew_too_short():
    time = np.arange(0, 3e-9, 1e-12)
    wave = square(time, [0.7e-9, 2.2e-9], 1.5e-9)
    with pytest.raises(MeasurementError):
        eldet.pair_skew(time, wave, wave, VDD / 2)


def test_pair_skew_unpaired():
    time = np.arange(0, 8e-9, 1e-12)
    period = 1.5e-9
    ring_falls = 0.7e-9 + period * np.arange(5)
    # half a period apart, so no d0 fall lies near its r0 fall
    with pytest.raises(MeasurementError):
        eldet.pair_skew(time, square(time, ring_falls, period),
                        square(time, ring_falls + period / 2, period), VDD / 2)


# stimulus and search lines

def test_stimulus_moves_with_skew():
    stimulus = eldet.Stimulus("b", "b_src 0", VDD, [(0.35e-9, 0.5, 0), (1e-9, 0, VDD)])
    still = stimulus.points(0.0)
    moved = stimulus.points(20 * PS)
    assert moved[1][0] - still[1][0] == pytest.approx(10 * PS)
    assert moved[3][0] == pytest.approx(still[3][0])
    assert [level for _, level in still] == [VDD, VDD, 0, 0, VDD]


def test_stimulus_alter_matches_line():
    stimulus = eldet.Stimulus("a", "a_src 0", VDD, [(0.35e-9, -0.5, 0)])
    alter = stimulus.alter_lines()
    assert alter[-1].startswith("alter @va[pwl] = [ 0 1.8 $&a_0 1.8 $&a_0r 0 ]")
    assert "- 0.5" in alter[0] or "-0.5" in alter[0]
    assert stimulus.line().startswith("va a_src 0 pwl(")


def test_bisection_lines():
    lines = eldet.bisection(3, -1, 1, ["tran 1p 1n"], "x_now > 0.9", ["x"], "x")
    assert lines[:2] == ["let low = -1", "let high = 1"]
    assert "repeat 3" in lines
    assert "if x_now > 0.9" in lines
    assert lines.count("end") == 2
    assert lines[-1] == 'echo "x_ends = $&ends"'


def test_bisection_ends_moved():
    assert eldet.ends_moved("fast_ends = 3\n", "fast")
    for log in ("fast_ends = 1\n", "fast_ends = 2\n", "fast_ends = 0\n", "late_ends = 3\n"):
        if "fast_ends" in log:
            assert not eldet.ends_moved(log, "fast")
        else:
            with pytest.raises(SimulationError):
                eldet.ends_moved(log, "fast")


def test_window_stop_by_process():
    assert eldet.window_stop("tt") == eldet.window_stop("ff") < eldet.window_stop("ss")
    assert eldet.window_stop("nokit") == eldet.window_stop("ss") == pytest.approx(1.4e-9)


def test_early_search_around_late_edge(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    deck = eldet.window_deck(VDD, "tt")
    assert "let late_edge = (skew_low + skew_high) / 2" in deck
    assert f"let low = {eldet.EARLY_SPAN:.3e} - late_edge - drive_offset" in deck
    assert f"let high = -{eldet.EARLY_SPAN:.3e} - late_edge - drive_offset" in deck
    assert "tran 10p 1.250e-09 0 10p" in deck and "at=1.200e-09" in deck
    assert "tran 10p 1.400e-09 0 10p" in eldet.window_deck(VDD, "ss")


# ring run length

def test_ring_stop_by_process():
    assert eldet.ring_stop(8, "ff") <= eldet.ring_stop(8, "tt") < eldet.ring_stop(8, "ss")
    assert eldet.ring_stop(15, "tt") > eldet.ring_stop(0, "tt")
    # three periods of band 15 at tt, about 2.25 ns each, fit after the skip
    assert eldet.ring_stop(15, "tt") - eldet.RING_SKIP > 3 * 2.25e-9
    assert eldet.ring_stop(8, "nokit") == eldet.ring_stop(8, "ss")


def test_ring_stop_by_passives():
    # band 15 at ff with res and cap high, 2.70 ns a period, holds three whole periods
    assert eldet.ring_stop(15, "ff", "high") - eldet.RING_SKIP > 3 * 2.70e-9
    assert eldet.ring_stop(15, "ff", "low") == eldet.ring_stop(15, "ff")
    assert eldet.ring_stop(15, "ss", "high") == eldet.ring_stop(15, "ss")
    # the tt run keeps its length
    assert eldet.ring_stop(15, "tt") == pytest.approx(0.5e-9 + 3.5 * 2.245e-9)


def test_offset_end_runs_coarse_and_search_fine(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    deck = eldet.offset_deck(VDD)
    assert deck.count(f"tran {eldet.END_STEP} 4.4n 0 {eldet.END_STEP}") == 2
    assert deck.count("tran 5p 1.6n 0 5p") == 1
    assert deck.index("tran 5p 1.6n") > deck.rindex("tran 20p 4.4n")
