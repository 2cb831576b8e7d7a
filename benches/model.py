"""Model bench: block runs at the corner, the fitted loop, its bandwidth and cold lock."""

import importlib.util
import resource
import sys
import time

import numpy as np

from whalock import fit, gain, model, sim

REFERENCE_HZ = 50e6
DIVIDERS = range(10, 16)
BANDWIDTH_MHZ = (1.5, 5.0)
TRACK_CYCLES = 400
TRIM_RESET = 16
# the calibration of the gain code takes at most 16 trials of about 40 cycles
COLD_LOCK_CYCLES = 16 + 20 + 3 * 64 + 6 * 28 + 16 * 40 + TRACK_CYCLES
HELD_V = np.round(np.linspace(model.WINDOW_V[0], model.WINDOW_V[1], 13), 3)

# logic sequence, in reference cycles
START_CYCLES = 16
PARK_CYCLES = 2
BAND_SETTLE, BAND_VOTES = 2, 3
PULL_HOLD, PULL_TIMEOUT, PULL_TRIES = 8, 64, 3
TRIM_SETTLE, TRIM_VOTES, TRIM_MAJORITY = 20, 8, 5
LOCK_HOLD = 8
TRACK_VOTES, TRACK_LOWER, TRACK_RAISE = 32, 24, 8


class Sequence:
    """The logic's cold start, in Python, stepping the plant a reference cycle at a time."""

    def __init__(self, parameters, n):
        self.plant = model.Plant(parameters, REFERENCE_HZ, vctrl_v=0.0)
        self.controls = dict(band=8, trim=TRIM_RESET, n=n, bias_en=True, pump_en=False, preset=True,
                             park=True, out_en=False)
        self.cycle = 0
        self.lock_cycle = None
        self.cal_fail = False
        self.band_fail = False

    def step(self, **changes):
        self.controls.update(changes)
        self.cycle += 1
        return self.plant.step(self.controls)

    def votes(self, settle, count, key, **changes):
        for _ in range(settle):
            self.step(**changes)
        return [self.step(**changes)[key] for _ in range(count)]

    def run(self):
        # start: bias up, vctrl preset, ring released after two cycles
        for cycle in range(START_CYCLES):
            self.step(park=cycle < PARK_CYCLES)

        # band: fastest band that is not fast at the search voltage
        band = 0
        for bit in (8, 4, 2, 1):
            trial = band + bit - 1
            fast = self.votes(BAND_SETTLE, BAND_VOTES, "fast", band=trial)
            if sum(fast) * 2 > BAND_VOTES:
                band += bit
        self.controls["band"] = band

        # pull-in on the PFD pair, stepping the band after a timeout
        self.controls.update(preset=False, pump_en=True)
        for attempt in range(PULL_TRIES):
            run, recent = 0, []
            for _ in range(PULL_TIMEOUT):
                decisions = self.step()
                recent = (recent + [decisions["fast"]])[-3:]
                run = run + 1 if decisions["inwin"] else 0
                if run == PULL_HOLD:
                    break
            if run == PULL_HOLD:
                break
            if attempt == PULL_TRIES - 1:
                self.band_fail = True
            else:
                slower = sum(recent) >= 2
                self.controls["band"] = min(15, band + 1) if slower else max(0, band - 1)
                band = self.controls["band"]

        # trim: highest code that is not early, an end code tried once more
        code = 0
        for bit in (16, 8, 4, 2, 1):
            early = self.votes(TRIM_SETTLE, TRIM_VOTES, "early", trim=code | bit)
            if sum(early) < TRIM_MAJORITY:
                code |= bit
        self.controls["trim"] = code
        if code in (0, model.TRIM_CODES - 1):
            early = sum(self.votes(TRIM_SETTLE, TRIM_VOTES, "early")) >= TRIM_MAJORITY
            self.cal_fail = early if code == 0 else not early

        # track: lock on both pairs in window, trim stepped on a clear majority
        run, votes = 0, []
        for _ in range(TRACK_CYCLES):
            decisions = self.step(out_en=self.lock_cycle is not None)
            both = decisions["inwin"] and decisions["pairwin"]
            run = run + 1 if both else 0
            if run >= LOCK_HOLD and self.lock_cycle is None and not (self.cal_fail or self.band_fail):
                self.lock_cycle = self.cycle
            votes.append(decisions["early"])
            if len(votes) == TRACK_VOTES:
                if sum(votes) >= TRACK_LOWER:
                    self.controls["trim"] = max(0, self.controls["trim"] - 1)
                elif sum(votes) <= TRACK_RAISE:
                    self.controls["trim"] = min(model.TRIM_CODES - 1, self.controls["trim"] + 1)
                votes = []
        return decisions


def chosen_band(parameters, n):
    """Fastest band that is not fast at the search voltage, as the band search keeps.

    The search runs at the reset trim code, whose delay on the PFD's reference moves the
    decision by a few tenths of a percent, and the PFD's own path offset moves it back.
    """
    target = n / (1 / REFERENCE_HZ + parameters.trim_shift(TRIM_RESET) - parameters.pfd_path_s)
    for band in range(model.BANDS):
        if parameters.frequency(band, parameters.search_v) <= target:
            return band
    return model.BANDS - 1


def untuned(band, tuned, n):
    """A band whose curve is scaled from a neighbour (whalock.fit.whole_table) cannot give a figure."""
    if band not in tuned:
        raise model.ModelError(f"N = {n} ends in band {band}, which was not tuned whole (tuned: {tuned})")


def outside(bandwidth_mhz):
    low, high = BANDWIDTH_MHZ
    return max(low - bandwidth_mhz, bandwidth_mhz - high)


def inwin_margin(parameters):
    """How far the pump's balance point lies inside inwin, at its nearer edge; negative when outside."""
    return min(parameters.inwin_late_s - parameters.pump_zero_s, parameters.pump_zero_s + parameters.inwin_early_s)


def report_parameters(parameters, measurements):
    print(f"ring_supply_start_ma = {measurements['operating_supply_a'] * 1e3:.3f}")
    print(f"capacitance_pf = {parameters.capacitance_f * 1e12:.4f}")
    for volts in (0.6, parameters.search_v, 0.9, 1.2):
        tag = f"{volts:.2f}".replace(".", "p")
        print(f"icp_v{tag}_ua = {parameters.icp(volts) * 1e6:.2f}")
    mismatch = np.abs(measurements["pump_up_a"] - measurements["pump_down_a"]) / parameters.pump_a
    inside = (parameters.pump_v >= model.WINDOW_V[0]) & (parameters.pump_v <= model.WINDOW_V[1])
    print(f"pump_mismatch_pct = {100 * np.max(mismatch[inside]):.2f}")
    tuned = list(measurements["tuned_bands"])
    if 0 in tuned:
        print(f"f_band0_v1p2_mhz = {parameters.frequency(0, 1.2) / 1e6:.1f}")
    if 15 in tuned:
        print(f"f_band15_v0p6_mhz = {parameters.frequency(15, 0.6) / 1e6:.1f}")
    steps = np.diff(parameters.trim_delay_s)
    print(f"trim_lsb_ps = {np.max(steps) * 1e12:.2f}")
    print(f"trim_range_ps = {(parameters.trim_delay_s[-1] - parameters.trim_delay_s[0]) * 1e12:.1f}")
    print(f"eldet_offset_ps = {parameters.eldet_offset_s * 1e12:.2f}")
    print(f"mux_skew_ps = {parameters.mux_skew_s * 1e12:.2f}")
    print(f"injection_gap_ps = {parameters.injection_gap() * 1e12:.2f}")
    print(f"last_cycle_offset_ps = {parameters.last_cycle_offset_s * 1e12:.1f}")
    print(f"bias_kick_mv = {measurements['bias_kick_v'] * 1e3:.2f}")
    print(f"pfd_path_ps = {parameters.pfd_path_s * 1e12:.1f}")
    print(f"pump_zero_ps = {parameters.pump_zero_s * 1e12:.1f}")
    print(f"inwin_early_ps = {parameters.inwin_early_s * 1e12:.1f}")
    print(f"inwin_late_ps = {parameters.inwin_late_s * 1e12:.1f}")
    print(f"inwin_margin_ps = {inwin_margin(parameters) * 1e12:.1f}")
    print(f"fast_offset_ps = {parameters.fast_offset_s * 1e12:.2f}")
    print(f"pair_half_width_ps = {parameters.pair_half_width_s * 1e12:.1f}")
    print(f"capture_periods = {parameters.capture_periods:.3f}")
    pulse_a = measurements["pulse_slope_v_per_s"] * parameters.capacitance_f
    print(f"pulse_icp_ua = {pulse_a * 1e6:.2f}")
    print(f"pulse_to_dc_icp = {pulse_a / parameters.icp(measurements['pulse_v']):.3f}")
    print(f"bias_tau_ns = {parameters.bias_tau_s * 1e9:.2f}")
    print(f"wake_tau_ns = {parameters.wake_tau_s * 1e9:.2f}")


def main():
    started = time.monotonic()
    measurements, cpu, origin = fit.shared_measure_corner(DIVIDERS)
    print(f"fit: {'measured here' if cpu else 'read from the fit that ran in ' + origin}")
    parameters = model.fit(measurements)
    tuned = list(measurements["tuned_bands"])
    print(f"tuned_band_count = {len(tuned)}")
    print(f"tuned bands: {' '.join(str(band) for band in tuned)}")
    report_parameters(parameters, measurements)

    # cold lock, with the RTL where the closed-loop bench exists, else the Python sequence.
    # A part that never locks is given the whole run as a lower bound, which fails the row
    # and leaves the other figures to be judged.
    rtl = importlib.util.find_spec("whalock.closed_loop") is not None
    if rtl:
        from whalock import closed_loop
    worst, results = 0.0, {}
    for n in DIVIDERS:
        if rtl:
            result = closed_loop.cold_lock(parameters, n, max_cycles=COLD_LOCK_CYCLES)
        else:
            sequence = Sequence(parameters, n)
            last = sequence.run()
            result = {"lock_cycle": sequence.lock_cycle, "trim": sequence.controls["trim"],
                      "band": sequence.controls["band"], "gain": gain.GAIN_RESET,
                      "cal_fail": sequence.cal_fail, "band_fail": sequence.band_fail}
            print(f"locked_error_n{n}_ps = {last['error_s'] * 1e12:.1f}")
        lock_cycle = result["lock_cycle"]
        if lock_cycle is None:
            lock_cycle = COLD_LOCK_CYCLES if rtl else sequence.cycle
            print(f"model bench: N = {n} never locked within {lock_cycle} cycles (band {result['band']},"
                  f" cal_fail {result['cal_fail']}, band_fail {result['band_fail']})", file=sys.stderr)
        untuned(result["band"], tuned, n)
        print(f"cold_lock_n{n}_cycles = {lock_cycle}")
        print(f"band_n{n} = {result['band']}")
        print(f"trim_code_n{n} = {result['trim']}")
        print(f"gain_code_n{n} = {result['gain']}")
        print(f"cal_fail_n{n} = {int(bool(result['cal_fail']))}")
        worst = max(worst, lock_cycle / REFERENCE_HZ * 1e6)
        results[n] = result
    print(f"{'cold_lock_us' if rtl else 'cold_lock_estimate_us'} = {worst:.3f}")
    print(f"trim_code = {results[12]['trim']}")
    print(f"gain_code = {results[12]['gain']}")

    # loop gain at the calibrated code: at each N's lock point, and over every vctrl at which its
    # band can hold lock, which without a vctrl monitor is the whole window
    gains, locked = [], []
    for n in DIVIDERS:
        band, code = results[n]["band"], results[n]["gain"]
        lock_v = model.lock_vctrl(parameters, band, n * REFERENCE_HZ)
        g_lock = parameters.g(band, lock_v, REFERENCE_HZ, code)
        held = [parameters.g(band, volts, REFERENCE_HZ, code) for volts in HELD_V]
        print(f"lock_v_n{n} = {lock_v:.3f}")
        print(f"kf_n{n}_lock = {parameters.kf(band, lock_v):.3f}")
        print(f"g_n{n}_lock = {g_lock:.3f}")
        print(f"g_n{n}_low = {min(held):.3f}")
        print(f"g_n{n}_high = {max(held):.3f}")
        if 0 < g_lock < 1:
            print(f"frames_to_flip_n{n} = {gain.frames_to_flip(g_lock):.2f}")
        locked.append(g_lock)
        gains += [g_lock] + held
    print(f"g_lock_min = {min(locked):.3f}")
    print(f"g_lock_max = {max(locked):.3f}")
    print(f"g_min = {min(gains):.3f}")
    print(f"g_max = {max(gains):.3f}")
    bandwidths = [model.bandwidth_hz(g, REFERENCE_HZ) / 1e6 for g in gains]
    print(f"bandwidth_lock_min_mhz = {min(model.bandwidth_hz(g, REFERENCE_HZ) for g in locked) / 1e6:.3f}")
    print(f"bandwidth_lock_max_mhz = {max(model.bandwidth_hz(g, REFERENCE_HZ) for g in locked) / 1e6:.3f}")
    print(f"bandwidth_mhz = {max(bandwidths, key=outside):.3f}")

    own = resource.getrusage(resource.RUSAGE_SELF)
    for part, seconds in cpu.items():
        print(f"cpu_s_{part} = {seconds:.1f}")
    print(f"cpu_s_ngspice = {sum(cpu.values()):.1f}")
    print(f"cpu_s = {sum(cpu.values()) + own.ru_utime + own.ru_stime:.1f}")
    print(f"wall_s = {time.monotonic() - started:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sim.SimulationError, model.ModelError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
