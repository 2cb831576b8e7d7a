"""Loop bench: reference timing, register writes, parked time and the lock flag check."""

import dataclasses
import pickle
import shutil

import numpy as np
import pytest

from benches import loop
from whalock import closed_loop, measure, model

PERIOD = 20e-9


def test_edge_time_with_a_frequency_step():
    assert loop.edge_time(5) == pytest.approx(5 * PERIOD)
    # 2% faster reference after edge 10: later edges come 2% sooner a period
    assert loop.edge_time(12, ratio=1.02, step=10) == pytest.approx(10 * PERIOD + 2 * PERIOD / 1.02)
    assert loop.edge_time(12, ratio=0.98, step=10) > loop.edge_time(12, ratio=1.02, step=10)
    assert loop.edge_time(8, ratio=1.02, step=10) == pytest.approx(8 * PERIOD)


def test_register_write_held_between_falling_edges():
    text = loop.register_sources([(3, 1, 0x0C)], 1.8, 200e-9)
    line = next(row for row in text.splitlines() if row.startswith("vreg_we "))
    values = [float(value) for value in line[line.index("(") + 1:-1].split()]
    times, levels = values[0::2], values[1::2]
    high = [time for time, level in zip(times, levels) if level > 0.9]
    assert min(high) == pytest.approx(2.5 * PERIOD + 20e-12)
    assert max(high) == pytest.approx(3.5 * PERIOD)
    data2 = next(row for row in text.splitlines() if row.startswith("vreg_wdata2 "))
    data0 = next(row for row in text.splitlines() if row.startswith("vreg_wdata0 "))
    assert "1.8" in data2 and "1.8" not in data0


def test_parked_cycles_from_the_waveform():
    time = np.linspace(0, 10 * PERIOD, 10001)
    park = np.where((time > 2 * PERIOD) & (time < 5 * PERIOD), 1.8, 0.0)
    assert loop.parked_cycles({}, {"time": time, "v(xw.park)": park}, 1.8) == pytest.approx(3.0, abs=0.01)


def frames(errors_ps, counts):
    start = np.arange(len(counts)) * PERIOD
    return measure.Frames(start, start + PERIOD, np.array(counts), np.array(errors_ps) * 1e-12, [],
                          np.zeros(len(counts)))


def test_lock_flag_errors_count_only_a_flag_over_an_unlocked_frame():
    frame_list = frames([10, 80, 10, 10], [12, 12, 11, 12])
    time = np.linspace(0, 5 * PERIOD, 5001)
    for flagged, expected in (((0, 1, 2, 3), 2), ((0, 3), 0), ((1,), 1)):
        lock = np.zeros_like(time)
        for index in flagged:
            lock[(time > (index + 0.5) * PERIOD) & (time <= (index + 1.2) * PERIOD)] = 1.8
        wave = {"time": time, "v(lock)": lock}
        assert loop.lock_flag_errors(frame_list, wave, 12, 1.8) == expected


def test_settling_run_frames_give_the_relock():
    errors = [np.nan] * 4 + [400, 250, 150, 90, 40, 20, 10, 5, 2, 1, 1, 1, 1]
    counts = [0] * 4 + [15] * 13
    response = {"error_s": list(np.array(errors) * 1e-12), "count": counts}
    frame_list = loop.model_frames(response)
    # locked from frame 8 on, eight of them end at frame 15, 16 cycles after the wake
    assert measure.relock_cycles(frame_list, 15, 0) == 16


def test_two_run_form_keeps_only_the_locked_run():
    codes = {n: {"band": 3, "trim": 14, "gain": 5, "vctrl": 0.8, "vctrl_slow": 0.78, "vctrl_fast": 0.82, "ic": 0.81,
                 "ic_slow": 0.79, "ic_fast": 0.83}
             for n in (12, 15)}
    full = [run["name"] for run in loop.plan_runs(codes, True)]
    assert full == ["wake_fast_n15", "wake_slow_n15", "locked_n12", "untrimmed_n12"]
    assert [run["name"] for run in loop.plan_runs(codes, False)] == ["locked_n12", "untrimmed_n12"]
    assert [run["name"] for run in loop.plan_runs(codes, False, False)] == ["locked_n12"]
    locked = loop.plan_runs(codes, False)[0]
    # N = 12 is DIVIDE's reset value, so the restore takes the first edge and the codes the next three,
    # all before the launch five edges after the restore
    assert locked["vctrl"] == 0.83 and locked["writes"][0] == (1, loop.CONTROL, 0x0D)
    assert locked["writes"][1:] == [(2, loop.BAND, 3), (3, loop.GAIN, 5), (4, loop.TRIM, 14)]
    assert locked["launch"] == 6 and locked["cycles"] == 6 + loop.LOCKED_CYCLES_OTHERWISE
    assert loop.DIVIDE not in [address for _, address, _ in locked["writes"]]
    untrimmed = loop.plan_runs(codes, False)[1]
    assert untrimmed["vctrl"] == 0.81 and (4, loop.TRIM, 0x30) in untrimmed["writes"]
    # N = 15 first writes N, because a change of N returns the gain code to its reset value and
    # clears the restore
    wake = loop.plan_runs(codes, True)[0]
    order = [address for _, address, _ in wake["writes"]]
    assert order.index(loop.DIVIDE) < order.index(loop.CONTROL) < order.index(loop.GAIN)
    assert (2, loop.CONTROL, 0x0D) in wake["writes"] and max(cycle for cycle, _, _ in wake["writes"][:5]) == 5
    assert wake["launch"] == loop.LAUNCH == 7 and wake["wake"] > loop.STANDBY_WRITE > wake["launch"]
    assert (loop.STANDBY_WRITE, loop.CONTROL, 0x03) in wake["writes"]
    # the plots find the launch without the run plan
    assert loop.launch_cycle(12) == locked["launch"] and loop.launch_cycle(15) == wake["launch"]


def test_fit_failure_is_not_caught(monkeypatch):
    def runs(dividers):
        raise model.ModelError("band 3 spans 500 to 600 MHz, not 700 MHz")

    monkeypatch.setattr(loop, "model_runs", runs)
    with pytest.raises(model.ModelError):
        loop.fitted_runs()


def test_starting_codes_after_a_cold_lock_and_after_a_pull_timeout(monkeypatch):
    from whalock import closed_loop, model, sim
    parameters = model.Parameters.typical()
    outcomes = {
        "locked": dict(lock_cycle=200, band=5, trim=17, gain=6, cal_fail=False, band_fail=False),
        "timeout": dict(lock_cycle=None, band=2, trim=19, gain=3, cal_fail=False, band_fail=True),
        "calibration": dict(lock_cycle=None, band=6, trim=31, gain=3, cal_fail=True, band_fail=False),
    }
    for name, outcome in outcomes.items():
        monkeypatch.setattr(closed_loop, "cold_lock", lambda parameters, n, outcome=outcome: outcome)
        if name == "calibration":
            with pytest.raises(sim.SimulationError):
                loop.starting_codes(parameters, 12)
            continue
        codes = loop.starting_codes(parameters, 12, kick=-0.02)
        band = 5 if name == "locked" else loop.chosen_band(parameters, 12)
        assert band == (5 if name == "locked" else 6)
        assert codes["band"] == band and codes["trim"] == outcome["trim"] and codes["gain"] == outcome["gain"]
        assert codes["ic"] == pytest.approx(codes["vctrl"] + 0.02)
        assert parameters.frequency(band, codes["vctrl_slow"]) == pytest.approx(0.98 * 600e6, rel=1e-3)
        assert parameters.frequency(band, codes["vctrl_fast"]) == pytest.approx(1.02 * 600e6, rel=1e-3)


def test_settling_wake_that_never_relocks_gets_a_failing_lower_bound():
    errors = [np.nan] * 4 + [400, 250] * 13
    response = {"error_s": list(np.array(errors) * 1e-12), "count": [0] * 4 + [15] * 26}
    cycles, reason = loop.settling_relock(response)
    assert cycles == loop.WAKE_CYCLES + 1 and cycles > 30
    assert "locked" in reason


def test_settling_wake_that_relocks_gives_its_cycles():
    errors = [np.nan] * 4 + [400, 250, 150, 90, 40, 20, 10, 5, 2, 1, 1, 1, 1]
    response = {"error_s": list(np.array(errors) * 1e-12), "count": [0] * 4 + [15] * 13}
    assert loop.settling_relock(response) == (16, None)


def test_loop_deck_raises_gmin_and_shunts_at_the_fast_process_only(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path / f"{name}.spice"))
    codes = {n: {"band": 3, "trim": 14, "gain": 5, "vctrl": 0.8, "vctrl_slow": 0.78, "vctrl_fast": 0.82, "ic": 0.81,
                 "ic_slow": 0.79, "ic_fast": 0.83}
             for n in (12, 15)}
    run = loop.plan_runs(codes, False)[0]
    assert ".option gmin=1e-10 rshunt=1e10" in loop.loop_deck(run, 1.89, "ff")
    assert ".option gminsteps=0" in loop.loop_deck(run, 1.89, "ff")
    for process in ("tt", "ss"):
        assert ".option gmin" not in loop.loop_deck(run, 1.8, process)
        assert "rshunt" not in loop.loop_deck(run, 1.8, process)


def test_response_g_about_its_final_value():
    for g in (0.2, 0.4):
        errors = 25e-12 + 400e-12 * (1 - g) ** np.arange(16)
        assert loop.response_g(list(errors) + [np.nan]) == pytest.approx(g, abs=0.01)
    slow = loop.response_g(25e-12 + 400e-12 * 0.8 ** np.arange(16))
    fast = loop.response_g(25e-12 + 400e-12 * 0.6 ** np.arange(16))
    assert fast > 1.8 * slow


def test_response_g_of_a_short_or_garbled_response_fails():
    with pytest.raises(model.ModelError):
        loop.response_g([400e-12, 200e-12, 100e-12, np.nan])
    with pytest.raises(model.ModelError):
        loop.response_g(["a"] * 10)


def test_lock_rise_counts_reference_cycles_from_the_launch():
    run = {"launch": 9, "ratio": 1.0, "step": None}
    time = np.linspace(0, 600e-9, 6001)
    for rise_at, expected in ((400e-9, 11.0), (250e-9, 3.5)):
        wave = {"time": time, "v(lock)": np.where(time > rise_at, 1.8, 0.0)}
        assert loop.lock_rise_cycles(run, wave, 1.8) == pytest.approx(expected, abs=0.05)
    # a flag that was high before the launch and never rises after it is no rise
    assert loop.lock_rise_cycles(run, {"time": time, "v(lock)": np.where(time < 100e-9, 1.8, 0.0)}, 1.8) is None
    assert loop.lock_rise_cycles(run, {"time": time, "v(lock)": np.zeros_like(time)}, 1.8) is None


def test_locked_run_starts_slow_and_runs_longer_at_the_slow_process():
    codes = {n: {"band": 3, "trim": 14, "gain": 5, "vctrl": 0.8, "vctrl_slow": 0.78, "vctrl_fast": 0.82, "ic": 0.81,
                 "ic_slow": 0.79, "ic_fast": 0.83}
             for n in (12, 15)}
    runs = {process: loop.plan_runs(codes, False, False, loop.locked_cycles(process), loop.locked_start(process))[0]
            for process in ("ss", "tt", "ff")}
    assert runs["ss"]["cycles"] - runs["tt"]["cycles"] == 8 and runs["tt"]["cycles"] == runs["ff"]["cycles"] == 6 + 16
    assert runs["ss"]["vctrl"] == 0.79 and runs["tt"]["vctrl"] == runs["ff"]["vctrl"] == 0.83


def test_responses_align_from_the_launch_and_skip_missed_frames():
    decay = 400e-12 * 0.7 ** np.arange(18)
    settled = {"count": [0] * 3 + [12] * 18, "error_s": [np.nan] * 3 + list(decay)}
    start, modelled, measured = loop.aligned_responses(settled, decay * 1.1, [12] * 18, 12)
    assert start == 0 and modelled.size == measured.size == 18
    assert measured[0] == pytest.approx(440e-12) and modelled[0] == pytest.approx(400e-12)
    # a missed second frame on transistors, and a missed first one in the model
    errors, counts = decay.copy(), [12] * 18
    errors[1], counts[1] = 9e-9, 6
    start, modelled, measured = loop.aligned_responses(settled, errors, counts, 12)
    assert start == 2 and measured[0] == pytest.approx(decay[2])
    settled_missed = {"count": [0] * 3 + [11] + [12] * 17, "error_s": [np.nan] * 4 + list(decay[1:])}
    assert loop.aligned_responses(settled_missed, decay, [12] * 18, 12)[0] == 1
    # too few injected frames left
    counts = [12] * 18
    counts[8] = 20
    with pytest.raises(model.ModelError):
        loop.aligned_responses(settled, decay, counts, 12)


# trim held at the ends of its range

def held_codes():
    return {n: {"n": n, "band": 1, "trim": 5, "gain": 15, "vctrl": 0.9, "vctrl_slow": 0.88, "vctrl_fast": 0.92,
                "ic": 0.91, "ic_slow": 0.89, "ic_fast": 0.93, "held": {0: 0.95, 31: 0.85},
                "trim_delay_s": 200e-12 + 5e-12 * np.arange(32), "eldet_offset_s": 0.0}
            for n in (12, 15)}


def test_held_runs_restore_the_trim_override_at_the_model_gain():
    runs = loop.plan_runs(held_codes(), False, False, held=(12, 15))
    assert [run["name"] for run in runs] == ["locked_n12", "trim00_n12", "trim31_n12", "trim00_n15", "trim31_n15"]
    low, high = runs[1], runs[4]
    assert (4, loop.TRIM, 0x20) in low["writes"] and (3, loop.GAIN, 15) in low["writes"]
    assert (5, loop.TRIM, 0x3F) in high["writes"] and high["n"] == 15 and high["vctrl"] == 0.85
    assert low["cycles"] == low["launch"] + loop.NULL_FRAMES and "v(xw.early)" in low["probes"]


def test_held_vctrl_runs_slower_at_a_higher_code():
    parameters = model.Parameters.typical()
    start = {"n": 12, "band": 6, "trim": 16}
    at_model = loop.held_vctrl(parameters, start, 16)
    assert at_model == pytest.approx(model.lock_vctrl(parameters, 6, 12 * 50e6))
    assert loop.held_vctrl(parameters, start, 31) < at_model < loop.held_vctrl(parameters, start, 0)


def edge_wave(time, falls, width=0.5e-9, ramp=20e-12, vdd=1.8):
    """High, with a low pulse of width from each fall, crossing mid-rail exactly at its edges."""
    wave = np.full(time.size, vdd)
    for fall in falls:
        down = np.clip(0.5 + (fall - time) / ramp, 0, 1)
        up = np.clip(0.5 + (time - fall - width) / ramp, 0, 1)
        wave = np.minimum(wave, vdd * np.maximum(down, up))
    return wave


def held_wave(pair_ps, early_frames, frames_count=10, latency=1e-9):
    time = np.arange(0, frames_count * PERIOD + 12e-9, 2e-12)
    reference = np.arange(frames_count + 1) * PERIOD
    injected = reference + 0.45e-9
    wave = {"time": time,
            "v(xw.xcore.r0)": edge_wave(time, injected - 10e-12),
            "v(xw.xcore.d0)": edge_wave(time, injected - 10e-12 - np.asarray(pair_ps) * 1e-12),
            "v(xw.xcore.refb)": edge_wave(time, reference + 10e-9, width=10e-9)}
    early = np.zeros(time.size)
    for frame in early_frames:
        early[(time > reference[frame] + 1e-9) & (time < reference[frame] + 15e-9)] = 1.8
    wave["v(xw.early)"] = early
    start = reference[:frames_count] + latency
    frame_list = measure.Frames(start, start + PERIOD, np.full(frames_count, 12), np.zeros(frames_count), [],
                                np.zeros(frames_count))
    return {"frames": frame_list, "wave": wave, "latency": latency}


def test_held_pairs_read_the_injections_that_close_the_last_frames():
    pairs_ps = [-40.0] * 3 + [-30.0] * 8
    result = held_wave(pairs_ps, early_frames=range(3, 11))
    pairs, early, drift = loop.held_pairs({"name": "trim31_n12", "n": 12}, result, 1.8)
    assert pairs * 1e12 == pytest.approx([-30.0] * 8, abs=0.1)
    assert early == 8 and drift == pytest.approx(0, abs=1e-13)
    # eldet late in the last five frames
    _, early, _ = loop.held_pairs({"name": "trim31_n12", "n": 12}, held_wave(pairs_ps, range(3, 6)), 1.8)
    assert early == 3


def test_held_pairs_drift_and_a_short_frame():
    pairs_ps = [-40.0] * 3 + list(np.linspace(-30, -23, 8))
    _, _, drift = loop.held_pairs({"name": "trim31_n12", "n": 12}, held_wave(pairs_ps, ()), 1.8)
    assert drift * 1e12 == pytest.approx(1.0, abs=0.05)
    result = held_wave(pairs_ps, ())
    result["frames"].count[-2] = 11
    with pytest.raises(measure.MeasurementError):
        loop.held_pairs({"name": "trim31_n12", "n": 12}, result, 1.8)


def test_held_report_gives_the_least_room(monkeypatch, capsys):
    codes = held_codes()
    runs = loop.plan_runs(codes, False, False, held=(12, 15))
    pairs = {"trim00_n12": 20e-12, "trim31_n12": -135e-12, "trim00_n15": -10e-12, "trim31_n15": -165e-12}
    monkeypatch.setattr(loop, "held_pairs",
                        lambda run, result, vdd: (np.full(8, pairs[run["name"]]), 0, 0.0))
    unmet = []
    results = {run["name"]: None for run in runs}
    loop.held_report(runs, results, codes, 1.8, unmet)
    printed = capsys.readouterr().out
    assert "trim_null_n12 = 4.00" in printed and "trim_null_n15 = -2.00" in printed
    assert "trim_null_room = -2.00" in printed and not unmet
    # swapped ends: the pair rises with the code, which the null cannot come from
    pairs.update(trim00_n15=-165e-12, trim31_n15=-10e-12)
    loop.held_report(runs, results, codes, 1.8, unmet)
    assert "trim_null_room" not in capsys.readouterr().out and unmet
