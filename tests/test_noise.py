import numpy as np
import pytest

from benches import noise_post
from whalock import noise
from whalock.noise import NoiseError

OUTPUT_HZ = 600e6
N = 12
REFERENCE_HZ = OUTPUT_HZ / N


# A node charged and discharged by ideal current sources between 0 and 1 V: a charge q added while
# it rises moves every later edge q / I earlier, and while it falls q / I later.

CURRENT_A = 50e-6
CAPACITANCE_F = 25e-15
SLOPE = CURRENT_A / CAPACITANCE_F


def triangle_edges(kicks, charges, stop, common_s=0.0):
    """Rising and falling crossings of 0.5 V; each kick also delays what follows by common_s."""
    time, volts, rising = 0.0, 0.0, True
    order = list(zip(kicks, charges))
    rises, falls = [], []
    while time < stop:
        target = 1.0 if rising else 0.0
        turn = time + abs(target - volts) / SLOPE
        crossing = time + (0.5 - volts) / (SLOPE if rising else -SLOPE)
        crossing = crossing if crossing > time else np.inf
        kick = order[0][0] if order else np.inf
        step = min(turn, crossing, kick)
        volts += (SLOPE if rising else -SLOPE) * (step - time)
        time = step
        if step == kick:
            volts += order.pop(0)[1] / CAPACITANCE_F
            time += common_s
        elif step == crossing:
            (rises if rising else falls).append(time)
            volts = 0.5
        else:
            volts, rising = target, not rising
    return np.array(rises), np.array(falls)


def kicked_run(charge=2e-15, signs=None, common_s=0.0, spacing=1.15):
    period = 2 / SLOPE
    every = spacing * period
    count = 20
    signs = np.where(np.arange(count) % 2 == 0, 1.0, -1.0) if signs is None else signs
    kicks = 6 * period + every * np.arange(count)
    rises, falls = triangle_edges(list(kicks), list(signs * charge), kicks[-1] + 3 * period, common_s)
    return rises, falls, kicks, signs, period


def expected_gamma(phase, period):
    """+2 pi / (T I) while the node rises (a quarter period each side of its rising crossing)."""
    cycle = np.mod(phase / noise.TWO_PI + 0.25, 1.0)
    return np.where(cycle < 0.5, 1.0, -1.0) * noise.TWO_PI / (period * CURRENT_A)


def away_from_turns(phase):
    cycle = np.mod(phase / noise.TWO_PI, 1.0)
    return np.min(np.abs(cycle[:, None] - np.array([0.25, 0.75])[None, :]), axis=1) > 0.03


@pytest.mark.parametrize("spacing", [1.15, 1.35])
def test_isf_of_an_ideal_current_source_stage(spacing):
    rises, falls, kicks, signs, period = kicked_run(spacing=spacing)
    phase, gamma, measured, residual = noise.isf_from_edges([rises, falls], kicks, signs, 2e-15)
    assert measured == pytest.approx(period, rel=1e-3, abs=0)
    assert residual < 1e-15
    keep = away_from_turns(phase)
    assert np.count_nonzero(keep) >= 16
    assert gamma[keep] == pytest.approx(expected_gamma(phase, period)[keep], rel=0.02, abs=0)


def test_isf_sign_follows_the_edge_direction():
    rises, falls, kicks, signs, period = kicked_run()
    phase, gamma, _, _ = noise.isf_from_edges([rises, falls], kicks, signs, 2e-15)
    cycle = np.mod(phase / noise.TWO_PI, 1.0)
    assert np.all(gamma[(cycle < 0.2) | (cycle > 0.8)] > 0)
    assert np.all(gamma[(cycle > 0.3) & (cycle < 0.7)] < 0)


def test_isf_is_per_coulomb():
    rises, falls, kicks, signs, period = kicked_run(charge=1e-15)
    _, half, _, _ = noise.isf_from_edges([rises, falls], kicks, signs, 1e-15)
    rises, falls, kicks, signs, period = kicked_run(charge=2e-15)
    _, whole, _, _ = noise.isf_from_edges([rises, falls], kicks, signs, 2e-15)
    assert half == pytest.approx(whole, rel=1e-3, abs=0)
    _, doubled, _, _ = noise.isf_from_edges([rises, falls], kicks, signs, 1e-15)
    assert doubled == pytest.approx(2 * whole, rel=1e-3, abs=0)


def test_isf_separates_a_shift_that_ignores_the_kick_sign():
    rises, falls, kicks, signs, period = kicked_run(common_s=4e-12)
    phase, gamma, _, _ = noise.isf_from_edges([rises, falls], kicks, signs, 2e-15)
    keep = away_from_turns(phase)
    assert gamma[keep] == pytest.approx(expected_gamma(phase, period)[keep], rel=0.03, abs=0)


def test_isf_needs_edges_around_every_kick():
    rises, falls, kicks, signs, _ = kicked_run()
    with pytest.raises(NoiseError):
        noise.isf_from_edges([rises[rises < kicks[-1]]], kicks, signs, 2e-15)
    with pytest.raises(NoiseError):
        noise.isf_from_edges([rises[:5]], kicks[:1], signs[:1], 2e-15)
    with pytest.raises(NoiseError):
        noise.isf_from_edges([rises, falls], kicks, signs * 2, 2e-15)
    garbled = rises.copy()
    garbled[7] = np.nan
    with pytest.raises(NoiseError):
        noise.isf_from_edges([garbled, falls], kicks, signs, 2e-15)


# ring noise

def test_white_noise_through_a_sine_isf():
    phase = np.linspace(0, noise.TWO_PI, 64, endpoint=False)
    gamma = 1e13 * np.sin(phase)
    white = np.full(phase.size, 4e-24)
    zero = np.zeros(phase.size)
    charging = np.where(np.cos(phase) >= 0, 1.0, -1.0)
    white_y, flicker_y = noise.ring_frequency_noise(phase, gamma, phase, (zero, white), (zero, zero),
                                                    (zero, zero), charging, OUTPUT_HZ, nodes=5)
    assert white_y == pytest.approx(5 * 1e26 * 4e-24 / 2 / (noise.TWO_PI * OUTPUT_HZ) ** 2, rel=0.01, abs=0)
    assert flicker_y == 0


def test_shared_bias_noise_adds_in_amplitude_over_the_nodes():
    phase = np.linspace(0, noise.TWO_PI, 64, endpoint=False)
    gamma = np.full(phase.size, 1e13)
    zero = np.zeros(phase.size)
    bias = (np.full(phase.size, 1e-18), np.full(phase.size, 1e-24))
    charging = np.ones(phase.size)
    white_y, flicker_y = noise.ring_frequency_noise(phase, gamma, phase, (zero, zero), (zero, zero), bias,
                                                    charging, OUTPUT_HZ, nodes=5)
    omega = noise.TWO_PI * OUTPUT_HZ
    assert white_y == pytest.approx(25 * 1e26 * 1e-24 / omega ** 2, rel=1e-6, abs=0)
    assert flicker_y == pytest.approx(25 * 1e26 * 1e-18 / omega ** 2, rel=1e-6, abs=0)

    # charging in one half and discharging in the other: a constant Gamma sees nothing net
    white_y, _ = noise.ring_frequency_noise(phase, gamma, phase, (zero, zero), (zero, zero), bias,
                                            np.where(phase < np.pi, 1.0, -1.0), OUTPUT_HZ, nodes=5)
    assert white_y < 1e-3 * 25 * 1e26 * 1e-24 / omega ** 2


def test_flicker_of_pull_up_and_pull_down_adds_in_power():
    phase = np.linspace(0, noise.TWO_PI, 720, endpoint=False)
    gamma = np.full(phase.size, 1e13)
    zero = np.zeros(phase.size)
    up = (np.where(phase < np.pi, 1e-18, 0.0), zero)
    down = (np.where(phase < np.pi, 0.0, 1e-18), zero)
    _, flicker_y = noise.ring_frequency_noise(phase, gamma, phase, up, down, (zero, zero),
                                              np.ones(phase.size), OUTPUT_HZ, nodes=1)
    half = np.mean(np.where(phase < np.pi, 1e13 * 1e-9, 0.0))
    assert flicker_y == pytest.approx(2 * half ** 2 / (noise.TWO_PI * OUTPUT_HZ) ** 2, rel=0.02, abs=0)


def test_ring_time_density_is_an_integral_at_low_offsets():
    frequency_noise = noise.fractional_frequency(1e-16, 0.0)
    offsets = np.array([1e4, 1e6, 1e7])
    density = noise.ring_time_density(frequency_noise, offsets, OUTPUT_HZ)
    assert density == pytest.approx(1e-16 / (noise.TWO_PI * offsets) ** 2, rel=2e-3, abs=0)


def test_fit_white_flicker_recovers_a_known_spectrum():
    frequency = np.geomspace(1e3, 1e9, 13)
    flicker, white = noise.fit_white_flicker(frequency, 3e-18 / frequency + 2e-23)
    assert flicker == pytest.approx(3e-18, rel=1e-6, abs=0)
    assert white == pytest.approx(2e-23, rel=1e-6, abs=0)
    with pytest.raises(NoiseError):
        noise.fit_white_flicker(frequency, -np.ones(13))


# realignment and loop against a time-domain run of the same sequences

def realigned(x, n, g):
    frames = x.size // n - 1
    correction = 0.0
    output = np.empty(frames * n)
    for k in range(frames):
        j = np.arange(n)
        output[k * n:(k + 1) * n] = x[k * n + j] - x[k * n] + correction * j / n
        correction = (1 - g) * correction - g * (x[(k + 1) * n] - x[k * n])
    return output[20 * n:]


def full_band(density):
    grid = np.linspace(1.0, OUTPUT_HZ / 2, 400001)
    return np.trapezoid(density(grid), grid)


def test_realigned_ring_matches_a_time_domain_run():
    cycle_s = 0.5e-12
    rng = np.random.default_rng(7)
    x = np.cumsum(rng.normal(0, cycle_s, 12 * 30000))
    g = 0.4
    simulated = np.var(realigned(x, N, g))
    white_y = 2 * cycle_s ** 2 * OUTPUT_HZ
    predicted = full_band(lambda f: noise.mdll_ring(
        f, lambda h: noise.ring_time_density(noise.fractional_frequency(white_y, 0.0), h, OUTPUT_HZ, floor_hz=1.0),
        N, OUTPUT_HZ, g))
    assert predicted == pytest.approx(simulated, rel=0.03, abs=0)
    # the ring alone, without realignment, would be far worse
    assert simulated < 0.2 * cycle_s ** 2 * 12 * 30000 / 10


def test_reference_and_pfd_errors_match_a_time_domain_run():
    sigma = 1e-12
    g = 0.3
    frames = 40000
    rng = np.random.default_rng(11)
    reference = rng.normal(0, sigma, frames + 1)
    pfd = rng.normal(0, sigma, frames)
    j = np.arange(N)
    output_reference, output_pfd = [], []
    common, alone = 0.0, 0.0
    for k in range(frames):
        output_reference.append(reference[k] + common * j / N)
        output_pfd.append(alone * j / N)
        common = (1 - g) * common - g * (reference[k] - reference[k + 1])
        alone = (1 - g) * alone - g * pfd[k]
    sequence = noise.white_sequence(sigma, REFERENCE_HZ)
    predicted_reference = full_band(lambda f: noise.mdll_reference(f, sequence, N, OUTPUT_HZ, g))
    predicted_pfd = full_band(lambda f: noise.mdll_pfd(f, sequence, N, OUTPUT_HZ, g))
    assert predicted_reference == pytest.approx(np.var(np.ravel(output_reference[20:])), rel=0.03, abs=0)
    assert predicted_pfd == pytest.approx(np.var(np.ravel(output_pfd[20:])), rel=0.03, abs=0)


def test_realignment_removes_slow_ring_drift():
    slow = np.array([1e3, 1e4])
    density = noise.mdll_ring(slow, lambda f: 1e-30 / np.maximum(np.abs(f), 1.0) ** 2, N, OUTPUT_HZ, 0.4)
    assert np.all(density < 1e-3 * 1e-30 / slow ** 2)


def test_white_sequence_holds_its_variance():
    grid = np.linspace(0, REFERENCE_HZ / 2, 1001)
    sequence = noise.white_sequence(2e-12, REFERENCE_HZ)
    assert np.trapezoid(sequence(grid), grid) == pytest.approx(4e-24, rel=1e-9, abs=0)


# PFD-side and reference-side sources

def test_pump_charge_as_time():
    density = noise.pump_sequence(0.0, 1e-23, 100e-12, 10e-6, REFERENCE_HZ)
    grid = np.linspace(0, REFERENCE_HZ / 2, 101)
    variance = np.trapezoid(density(grid), grid)
    assert variance == pytest.approx(1e-23 * 100e-12 / 2 / (10e-6) ** 2, rel=1e-9, abs=0)


def test_switching_window_takes_the_longer_of_slew_and_delay():
    assert noise.switching_window(1.8, 10, 0.3e9, 30e-12) == pytest.approx(1.8 / 10 / 0.3e9, rel=1e-9, abs=0)
    assert noise.switching_window(1.8, 10, 30e9, 30e-12) == pytest.approx(30e-12, rel=1e-9, abs=0)
    with pytest.raises(NoiseError):
        noise.switching_window(1.8, 0, 30e9, 30e-12)


def test_gate_sequence_white_part():
    density = noise.gate_sequence(0.0, 1e-16, 0.3e9, 500e-12, REFERENCE_HZ)
    grid = np.linspace(0, REFERENCE_HZ / 2, 101)
    variance = np.trapezoid(density(grid), grid)
    assert variance == pytest.approx(1e-16 / (2 * 500e-12) / 0.3e9 ** 2, rel=1e-9, abs=0)


def test_crystal_phase_noise_round_trip():
    density = noise.crystal_sequence(REFERENCE_HZ)
    at = np.array([1e4, 1e6])
    dbc = noise.phase_noise_dbc(density(at), REFERENCE_HZ)
    floor = 10 ** (noise.REFERENCE_FLOOR_DBC / 10)
    expected = [noise.REFERENCE_10KHZ_DBC,
                10 * np.log10(floor + (10 ** (noise.REFERENCE_10KHZ_DBC / 10) - floor) * 1e-6)]
    assert dbc == pytest.approx(expected, abs=1e-9)


def test_pulse_widths_and_the_shorter_pulse():
    time = np.linspace(0, 10e-9, 10001)
    up = ((time > 1e-9) & (time < 1.2e-9)) | ((time > 5e-9) & (time < 5.15e-9))
    widths = noise_post.pulse_widths(time, up.astype(float), 0.5)
    assert widths == pytest.approx([0.2e-9, 0.15e-9], abs=2e-12)
    down = np.array([0.17e-9, 0.18e-9])
    assert np.minimum(widths, down) == pytest.approx([0.17e-9, 0.15e-9], abs=2e-12)
    assert np.minimum(down, widths) == pytest.approx([0.17e-9, 0.15e-9], abs=2e-12)


# integration

def test_integration_of_known_spectra():
    grid = noise.frequency_grid(REFERENCE_HZ)
    flat = noise.integrate(grid, np.full(grid.size, 1e-30))
    assert flat == pytest.approx(np.sqrt(1e-30 * (100e6 - 1e4)), rel=1e-6, abs=0)
    falling = noise.integrate(grid, 1e-20 / grid)
    assert falling == pytest.approx(np.sqrt(1e-20 * np.log(1e4)), rel=1e-4, abs=0)
    jitter, total = noise.budget({"a": np.full(grid.size, 1e-30), "b": np.full(grid.size, 3e-30)}, grid)
    assert total == pytest.approx(np.sqrt(jitter["a"] ** 2 + jitter["b"] ** 2), rel=1e-9, abs=0)
    assert jitter["b"] == pytest.approx(np.sqrt(3) * jitter["a"], rel=1e-9, abs=0)


def test_integration_rejects_short_or_negative_spectra():
    grid = np.geomspace(1e5, 1e8, 100)
    with pytest.raises(NoiseError):
        noise.integrate(grid, np.ones(100))
    grid = noise.frequency_grid(REFERENCE_HZ)
    density = np.ones(grid.size)
    density[3] = -1
    with pytest.raises(NoiseError):
        noise.integrate(grid, density)


# files

def write_noise_table(path, rows, names):
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows))
    return path


def test_device_noise_groups_devices_and_leaves_their_parts(tmp_path):
    names = ["frequency", "frequency", "onoise_spectrum",
             "onoise.m.xprobe.xm0.msky130_fd_pr__nfet_01v8_lvt",
             "onoise.m.xprobe.xm0.msky130_fd_pr__nfet_01v8_lvt.id",
             "onoise.m.xprobe.xm1.msky130_fd_pr__pfet_01v8_lvt",
             "onoise_r.xring.xbias.xr1.x0.rbody", "onoise_r.xring.xbias.xr1.x0.rbody_thermal"]
    rows = [[1e3, 1e3, 5e-12, 3e-12, 3e-12, 4e-12, 1e-12, 1e-12], [1e6, 1e6, 5e-12, 3e-12, 3e-12, 4e-12, 1e-12, 1e-12]]
    path = write_noise_table(tmp_path / "probe0.txt", rows, names)
    frequency, devices = noise.device_noise(path)
    assert frequency == pytest.approx([1e3, 1e6], rel=1e-9, abs=0)
    assert noise.group_noise(devices, "xprobe.") == pytest.approx([25e-24, 25e-24], rel=1e-9, abs=0)
    assert noise.group_noise(devices, "xprobe.", "pfet") == pytest.approx([16e-24, 16e-24], rel=1e-9, abs=0)
    assert noise.group_noise(devices, "xring.xbias.") == pytest.approx([1e-24, 1e-24], rel=1e-9, abs=0)
    with pytest.raises(NoiseError):
        noise.group_noise(devices, "xpump.")


def test_a_part_that_is_not_a_number_fails_only_the_group_that_sums_its_device(tmp_path):
    names = ["frequency", "frequency", "onoise_spectrum",
             "onoise.m.xprobe.xm0.msky130_fd_pr__nfet_01v8",
             "onoise.m.xprobe.xm0.msky130_fd_pr__nfet_01v8.id",
             "onoise.m.xselect.xm17.msky130_fd_pr__nfet_01v8",
             "onoise.m.xselect.xm17.msky130_fd_pr__nfet_01v8.id"]
    rows = [[1e3, 1e3, 5e-12, 3e-12, 3e-12, 2e-12, float("nan")],
            [1e6, 1e6, 5e-12, 3e-12, 3e-12, 2e-12, float("nan")]]
    frequency, devices = noise.device_noise(write_noise_table(tmp_path / "probe0.txt", rows, names))
    assert noise.group_noise(devices, "xprobe.") == pytest.approx([9e-24, 9e-24], rel=1e-9, abs=0)
    with pytest.raises(NoiseError):
        noise.group_noise(devices, "xselect.")
    rows[1][4] = float("nan")
    frequency, devices = noise.device_noise(write_noise_table(tmp_path / "probe1.txt", rows, names))
    with pytest.raises(NoiseError):
        noise.group_noise(devices, "xprobe.", "nfet")
    rows[1][0] = float("nan")
    with pytest.raises(NoiseError):
        noise.device_noise(write_noise_table(tmp_path / "probe2.txt", rows, names))
    rows[1][0] = 1e6
    rows[0][2] = float("nan")
    with pytest.raises(NoiseError):
        noise.device_noise(write_noise_table(tmp_path / "probe3.txt", rows, names))


def test_garbled_or_missing_noise_files_fail(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("frequency onoise.m.xprobe.xm0.mnfet\n1e3 2e-12\n1e6 not-a-number\n")
    with pytest.raises(NoiseError):
        noise.device_noise(path)
    path.write_text("frequency onoise.m.xprobe.xm0.mnfet\n1e3 2e-12\n")
    with pytest.raises(NoiseError):
        noise.device_noise(path)
    with pytest.raises(OSError):
        noise.device_noise(tmp_path / "missing.txt")
    with pytest.raises(NoiseError):
        noise_post.scalars(tmp_path)
    (tmp_path / "scalars.txt").write_text(" yes band lock_v\n 1 3 0.65\n")
    with pytest.raises(NoiseError):
        noise_post.scalars(tmp_path)
    names = ("yes",) + noise_post.SCALARS
    (tmp_path / "scalars.txt").write_text(" ".join(names) + "\n" + " ".join(["1"] * (len(names) - 1) + ["x"]) + "\n")
    with pytest.raises(NoiseError):
        noise_post.scalars(tmp_path)
    (tmp_path / "scalars.txt").write_text(" ".join(names) + "\n" + " ".join(["1"] * len(names)) + "\n")
    assert noise_post.scalars(tmp_path)["lock_v"] == 1.0


def test_table_round_trip_and_garbled_table(tmp_path):
    grid = np.array([1e4, 1e5, 1e6])
    noise.write_table(tmp_path / "table.txt", grid, {"ring": np.array([1e-30, 2e-30, 3e-30])})
    frequency, sources = noise.read_table(tmp_path / "table.txt")
    assert frequency == pytest.approx(grid, rel=1e-9, abs=0)
    assert sources["ring"] == pytest.approx([1e-30, 2e-30, 3e-30], rel=1e-9, abs=0)
    (tmp_path / "bad.txt").write_text("frequency_hz ring\n1e4 1e-30\n1e5 oops\n")
    with pytest.raises(NoiseError):
        noise.read_table(tmp_path / "bad.txt")
