"""Jitter budget at 600 MHz from what benches/noise.sp wrote in the run folder."""

import sys

import numpy as np

from whalock import gain, measure, noise, sim

OUTPUT_HZ = 600e6
N = 12
REFERENCE_HZ = OUTPUT_HZ / N
NODES = ("r2", "r0", "r1", "r3", "r4")
START_S = 3e-9
TRIM_COPIES = 2
WINDOW_V = (0.55, 1.25)
MIN_GATE_GAIN = 3
CALIBRATED_G = gain.calibrated_window()

SCALARS = ("band", "lock_v", "lock_kf", "tune_v0", "tune_v1", "tune_v2", "tune_hz0", "tune_hz1",
           "tune_hz2", "icp_up_a", "icp_down_a", "capacitance_f", "kick_charge", "kick_first",
           "kick_every", "kicks", "phase_zero_s", "phase_next_s", "phases", "buffer_trip", "trim_trip")


def scalars(directory):
    path = directory / "scalars.txt"
    if not path.exists():
        raise noise.NoiseError(f"missing {path}")
    with path.open() as handle:
        names = handle.readline().split()
        try:
            values = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise noise.NoiseError(f"{path} holds a value that is not a number") from error
    if values.shape != (1, len(names)):
        raise noise.NoiseError(f"{path} is not one row of values")
    found = dict(zip(names, values[0]))
    missing = [name for name in SCALARS if name not in found]
    if missing or not all(np.isfinite(found[name]) for name in SCALARS):
        raise noise.NoiseError(f"{path} lacks {missing or 'a finite value'}")
    return {name: float(found[name]) for name in SCALARS}


def ring_isf(directory, values, vdd):
    wave = sim.read_wrdata(directory / "kicks.txt")
    time = wave["time"]
    trains = []
    for node in NODES:
        for edge in ("rise", "fall"):
            crossings = measure.crossings(time, wave[f"v({node})"], vdd / 2, edge)
            trains.append(crossings[crossings > START_S])
    count = int(round(values["kicks"]))
    starts = values["kick_first"] + values["kick_every"] * np.arange(count)
    signs = np.where(np.arange(count) % 2 == 0, 1.0, -1.0)

    # the pulse rises for 5 ps, stays 10 ps and falls for 5 ps, so its charge sits 10 ps in
    return noise.isf_from_edges(trains, starts + 10e-12, signs, values["kick_charge"]), wave


def bias_points(wave, values):
    """Phases (rad) of the bias points and +1 where r2 rises there, -1 where it falls."""
    count = int(round(values["phases"]))
    period = values["phase_next_s"] - values["phase_zero_s"]
    times = values["phase_zero_s"] + period * np.arange(count) / count
    step = period / 200
    slope = (np.interp(times + step, wave["time"], wave["v(r2)"])
             - np.interp(times - step, wave["time"], wave["v(r2)"]))
    return noise.TWO_PI * np.arange(count) / count, np.where(slope >= 0, 1.0, -1.0)


def probe_noise(directory, count):
    """(A, B) arrays over the bias points for the probe's pfets, its nfets and the ring's vtoi."""
    fits = {"pull_up": [], "pull_down": [], "bias": []}
    for index in range(count):
        frequency, devices = noise.device_noise(directory / f"probe{index}.txt")
        groups = {"pull_up": noise.group_noise(devices, "xprobe.", "pfet"),
                  "pull_down": noise.group_noise(devices, "xprobe.", "nfet"),
                  "bias": noise.group_noise(devices, "xring.xbias.")}
        for name, density in groups.items():
            fits[name].append(noise.fit_white_flicker(frequency, np.maximum(density, 1e-60)))
    return {name: tuple(np.array(column) for column in zip(*pairs)) for name, pairs in fits.items()}


def pulse_widths(time, voltage, level):
    """Widths of the high pulses that start and end inside the run."""
    rises = measure.crossings(time, voltage, level, "rise")
    falls = measure.crossings(time, voltage, level, "fall")
    return np.array([falls[falls > rise][0] - rise for rise in rises if np.any(falls > rise)])


def edge_figures(directory, vdd, values):
    """Input slews at the gates' switching points, the 90 to 10% fall of their first stages, and
    the PFD's reset overlap."""
    wave = sim.read_wrdata(directory / "edges.txt")
    time = wave["time"]

    def crossings(name, level, edge):
        found = measure.crossings(time, wave[name], level, edge)
        if found.size == 0:
            raise noise.NoiseError(f"no {edge} of {name} in the kick run")
        return found

    def slope(name, at):
        step = 2e-12
        return (np.interp(at + step, time, wave[name]) - np.interp(at - step, time, wave[name])) / (2 * step)

    def fall_time(name, count):
        starts = crossings(name, 0.9 * vdd, "fall")[:count]
        ends = crossings(name, 0.1 * vdd, "fall")
        pairs = [ends[ends > start] for start in starts]
        if any(pair.size == 0 for pair in pairs):
            raise noise.NoiseError(f"a fall of {name} does not finish in the kick run")
        return float(np.mean([pair[0] - start for pair, start in zip(pairs, starts)]))

    sine = crossings("v(sine)", values["buffer_trip"], "rise")
    # the trim input's first rise is the sharp edge; the slow ramp after it sets the switching point
    trim = crossings("v(trim_in)", vdd / 2, "rise")[:1]
    up = pulse_widths(time, wave["v(up)"], vdd / 2)
    down = pulse_widths(time, wave["v(dn)"], vdd / 2)
    if up.size == 0 or up.size != down.size:
        raise noise.NoiseError(f"{up.size} up and {down.size} down pulses from the PFD")
    return {
        "buffer_slew": float(np.mean([slope("v(sine)", t) for t in sine])),
        "buffer_fall": fall_time("v(xrefbuf.stage1)", sine.size),
        "trim_slew": float(slope("v(trim_in)", trim[0])),
        "trim_fall": fall_time("v(xtrim.y)", 1),
        "on_time": float(np.mean(np.minimum(up, down))),
    }


def input_noise(directory, name):
    """Flicker and white of a gate's input-referred noise, and its first stage's small-signal gain."""
    wave = sim.read_wrdata(directory / f"{name}.txt")
    frequency = wave["frequency"]
    inside = (frequency >= 1e3) & (frequency <= 100e6)
    flicker, white = noise.fit_white_flicker(frequency[inside], wave["inoise_spectrum"][inside] ** 2)
    gain = float(wave["onoise_spectrum"][0] / wave["inoise_spectrum"][0])
    if gain < MIN_GATE_GAIN:
        raise noise.NoiseError(f"{name}: a first-stage gain of {gain:.2f} is off the switching point")
    return flicker, white, gain


def main():
    directory = sim.work_dir()
    vdd = float(sim.environment("SIGNOFF_VDD"))
    values = scalars(directory)
    if not WINDOW_V[0] <= values["lock_v"] <= WINDOW_V[1]:
        raise noise.NoiseError(f"the ring reaches 600 MHz only at vctrl = {values['lock_v']:.3f} V")

    # ring
    (phase, gamma, period, residual), wave = ring_isf(directory, values, vdd)
    bias_phase, charging = bias_points(wave, values)
    probe = probe_noise(directory, int(round(values["phases"])))
    carrier_hz = 1 / period
    white_y, flicker_y = noise.ring_frequency_noise(phase, gamma, bias_phase, probe["pull_up"],
                                                    probe["pull_down"], probe["bias"], charging, carrier_hz)
    quiet = tuple(np.zeros_like(part) for part in probe["bias"])
    own_white_y, own_flicker_y = noise.ring_frequency_noise(phase, gamma, bias_phase, probe["pull_up"],
                                                            probe["pull_down"], quiet, charging, carrier_hz)
    frequency_noise = noise.fractional_frequency(white_y, flicker_y)

    # loop gain as whalock.gain defines it, at the deck's x1 pump code
    icp = (values["icp_up_a"] + values["icp_down_a"]) / 2
    tuning_v = [values[f"tune_v{index}"] for index in range(3)]
    tuning_hz = [values[f"tune_hz{index}"] for index in range(3)]
    kf = float(gain.kf(tuning_v, tuning_hz, values["lock_v"]))
    if icp <= 0 or values["capacitance_f"] <= 0 or kf <= 0:
        raise noise.NoiseError("pump current, loop capacitance and tuning gain must be positive")
    g_deck = float(gain.loop_gain(icp, kf, values["capacitance_f"], REFERENCE_HZ))

    # PFD side and reference side
    edges = edge_figures(directory, vdd, values)
    pump = sim.read_wrdata(directory / "pump.txt")
    pump_flicker, pump_white = noise.fit_white_flicker(pump["frequency"], pump["onoise_spectrum"] ** 2)
    buffer_flicker, buffer_white, buffer_gain = input_noise(directory, "buffer")
    trim_flicker, trim_white, trim_gain = input_noise(directory, "trim")
    buffer_window = noise.switching_window(vdd, buffer_gain, edges["buffer_slew"], edges["buffer_fall"])
    trim_window = noise.switching_window(vdd, trim_gain, edges["trim_slew"], edges["trim_fall"])
    buffer_sequence = noise.gate_sequence(buffer_flicker, buffer_white, edges["buffer_slew"], buffer_window,
                                          REFERENCE_HZ)
    trim_sequence = noise.gate_sequence(trim_flicker * TRIM_COPIES, trim_white * TRIM_COPIES,
                                        edges["trim_slew"], trim_window, REFERENCE_HZ)
    grid = noise.frequency_grid(REFERENCE_HZ)

    def budget(g):
        # The calibration moves the pump's legs until g lands in its window, so the pump current
        # and its noise power both scale by g over the deck's own g.
        scale = g / g_deck
        pump_density = noise.pump_sequence(pump_flicker * scale, pump_white * scale, edges["on_time"],
                                           icp * scale, REFERENCE_HZ)
        sources = {
            "ring": noise.mdll_ring(grid, lambda f: noise.ring_time_density(frequency_noise, f, OUTPUT_HZ),
                                    N, OUTPUT_HZ, g),
            "pump": noise.mdll_pfd(grid, pump_density, N, OUTPUT_HZ, g),
            "trim_delay": noise.mdll_pfd(grid, trim_sequence, N, OUTPUT_HZ, g),
            "ref_buffer": noise.mdll_reference(grid, buffer_sequence, N, OUTPUT_HZ, g),
            "reference": noise.mdll_reference(grid, noise.crystal_sequence(REFERENCE_HZ), N, OUTPUT_HZ, g),
        }
        jitter, total = noise.budget(sources, grid)
        return sources, jitter, total

    # the worse end of the window the calibration leaves g in
    ends = {g: budget(g) for g in CALIBRATED_G}
    g = max(ends, key=lambda value: ends[value][2])
    sources, jitter, total = ends[g]
    white_only = noise.fractional_frequency(white_y, 0.0)
    ring_white = noise.integrate(grid, noise.mdll_ring(
        grid, lambda f: noise.ring_time_density(white_only, f, OUTPUT_HZ), N, OUTPUT_HZ, g))
    noise.write_table(directory / "phase_noise.txt", grid, sources)

    print(f"assumed reference: 50 MHz crystal at {noise.REFERENCE_10KHZ_DBC:.0f} dBc/Hz at 10 kHz, "
          f"{noise.REFERENCE_FLOOR_DBC:.0f} dBc/Hz floor")
    print("estimate: simulated sensitivities and device noise, 10 kHz to 100 MHz, N = 12")
    print(f"band = {values['band']:.0f}")
    print(f"lock_vctrl_v = {values['lock_v']:.4f}")
    print(f"ring_mhz = {carrier_hz / 1e6:.2f}")
    print(f"kf_per_v = {kf:.3f}")
    print(f"icp_ua = {icp * 1e6:.2f}")
    print(f"loop_cap_pf = {values['capacitance_f'] * 1e12:.3f}")
    print(f"g_x1 = {g_deck:.3f}")
    for end, (_, _, end_total) in ends.items():
        print(f"jitter_g{round(end * 1000):03d}_ps = {end_total * 1e12:.3f}")
    print(f"g = {g:.3f}")
    print(f"isf_fit_residual_fs = {residual * 1e15:.1f}")
    print(f"isf_rms_rad_per_fc = {np.sqrt(np.mean(gamma ** 2)) * 1e-15:.4f}")
    print(f"ring_white_y_per_hz = {white_y:.3e}")
    print(f"ring_flicker_y = {flicker_y:.3e}")
    print(f"ring_white_own_pct = {100 * own_white_y / white_y:.1f}")
    print(f"ring_flicker_own_pct = {100 * own_flicker_y / flicker_y:.1f}")
    print(f"ring_cycle_jitter_fs = {np.sqrt(white_y / 2 / carrier_hz) * 1e15:.1f}")
    print(f"pump_on_ps = {edges['on_time'] * 1e12:.1f}")
    print(f"pump_white_a2_per_hz = {pump_white:.3e}")
    print(f"pump_flicker_a2 = {pump_flicker:.3e}")
    print(f"ref_buffer_gain = {buffer_gain:.1f}")
    print(f"ref_buffer_window_ps = {buffer_window * 1e12:.1f}")
    print(f"ref_buffer_white_v2_per_hz = {buffer_white:.3e}")
    print(f"trim_slew_v_per_ns = {edges['trim_slew'] * 1e-9:.2f}")
    print(f"trim_gain = {trim_gain:.1f}")
    print(f"trim_window_ps = {trim_window * 1e12:.1f}")
    print(f"jitter_ring_white_ps = {ring_white * 1e12:.3f}")
    for name in sources:
        print(f"jitter_{name}_ps = {jitter[name] * 1e12:.3f}")
    print(f"jitter_ps = {total * 1e12:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (noise.NoiseError, sim.SimulationError, KeyError) as error:
        print(f"noise post: {error}", file=sys.stderr)
        sys.exit(1)
