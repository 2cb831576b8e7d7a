import dataclasses
import math

import numpy as np
import pytest

from whalock import gain, model
from whalock.model import ModelError

REFERENCE_HZ = 50e6
PERIOD = 1 / REFERENCE_HZ
N = 12


def controls(**changes):
    base = dict(band=6, trim=16, n=N, bias_en=True, pump_en=True, preset=False, park=False, out_en=True)
    base.update(changes)
    return base


def quick_bias(parameters):
    return dataclasses.replace(parameters, bias_tau_s=1e-12, wake_tau_s=1e-12)


def lock_volts(parameters, band, hertz):
    volts = np.linspace(0.6, 1.2, 6001)
    return float(np.interp(hertz, parameters.frequency(band, volts), volts))


def settled_plant(parameters, vctrl):
    plant = model.Plant(parameters, REFERENCE_HZ, vctrl_v=vctrl)
    plant.bias_on = 1.0
    plant.state = "running"
    return plant


# phase decay

def test_phase_decays_by_g_each_cycle():
    parameters = quick_bias(model.Parameters.typical())
    locked = lock_volts(parameters, 6, N * REFERENCE_HZ)
    plant = settled_plant(parameters, locked - 0.01)
    phases = [plant.step(controls(trim=0))["phase_s"] for _ in range(6)]
    g = parameters.g(6, locked)
    assert phases[0] > 0
    assert phases == pytest.approx(model.sampled_loop(g, phases[0], 6), abs=0.05 * phases[0])
    assert model.sampled_loop(0.5, 1.0, 3) == pytest.approx([1.0, 0.5, 0.25])


def test_fast_ring_reads_fast_and_is_pulled_down():
    parameters = quick_bias(model.Parameters.typical())
    locked = lock_volts(parameters, 6, N * REFERENCE_HZ)
    plant = settled_plant(parameters, locked + 0.02)
    decisions = plant.step(controls(trim=0))
    assert decisions["fast"] and not decisions["inwin"]
    assert decisions["phase_s"] < 0 and decisions["error_s"] > 0
    assert plant.vctrl_v < locked + 0.02


def test_pfd_path_offset_adds_to_the_phase():
    parameters = quick_bias(model.Parameters.typical())
    locked = lock_volts(parameters, 6, N * REFERENCE_HZ)
    plain = settled_plant(parameters, locked).step(controls(trim=0, pump_en=False))
    for path in (80e-12, -50e-12):
        shifted = dataclasses.replace(parameters, pfd_path_s=path)
        decisions = settled_plant(shifted, locked).step(controls(trim=0, pump_en=False))
        assert decisions["phase_s"] == pytest.approx(plain["phase_s"] + path, abs=0.5e-12)
        assert decisions["error_s"] == pytest.approx(plain["error_s"] - path, abs=0.5e-12)


def test_launch_from_park_leads_only_its_own_frame():
    parameters = quick_bias(model.Parameters.typical())
    locked = lock_volts(parameters, 6, N * REFERENCE_HZ)
    quiet = controls(trim=0, pump_en=False)

    def phases(advance):
        plant = model.Plant(dataclasses.replace(parameters, launch_advance_s=advance), REFERENCE_HZ, vctrl_v=locked)
        plant.bias_on = 1.0
        return [plant.step(quiet)["phase_s"] for _ in range(3)]

    plain = phases(0.0)
    for advance in (70e-12, -30e-12):
        led = phases(advance)
        assert led[0] == pytest.approx(plain[0] - advance, abs=0.5e-12)
        assert led[1:] == pytest.approx(plain[1:], abs=0.5e-12)


def test_loop_settles_where_the_pump_charge_balances():
    parameters = quick_bias(model.Parameters.typical())
    locked = lock_volts(parameters, 6, N * REFERENCE_HZ)
    for zero in (40e-12, -25e-12):
        shifted = dataclasses.replace(parameters, pump_zero_s=zero)
        plant = settled_plant(shifted, locked - 0.01)
        phases = [plant.step(controls(trim=0))["phase_s"] for _ in range(60)]
        assert phases[-1] == pytest.approx(zero, abs=1e-12)


def test_decay_g_recovers_known_g():
    for g in (0.18, 0.28, 0.44):
        response = 400e-12 * (1 - g) ** np.arange(12)
        assert model.decay_g(response) == pytest.approx(g, abs=1e-9)


# missed injection

def late_plant(parameters, lateness_s, vctrl=0.9, band=6):
    """A settled plant whose Nth ring edge comes lateness_s after the injected edge at the mux.

    With the path offsets cancelled the lateness is d0 - r0, which the capture range is judged on.
    """
    parameters = dataclasses.replace(parameters, pfd_path_s=0.0, last_cycle_offset_s=parameters.mux_skew_s)
    natural_hz = float(parameters.frequency(band, vctrl))
    plant = settled_plant(parameters, vctrl)
    plant.speed = N / (PERIOD + lateness_s) / natural_hz
    return plant


def test_ring_past_the_capture_range_misses_and_pumps_in_its_own_frame():
    parameters = quick_bias(model.Parameters.typical())
    plant = late_plant(parameters, 0.6e-9)
    before = plant.vctrl_v
    first = plant.step(controls())
    assert not (first["fast"] or first["inwin"] or first["pairwin"])
    assert math.isnan(first["error_s"])
    assert first["phase_s"] == pytest.approx(0.6e-9 - parameters.trim_shift(16), abs=2e-12)
    parameters = plant.parameters
    assert first["count"] == N - 1
    # the PFD compares the reference edge with the late Nth edge in this frame
    expected = parameters.icp(before) * first["phase_s"] / parameters.capacitance_f
    assert plant.vctrl_v - before == pytest.approx(expected, rel=0.02)

    # the ring runs on to the next edge: no comparison, no charge, the lock window holds
    before = plant.vctrl_v
    second = plant.step(controls())
    assert math.isnan(second["phase_s"])
    assert plant.vctrl_v == before
    assert not (second["fast"] or second["inwin"] or second["pairwin"])

    # relaunched on the edge that ends it
    third = plant.step(controls())
    assert not math.isnan(third["phase_s"])


def test_capture_range_sets_the_miss_both_ways():
    parameters = quick_bias(model.Parameters.typical())
    # a ring period is 1.67 ns at N = 12
    for lateness, capture, missed in ((0.4e-9, 0.29, False), (0.4e-9, 0.18, True),
                                      (0.3e-9, 0.24, False), (0.3e-9, 0.12, True)):
        plant = late_plant(dataclasses.replace(parameters, capture_periods=capture), lateness)
        first = plant.step(controls(pump_en=False))
        second = plant.step(controls(pump_en=False))
        assert math.isnan(first["error_s"]) == missed
        assert math.isnan(second["phase_s"]) == missed
        assert first["count"] == (N - 1 if missed else N)


def test_capture_range_is_judged_where_the_pair_sees_the_ring():
    # With the path offsets fitted at ss_hot the ring's edge reaches the mux 228 ps later than the
    # tuning table alone puts it, so a ring 400 ps late by the table misses.
    # a capture range of 0.3 ring periods (500 ps at N = 12) injects the plain ring
    parameters = dataclasses.replace(quick_bias(model.Parameters.typical()), capture_periods=0.3)
    plain = late_plant(parameters, 0.4e-9)
    shifted = dataclasses.replace(plain.parameters, pfd_path_s=304e-12, last_cycle_offset_s=77e-12)
    plant = settled_plant(shifted, 0.9)
    plant.speed = plain.speed
    assert not math.isnan(plain.step(controls(pump_en=False))["error_s"])
    decisions = plant.step(controls(pump_en=False))
    assert math.isnan(decisions["error_s"]) and decisions["count"] == N - 1


def test_capture_range_follows_the_ring_period():
    # a quarter of a ring period, less the select bench's margin: 395 ps at N = 12, so a ring 2% slow
    # (400 ps at any N) is just missed, and 380 ps is injected
    parameters = quick_bias(model.Parameters.typical())
    assert parameters.capture_periods == pytest.approx(0.24)
    assert math.isnan(late_plant(parameters, 0.02 * PERIOD).step(controls())["error_s"])
    assert not math.isnan(late_plant(parameters, 0.38e-9).step(controls())["error_s"])


def test_stopped_ring_pumps_up_for_at_most_a_period():
    parameters = quick_bias(model.Parameters.typical())
    plant = settled_plant(parameters, 0.6)
    plant.speed = 0.3
    decisions = plant.step(controls())
    assert not decisions["fast"] and decisions["count"] < N / 2
    step = parameters.icp(0.6) * PERIOD / parameters.capacitance_f
    assert plant.vctrl_v - 0.6 == pytest.approx(step, rel=0.01)
    plant.step(controls())
    assert plant.vctrl_v - 0.6 == pytest.approx(step, rel=0.01)


def test_ring_slows_smoothly_below_the_window():
    parameters = model.Parameters.typical()
    low = parameters.tuning_v[0]
    hertz = parameters.frequency(6, np.array([low - 1e-4, low, 0.3, 0.0]))
    assert hertz[0] == pytest.approx(hertz[1], rel=1e-3)
    assert hertz[1] > hertz[2] >= hertz[3] > 0


# detectors and trim

def test_early_follows_the_last_cycle_error():
    parameters = quick_bias(model.Parameters.typical())
    locked = lock_volts(parameters, 6, N * REFERENCE_HZ)
    settled = {}
    for trim in (0, 31):
        plant = settled_plant(parameters, locked)
        for _ in range(40):
            settled[trim] = plant.step(controls(trim=trim))
    low, high = settled[0], settled[31]
    # once relocked, more trim delay lowers e[k]; a short last cycle reads early
    assert low["error_s"] - high["error_s"] == pytest.approx(parameters.trim_shift(31), rel=0.02)
    assert high["error_s"] < low["error_s"]
    assert low["early"] == (low["error_s"] < parameters.mux_skew_s - parameters.eldet_offset_s)
    assert high["early"] and not low["early"]


def test_early_flips_at_the_injection_gap_where_measured():
    parameters = quick_bias(model.Parameters.typical())
    locked = lock_volts(parameters, 6, N * REFERENCE_HZ)
    # e settles near 90 - 16 codes of 5.15 ps = 7.6 ps at trim 16, between two gaps of either sign
    for gap, early in ((30e-12, True), (-30e-12, False)):
        gapped = dataclasses.replace(parameters, injection_gap_s=gap)
        assert gapped.injection_gap() == gap
        plant = settled_plant(gapped, locked)
        for _ in range(40):
            decisions = plant.step(controls(trim=16))
        assert decisions["early"] == early
        assert decisions["early"] == (decisions["error_s"] < gap - gapped.eldet_offset_s)
    assert parameters.injection_gap() == parameters.mux_skew_s


def pfd_pair(parameters, p):
    """The decisions of one comparison whose PFD pair lies p apart (fb - ref), the pump off."""
    locked = lock_volts(parameters, 6, N * REFERENCE_HZ)
    plain = settled_plant(parameters, locked).step(controls(pump_en=False))
    shifted = dataclasses.replace(parameters, pfd_path_s=p - plain["phase_s"])
    decisions = settled_plant(shifted, locked).step(controls(pump_en=False))
    assert decisions["phase_s"] == pytest.approx(p, abs=0.5e-12)
    return decisions


def test_inwin_follows_its_own_early_and_late_edges_both_ways():
    parameters = quick_bias(model.Parameters.typical())
    lopsided = dataclasses.replace(parameters, inwin_early_s=20e-12, inwin_late_s=60e-12)
    swapped = dataclasses.replace(parameters, inwin_early_s=60e-12, inwin_late_s=20e-12)
    assert pfd_pair(lopsided, 50e-12)["inwin"] and not pfd_pair(lopsided, -30e-12)["inwin"]
    assert not pfd_pair(swapped, 50e-12)["inwin"] and pfd_pair(swapped, -30e-12)["inwin"]
    # the typical window is 30 ps either way
    assert pfd_pair(parameters, 25e-12)["inwin"] and not pfd_pair(parameters, 35e-12)["inwin"]
    assert pfd_pair(parameters, -25e-12)["inwin"] and not pfd_pair(parameters, -35e-12)["inwin"]


def test_fast_flips_at_its_offset():
    parameters = quick_bias(model.Parameters.typical())
    assert pfd_pair(parameters, -2e-12)["fast"] and not pfd_pair(parameters, 2e-12)["fast"]
    late_flip = dataclasses.replace(parameters, fast_offset_s=8e-12)
    assert pfd_pair(late_flip, 5e-12)["fast"] and not pfd_pair(late_flip, 11e-12)["fast"]
    early_flip = dataclasses.replace(parameters, fast_offset_s=-8e-12)
    assert not pfd_pair(early_flip, -5e-12)["fast"] and pfd_pair(early_flip, -11e-12)["fast"]


def test_pairwin_follows_its_half_width():
    parameters = quick_bias(model.Parameters.typical())
    # e = last_cycle_offset - trim_shift - p, so p sets e 40 ps from the mux skew either way
    for sign in (1, -1):
        p = parameters.last_cycle_offset_s - parameters.trim_shift(16) - parameters.mux_skew_s - sign * 40e-12
        assert pfd_pair(parameters, p)["pairwin"]
        narrow = dataclasses.replace(parameters, pair_half_width_s=30e-12)
        assert not pfd_pair(narrow, p)["pairwin"]


def test_standby_holds_vctrl_against_leakage():
    parameters = model.Parameters.typical()
    plant = model.Plant(parameters, REFERENCE_HZ, vctrl_v=0.9)
    for _ in range(100):
        decisions = plant.step(controls(bias_en=False, pump_en=False, park=True))
    assert decisions["count"] == 0
    droop = 0.9 - plant.vctrl_v
    assert droop == pytest.approx(100 * parameters.leakage_a * PERIOD / parameters.capacitance_f)


def test_preset_pulls_to_the_search_voltage():
    plant = model.Plant(model.Parameters.typical(), REFERENCE_HZ, vctrl_v=0.0)
    for _ in range(16):
        plant.step(controls(pump_en=False, preset=True, park=True))
    assert plant.vctrl_v == pytest.approx(model.SEARCH_V, abs=0.01)


def test_bias_pole_slows_the_first_cycle_after_a_correction():
    fast_bias = quick_bias(model.Parameters.typical())
    slow_bias = dataclasses.replace(fast_bias, bias_tau_s=12.5e-9)
    locked = lock_volts(fast_bias, 6, N * REFERENCE_HZ)
    phases = {}
    for name, parameters in (("fast", fast_bias), ("slow", slow_bias)):
        plant = settled_plant(parameters, locked - 0.01)
        phases[name] = [plant.step(controls(trim=0))["phase_s"] for _ in range(2)]
    assert phases["slow"][0] == pytest.approx(phases["fast"][0], rel=1e-3)
    assert phases["slow"][1] > phases["fast"][1]


def test_bad_codes_fail():
    plant = model.Plant(model.Parameters.typical())
    with pytest.raises(ModelError):
        plant.step(controls(band=16))
    for code in (16, -1):
        with pytest.raises(ModelError):
            plant.step(controls(gain=code))
    with pytest.raises(KeyError):
        plant.step({"band": 3})


# pump gain code

def charge_step(parameters, **changes):
    """vctrl's change over one comparison of a ring settled 10 mV slow."""
    locked = lock_volts(parameters, 6, N * REFERENCE_HZ)
    plant = settled_plant(parameters, locked - 0.01)
    before = plant.vctrl_v
    plant.step(controls(trim=0, **changes))
    return plant.vctrl_v - before


def test_gain_code_scales_the_charge_both_ways():
    parameters = quick_bias(model.Parameters.typical())
    reset = charge_step(parameters)
    assert reset > 0
    assert charge_step(parameters, gain=gain.GAIN_RESET) == pytest.approx(reset, rel=1e-12)
    # (2 + code) / 5: code 8 gives twice, code 0 two fifths of the charge at code 3
    assert charge_step(parameters, gain=8) == pytest.approx(2.0 * reset, rel=1e-9)
    assert charge_step(parameters, gain=0) == pytest.approx(0.4 * reset, rel=1e-9)
    assert charge_step(parameters, gain=15) > charge_step(parameters, gain=14) > reset


def test_measured_ratio_and_pulse_gain_scale_the_charge():
    parameters = quick_bias(model.Parameters.typical())
    reset = charge_step(parameters)
    ratios = parameters.gain_ratio.copy()
    ratios[5] = 1.25
    measured = dataclasses.replace(parameters, gain_ratio=ratios, pulse_gain=0.8)
    assert charge_step(measured, gain=5) == pytest.approx(1.25 * 0.8 * reset, rel=1e-9)
    assert charge_step(measured) == pytest.approx(0.8 * reset, rel=1e-9)


def test_g_follows_the_gain_code():
    parameters = model.Parameters.typical()
    reset = parameters.g(6, 0.9)
    assert parameters.g(6, 0.9, code=gain.GAIN_RESET) == reset
    assert parameters.g(6, 0.9, code=13) == pytest.approx(3.0 * reset)
    assert parameters.g(6, 0.9, code=0) == pytest.approx(0.4 * reset)
    halved = dataclasses.replace(parameters, pulse_gain=0.5)
    assert halved.g(6, 0.9, code=8) == pytest.approx(reset)
    with pytest.raises(ModelError):
        parameters.g(6, 0.9, code=16)


def test_higher_gain_code_settles_the_wake_faster():
    parameters = quick_bias(model.Parameters.typical())
    slow = model.wake_response(parameters, 15, 2, 16, +0.02, gain_code=0)
    fast = model.wake_response(parameters, 15, 2, 16, +0.02, gain_code=8)
    assert fast[0] == pytest.approx(slow[0], rel=0.15)
    assert abs(fast[5] - fast[-1]) < 0.5 * abs(slow[5] - slow[-1])


# bandwidth

def test_bandwidth_at_the_limits():
    assert model.bandwidth_hz(0.172) / 1e6 == pytest.approx(1.5, abs=0.01)
    assert model.bandwidth_hz(0.456) / 1e6 == pytest.approx(5.0, abs=0.01)
    assert model.bandwidth_hz(0.28) / 1e6 == pytest.approx(2.6, abs=0.1)


def test_bandwidth_garbled_gain_fails():
    for g in (float("nan"), -0.1, 0.0, 2.5, "fast"):
        with pytest.raises(ModelError):
            model.bandwidth_hz(g)


# model_error_pct

def decay(g, cycles=20, start_ps=400.0):
    return start_ps * 1e-12 * (1 - g) ** np.arange(cycles)


def responses(g):
    return {"wake_fast_n15": decay(g), "wake_slow_n15": -decay(g)}


def test_model_error_fails_g_028_against_022_both_orders():
    assert model.model_error_pct(responses(0.28), responses(0.22)) > 20
    assert model.model_error_pct(responses(0.22), responses(0.28)) > 20


def test_model_error_passes_equal_g():
    assert model.model_error_pct(responses(0.28), responses(0.28)) == pytest.approx(0, abs=1e-9)


def test_model_error_takes_the_worse_run():
    model_runs = {"wake_fast_n15": decay(0.28), "wake_slow_n15": -decay(0.22)}
    assert model.model_error_pct(model_runs, responses(0.28)) > 20
    assert model.model_error_pct(responses(0.28), model_runs) > 20


def test_model_error_garbled_input_fails():
    good = responses(0.28)
    with pytest.raises(ModelError):
        model.model_error_pct({"wake_fast_n15": decay(0.28)}, good)
    with pytest.raises(ModelError):
        model.model_error_pct(good, {})
    with pytest.raises(ModelError):
        model.model_error_pct(dict(good, wake_slow_n15=decay(0.28)[:10]), good)
    broken = decay(0.28)
    broken[3] = np.nan
    with pytest.raises(ModelError):
        model.model_error_pct(dict(good, wake_fast_n15=broken), good)
    with pytest.raises(ModelError):
        model.model_error_pct(dict(good, wake_fast_n15="400 ps"), good)


# fit

def measurements():
    typical = model.Parameters.typical()
    return {
        "tuning_v": typical.tuning_v, "tuning_hz": typical.tuning_hz,
        "pump_v": typical.pump_v, "pump_a": typical.pump_a,
        "capacitance_f": 0.5e-12, "trim_delay_s": typical.trim_delay_s,
        "eldet_offset_s": 2e-12, "mux_skew_s": -3e-12, "bias_tau_s": 2e-9, "wake_tau_s": 3e-9, "last_cycle_offset_s": 60e-12,
        "pfd_path_s": 110e-12, "pump_zero_s": 35e-12, "launch_advance_s": 60e-12,
        "fast_offset_s": -1e-12, "inwin_early_s": 63e-12, "inwin_late_s": 78e-12, "pair_half_width_s": 34e-12,
    }


def test_fit_takes_the_measurements():
    parameters = model.fit(measurements())
    assert parameters.capacitance_f == 0.5e-12
    assert parameters.last_cycle_offset_s == 60e-12
    assert parameters.pfd_path_s == 110e-12 and parameters.pump_zero_s == 35e-12
    assert parameters.launch_advance_s == 60e-12
    assert (parameters.fast_offset_s, parameters.inwin_early_s, parameters.inwin_late_s) == (-1e-12, 63e-12, 78e-12)
    assert parameters.pair_half_width_s == 34e-12
    assert parameters.capture_periods == model.Parameters.typical().capture_periods
    assert model.fit(dict(measurements(), capture_periods=0.2)).capture_periods == 0.2
    typical = model.Parameters.typical()
    assert parameters.g(6, 0.9) == pytest.approx(typical.g(6, 0.9) * typical.capacitance_f / 0.5e-12)


def test_fit_takes_the_gain_ratio_and_pulse_slope():
    typical = model.Parameters.typical()
    assert model.fit(measurements()).gain_ratio == pytest.approx([gain.multiplier(code) for code in range(16)])
    assert model.fit(measurements()).pulse_gain == 1.0
    ratios = np.linspace(0.5, 3.0, 16)
    icp = typical.icp(0.9)
    # a slope of 1.2 x icp / C at 0.9 V is a pulse gain of 1.2
    parameters = model.fit(dict(measurements(), gain_ratio=ratios,
                                pulse_slope_v_per_s=1.2 * icp / 0.5e-12, pulse_v=0.9))
    assert parameters.gain_ratio == pytest.approx(ratios)
    assert parameters.pulse_gain == pytest.approx(1.2)


def test_fit_garbled_gain_input_fails():
    for changes in ({"gain_ratio": np.linspace(0.5, 3.0, 15)}, {"gain_ratio": np.linspace(3.0, 0.5, 16)},
                    {"gain_ratio": np.r_[np.nan, np.linspace(0.6, 3.0, 15)]}, {"gain_ratio": "x1"},
                    {"pulse_slope_v_per_s": 40e6}, {"pulse_v": 0.9},
                    {"pulse_slope_v_per_s": -40e6, "pulse_v": 0.9},
                    {"pulse_slope_v_per_s": "fast", "pulse_v": 0.9}):
        with pytest.raises(ModelError):
            model.fit(dict(measurements(), **changes))


def test_fit_garbled_input_fails():
    for key, value in (("capacitance_f", None), ("capacitance_f", -1e-12), ("tuning_hz", [[1, 2, 3]]),
                       ("trim_delay_s", np.zeros(32)), ("pump_a", [1e-6, np.nan, 1e-6])):
        broken = measurements()
        broken[key] = value
        with pytest.raises(ModelError):
            model.fit(broken)
    for key in ("mux_skew_s", "last_cycle_offset_s", "pfd_path_s", "pump_zero_s", "launch_advance_s",
                "fast_offset_s", "inwin_early_s", "inwin_late_s", "pair_half_width_s"):
        broken = measurements()
        del broken[key]
        with pytest.raises(ModelError):
            model.fit(broken)


def test_fit_garbled_windows_fail():
    for changes in ({"inwin_late_s": -20e-12}, {"inwin_early_s": 0.0}, {"pair_half_width_s": "wide"},
                    {"fast_offset_s": 80e-12}, {"fast_offset_s": -70e-12}, {"inwin_late_s": np.nan},
                    {"capture_periods": -0.24}, {"capture_periods": 0.6}, {"capture_periods": "late"}):
        with pytest.raises(ModelError):
            model.fit(dict(measurements(), **changes))


# model bench

def test_worst_bandwidth_is_the_farthest_outside_both_orders():
    from benches.model import outside
    for values, worst in (([1.0, 4.0], 1.0), ([2.0, 5.6], 5.6), ([1.4, 5.2], 5.2), ([2.0, 4.9], 4.9)):
        assert max(values, key=outside) == worst
        assert max(values[::-1], key=outside) == worst


def test_inwin_margin_takes_the_nearer_edge_both_ways():
    from benches.model import inwin_margin
    window = dataclasses.replace(model.Parameters.typical(), inwin_early_s=63e-12, inwin_late_s=78e-12)
    assert inwin_margin(dataclasses.replace(window, pump_zero_s=27e-12)) == pytest.approx(51e-12)
    assert inwin_margin(dataclasses.replace(window, pump_zero_s=-27e-12)) == pytest.approx(36e-12)
    # a balance point outside the window gives a negative margin
    assert inwin_margin(dataclasses.replace(window, pump_zero_s=90e-12)) == pytest.approx(-12e-12)


def test_cold_start_sequence_locks_the_typical_plant():
    from benches.model import Sequence, chosen_band
    parameters = model.Parameters.typical()
    for n in (10, 15):
        sequence = Sequence(parameters, n)
        sequence.run()
        assert sequence.lock_cycle is not None and sequence.lock_cycle < 250
        assert sequence.controls["band"] == chosen_band(parameters, n)
        assert not (sequence.cal_fail or sequence.band_fail)


def test_wake_response_starts_with_the_sign_of_the_step():
    # a capture range wide enough for the slow ring's first frame at N = 15
    parameters = dataclasses.replace(quick_bias(model.Parameters.typical()), capture_periods=0.4)
    fast = model.wake_response(parameters, 15, 2, 16, +0.02)
    slow = model.wake_response(parameters, 15, 2, 16, -0.02)
    # a 2% error is about 400 ps at any N
    assert fast[0] == pytest.approx(400e-12, rel=0.15)
    assert slow[0] == pytest.approx(-400e-12, rel=0.15)
    assert abs(fast[-1] - slow[-1]) < 5e-12


def test_slow_bias_makes_the_fast_wake_grow_then_overshoot():
    parameters = dataclasses.replace(model.Parameters.typical(), bias_tau_s=9e-9, wake_tau_s=12e-9)
    fast = model.wake_response(parameters, 15, 2, 16, +0.02)
    settled = fast[-1]
    assert fast[1] > fast[0] > settled
    assert np.min(fast) < settled


def test_slow_wake_at_fifteen_misses_its_first_frame_with_the_typical_capture():
    # 0.24 of a 1.33 ns ring period is 320 ps, short of the 400 ps that a 2% slow ring brings
    parameters = quick_bias(model.Parameters.typical())
    slow = model.wake_response(parameters, 15, 2, 16, -0.02)
    assert math.isnan(slow[0])
    assert abs(slow[-1]) < 50e-12
