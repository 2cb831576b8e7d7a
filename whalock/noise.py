"""Phase noise and integrated jitter of the MDLL from simulated sensitivities and device noise."""

import re

import numpy as np

TWO_PI = 2 * np.pi
BAND_HZ = (1e4, 100e6)

# Every density here is single-sided. A time-error density S_x (s^2/Hz) at a carrier f0 is a phase
# noise of L(f) = (2 pi f0)^2 S_x / 2.

# assumed 50 MHz crystal oscillator: L(f) = floor + (L(10 kHz) - floor) (10 kHz / f)^3
REFERENCE_10KHZ_DBC = -150.0
REFERENCE_FLOOR_DBC = -160.0
REFERENCE_CORNER_HZ = 1e4


class NoiseError(ValueError):
    pass


def finite_array(values, name, least=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise NoiseError(f"{name} is not an array of numbers") from error
    if array.ndim != 1 or array.size < least:
        raise NoiseError(f"{name} needs at least {least} values")
    if not np.all(np.isfinite(array)):
        raise NoiseError(f"{name} holds a value that is not a number")
    return array


# impulse sensitivity from charge kicks

# edges this fraction of a period before a kick's charge centre still see part of the pulse
LEAD = 0.02


def isf_from_edges(trains, kick_times, kick_signs, kick_charge, settle_cycles=0.5):
    """Gamma / q (rad/C) of the kicked node at the phase of each kick, from the edges of one transient.

    trains holds edge times of one kind each (the rising edges of one node, the falling edges of
    another); the first is the kicked node's rising edges, which set phase zero. Edge n of a train
    lands at t0 + a n + b n^2 plus the shift d of every kick settled before it. Edges less than
    settle_cycles periods after a kick are left out while its amplitude disturbance dies away.

    A kick of sign s shifts the edges by d = s x + c, where x is the linear response and c the
    part that does not follow the sign (second order, and the time step's reaction to the pulse).
    Kicks whose signs alternate between neighbouring phases let c be found as the part of s d
    that alternates from phase to phase, because x changes little between neighbours. A kick that
    delays the edges has a negative Gamma.

    Returns the kick phases (rad, from the last rising edge before each kick), Gamma / q, the
    period and the rms residual of the fit (s).
    """
    if not trains:
        raise NoiseError("no edge trains")
    trains = [finite_array(train, "edge times", least=6) for train in trains]
    kicks = finite_array(kick_times, "kick times", least=3)
    signs = finite_array(kick_signs, "kick signs", least=3)
    if any(np.any(np.diff(train) <= 0) for train in trains) or np.any(np.diff(kicks) <= 0):
        raise NoiseError("edge and kick times must be strictly increasing")
    if signs.shape != kicks.shape or not np.all(np.abs(signs) == 1):
        raise NoiseError("every kick needs a sign of +1 or -1")
    if not np.isfinite(kick_charge) or kick_charge <= 0:
        raise NoiseError("the kick charge must be a positive number")
    reference = trains[0]
    if kicks[0] <= reference[0] or kicks[-1] >= reference[-1]:
        raise NoiseError("every kick needs edges before and after it")

    period = float(np.median(np.diff(reference)))
    count = len(trains)
    rows, times = [], []
    for index, train in enumerate(trains):
        cycle = np.round((train - train[0]) / period)
        since = train[:, None] - kicks[None, :]
        settling = np.any((since > -LEAD * period) & (since < settle_cycles * period), axis=1)
        settled = (since >= settle_cycles * period).astype(float)
        pick = np.zeros(count)
        pick[index] = 1
        for edge in np.flatnonzero(~settling):
            rows.append(np.concatenate([pick, pick * cycle[edge], pick * cycle[edge] ** 2, settled[edge]]))
            times.append(train[edge] - train[0])
    columns, times = np.array(rows), np.array(times)
    if columns.shape[0] <= columns.shape[1] or np.linalg.matrix_rank(columns) < columns.shape[1]:
        raise NoiseError("too few settled edges between the kicks to separate their shifts")
    solution, *_ = np.linalg.lstsq(columns, times, rcond=None)
    residual = times - columns @ solution
    shifts = solution[-kicks.size:]

    before = np.searchsorted(reference, kicks) - 1
    phase = TWO_PI * (kicks - reference[before]) / period
    if np.any(phase < 0) or np.any(phase >= TWO_PI * 1.05):
        raise NoiseError("a kick does not fall inside the period after its last edge")

    # c from neighbouring phases of opposite sign: the median keeps a steep step of x out of it
    order = np.argsort(phase)
    signed = (signs * shifts)[order]
    step = np.roll(signs[order], -1) - signs[order]
    turned = step != 0
    ratios = (np.roll(signed, -1) - signed)[turned] / step[turned]
    common = float(np.median(ratios)) if ratios.size else 0.0
    linear = signs * (shifts - common)

    gamma = -TWO_PI * linear / period / kick_charge
    return phase, gamma, period, float(np.sqrt(np.mean(residual ** 2)))


def periodic_interp(grid, phase, values):
    """Values at phases (rad) on grid, linear between neighbours around the circle."""
    phase = finite_array(phase, "phases", least=2)
    values = finite_array(values, "values", least=2)
    if phase.shape != values.shape:
        raise NoiseError("phases and values must be equal arrays")
    order = np.argsort(np.mod(phase, TWO_PI))
    return np.interp(grid, np.mod(phase, TWO_PI)[order], values[order], period=TWO_PI)


# ring noise from the ISF and the noise current at the cycle's bias points

def fit_white_flicker(frequency, density):
    """A and B of S(f) = A / f + B (A^2/Hz) fitted to a noise spectrum with equal relative weight."""
    frequency = finite_array(frequency, "frequencies", least=2)
    density = finite_array(density, "noise densities", least=2)
    if frequency.shape != density.shape or np.any(frequency <= 0) or np.any(density <= 0):
        raise NoiseError("a noise spectrum needs positive densities at positive frequencies")
    rows = np.column_stack([1 / frequency, np.ones_like(frequency)]) / density[:, None]
    (flicker, white), *_ = np.linalg.lstsq(rows, np.ones_like(frequency), rcond=None)
    if flicker < 0:
        flicker, white = 0.0, float(np.mean(density))
    if white < 0:
        flicker, white = float(np.mean(density * frequency)), 0.0
    return float(flicker), float(white)


def ring_frequency_noise(isf_phase, isf_gamma, bias_phase, pull_up, pull_down, bias, charging,
                         carrier_hz, nodes=5):
    """White and flicker coefficients of the ring's fractional frequency noise S_y = white + flicker / f.

    isf_gamma is Gamma / q of one node. pull_up, pull_down and bias are (A, B) pairs of arrays,
    one value a bias phase, of the noise current into that node: the driving stage's own pfets,
    its own nfets, and the shared bias lines as the stage passes them on. charging is +1 where
    the stage charges the node and -1 where it discharges it.

    A stage's own white noise reaches the phase through the mean of Gamma^2 S_i over the cycle
    (Hajimiri), and its flicker through the mean of Gamma sqrt(A), taken apart for the pfets and
    the nfets, which are separate sources. Every node adds its own devices' share again. The bias
    lines are one source for all nodes and are slow against the cycle, so their sensitivities add
    in amplitude: nodes times the mean of Gamma charging sqrt(S). A vbp and vbn that rise and fall
    together make this an upper bound.
    """
    grid = np.linspace(0, TWO_PI, 720, endpoint=False)
    gamma = periodic_interp(grid, isf_phase, isf_gamma)

    def level(values):
        return np.maximum(periodic_interp(grid, bias_phase, values), 0)

    sign = np.sign(periodic_interp(grid, bias_phase, charging))
    own_white = nodes * np.mean(gamma ** 2 * (level(pull_up[1]) + level(pull_down[1])))
    own_flicker = nodes * (np.mean(gamma * np.sqrt(level(pull_up[0]))) ** 2
                           + np.mean(gamma * np.sqrt(level(pull_down[0]))) ** 2)
    bias_white = (nodes * np.mean(gamma * sign * np.sqrt(level(bias[1])))) ** 2
    bias_flicker = (nodes * np.mean(gamma * sign * np.sqrt(level(bias[0])))) ** 2

    omega = TWO_PI * carrier_hz
    return (own_white + bias_white) / omega ** 2, (own_flicker + bias_flicker) / omega ** 2


def fractional_frequency(white, flicker, floor_hz=BAND_HZ[0]):
    """S_y(f) = white + flicker / f, read at floor_hz below it so that flicker stays finite."""
    return lambda frequency: white + flicker / np.maximum(np.abs(frequency), floor_hz)


# spectra

def wrap(frequency, rate):
    """|f| folded into 0 .. rate / 2, as a sequence at that rate sees it."""
    return np.abs(np.mod(np.asarray(frequency, dtype=float) + rate / 2, rate) - rate / 2)


def ring_time_density(frequency_noise, frequency, output_hz, floor_hz=BAND_HZ[0]):
    """S_x of the free ring's time error at its own edges, from S_y(f) of its fractional frequency.

    Each edge adds T0 times the cycle's mean y, so x is S_y T0^2 summed through 1 / (1 - z^-1)
    at the output rate: 2 pi f of a continuous integral becomes 2 sin(pi f T0) / T0. Offsets below
    floor_hz are read at floor_hz, which keeps flicker finite at the spurs.
    """
    period = 1 / output_hz
    folded = np.maximum(wrap(frequency, output_hz), floor_hz)
    radians = 2 * np.sin(np.pi * folded * period) / period
    return frequency_noise(folded) / radians ** 2


def frame_pulses(frequency, n, output_hz):
    """Spectra of the hold (1 for every cycle of a frame) and of the ramp (j / N in cycle j)."""
    cycles = np.arange(n)
    delay = np.exp(-2j * np.pi * np.outer(frequency, cycles) / output_hz)
    return delay.sum(axis=1), (delay * cycles / n).sum(axis=1)


def loop_transfers(frequency, n, output_hz, g):
    """Frame-rate responses of the loop's correction c[k] (per frame, as time) to the ring's
    sampled time error and to an error seen by the PFD alone.

    c[k+1] = (1 - g) c[k] - g p[k], where p[k] is the PFD's time error less the correction: the
    ring's time error over frame k, x[(k+1)N] - x[kN], or an error of the PFD's own.
    """
    z = np.exp(2j * np.pi * np.asarray(frequency) * n / output_hz)
    ring = -g * (1 - 1 / z) / (1 - (1 - g) / z)
    pfd = -g / z / (1 - (1 - g) / z)
    return ring, pfd


def mdll_ring(frequency, ring_density, n, output_hz, g):
    """Output time-error density from the ring's own noise under realignment and the loop.

    Edge j of frame k is x[kN + j] - x[kN] + c[k] j / N: the ring's time error less its value at
    the injected edge, plus the loop's correction spread over the frame. Taking the sampled x[kN]
    through the hold and the ramp as one pulse W = C R - H, the cycle-averaged density is

        S_e(f) = S_x(f) |1 + W/N|^2 + |W/N|^2 sum_{m=1}^{N-1} S_x(f - m f_ref)

    This is the realignment high-pass of S. Ye, L. Jansson and I. Galton, "A Multiple-Crystal
    Interface PLL with VCO Realignment to Reduce Phase Noise" (IEEE Journal of Solid-State
    Circuits, 2002), at full realignment, with the aliases of the sampled phase kept and the
    MDLL's sampled first-order loop in place of their PLL.
    """
    frequency = np.asarray(frequency, dtype=float)
    reference_hz = output_hz / n
    hold, ramp = frame_pulses(frequency, n, output_hz)
    correction, _ = loop_transfers(frequency, n, output_hz, g)
    pulse = (correction * ramp - hold) / n
    density = ring_density(frequency) * np.abs(1 + pulse) ** 2
    for m in range(1, n):
        density += np.abs(pulse) ** 2 * ring_density(frequency - m * reference_hz)
    return density


def mdll_reference(frequency, sequence_density, n, output_hz, g):
    """Output density from an error common to the injected edge and the PFD's reference edge.

    sequence_density is the single-sided density of the error sequence, one value a frame. The
    injected edge carries the error into every edge of its frame, and the loop takes the frame
    difference away again as the ring's own, so the pulse is that of mdll_ring with its sign turned.
    """
    hold, ramp = frame_pulses(frequency, n, output_hz)
    correction, _ = loop_transfers(frequency, n, output_hz, g)
    return np.abs((hold - correction * ramp) / n) ** 2 * sequence_density(frequency)


def mdll_pfd(frequency, sequence_density, n, output_hz, g):
    """Output density from an error seen by the PFD alone (its reference path or the pump's charge)."""
    _, ramp = frame_pulses(frequency, n, output_hz)
    _, pfd = loop_transfers(frequency, n, output_hz, g)
    return np.abs(ramp * pfd / n) ** 2 * sequence_density(frequency)


def white_sequence(sigma, reference_hz):
    """Density of an independent error of sigma (s rms) on every frame."""
    level = 2 * sigma ** 2 / reference_hz
    return lambda frequency: np.full(np.shape(frequency), level)


def pump_sequence(flicker, white, on_time, icp, reference_hz, floor_hz=BAND_HZ[0]):
    """Density of the pump's charge noise over one comparison, as a time error at the PFD.

    Both sources conduct for on_time in every frame, so white current noise gives a charge of
    variance S_i on_time / 2 and slow flicker a charge of i on_time. A charge q is the same as a
    time error of q / icp.
    """
    def density(frequency):
        folded = np.maximum(wrap(frequency, reference_hz), floor_hz)
        return (on_time / reference_hz * white + on_time ** 2 * flicker / folded) / icp ** 2
    return density


def switching_window(vdd, gain, slew, fall):
    """Time over which a gate's first stage decides an edge: the input's passage through the
    stage's linear range, or the stage's own output fall where the input is faster than that."""
    if not (gain > 0 and slew > 0 and fall > 0):
        raise NoiseError("gain, slew and fall time of a gate must be positive")
    return max(vdd / gain / slew, fall)


def gate_sequence(flicker, white, slew, window, reference_hz, floor_hz=BAND_HZ[0]):
    """Density of the time error that a gate adds to one edge a frame, from its input-referred noise.

    White noise averaged over the switching window is sigma_v^2 = B / (2 window), slow flicker
    shifts the crossing as it stands, and either moves the edge by v / slew.
    """
    sigma = np.sqrt(white / (2 * window)) / slew

    def density(frequency):
        folded = np.maximum(wrap(frequency, reference_hz), floor_hz)
        return 2 * sigma ** 2 / reference_hz + flicker / folded / slew ** 2
    return density


def crystal_sequence(reference_hz, floor_hz=BAND_HZ[0]):
    """Time-error density of the assumed crystal oscillator at its own edges.

    The floor is taken as the crystal's noise within half the reference rate, with no further
    aliases folded in.
    """
    def density(frequency):
        folded = np.maximum(wrap(frequency, reference_hz), floor_hz)
        floor = 10 ** (REFERENCE_FLOOR_DBC / 10)
        close = 10 ** (REFERENCE_10KHZ_DBC / 10) - floor
        phase_noise = floor + close * (REFERENCE_CORNER_HZ / folded) ** 3
        return 2 * phase_noise / (TWO_PI * reference_hz) ** 2
    return density


# integration

def frequency_grid(reference_hz, band=BAND_HZ, points=4001, spur_points=600):
    """Log grid over the band, dense on both sides of every reference harmonic inside it."""
    grid = [np.geomspace(band[0], band[1], points)]
    offsets = np.geomspace(band[0] / 10, reference_hz / 2, spur_points)
    for harmonic in np.arange(reference_hz, band[1] + reference_hz, reference_hz):
        grid += [harmonic - offsets, harmonic + offsets]
    grid = np.concatenate(grid)
    return np.unique(grid[(grid >= band[0]) & (grid <= band[1])])


def integrate(frequency, density, band=BAND_HZ):
    """rms time error (s) of a single-sided density over band, trapezoidal on the given points."""
    frequency = finite_array(frequency, "frequencies", least=2)
    density = finite_array(density, "densities", least=2)
    if frequency.shape != density.shape or np.any(np.diff(frequency) <= 0):
        raise NoiseError("frequencies must rise and match the densities")
    if np.any(density < 0):
        raise NoiseError("a noise density is negative")
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if (np.count_nonzero(inside) < 2 or frequency[inside][0] > band[0] * 1.001
            or frequency[inside][-1] < band[1] / 1.001):
        raise NoiseError("the frequencies do not cover the band")
    return float(np.sqrt(np.trapezoid(density[inside], frequency[inside])))


def phase_noise_dbc(density, output_hz):
    """L(f) in dBc/Hz of a time-error density at the carrier output_hz."""
    return 10 * np.log10((TWO_PI * output_hz) ** 2 * np.asarray(density) / 2)


def budget(sources, frequency, band=BAND_HZ):
    """rms jitter (s) of each source and of their sum, taking the sources as independent."""
    if not sources:
        raise NoiseError("no noise sources")
    jitter = {name: integrate(frequency, density, band) for name, density in sources.items()}
    total = float(np.sqrt(sum(value ** 2 for value in jitter.values())))
    return jitter, total


# ngspice's .noise tables: one column a device, each in A/sqrt(Hz) (or V), the parts of a device
# named after it with a suffix

PART = re.compile(r"(\.(1overf|id|ig[bds]|rb[a-z]{2}|r[dgs])|_(1overf|thermal))$")
DEVICE = re.compile(r"^onoise(?:\.m|_r)\.(\S+)$")


def read_columns(path, first, what):
    """Column names and rows of a table whose first column is named first, at least two rows."""
    with open(path) as handle:
        names = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise NoiseError(f"{path} holds a line that is not numbers") from error
    if len(names) < 2 or names[0] != first or data.shape[1] != len(names) or data.shape[0] < 2:
        raise NoiseError(f"{path} is not {what}")
    return names, data


def device_noise(path):
    """Frequencies and each device's output noise density (squared, per Hz) from a wrdata file."""
    names, data = read_columns(path, "frequency", "a .noise table")
    if not np.all(np.isfinite(data[:, 0])) or np.any(data[:, 0] <= 0):
        raise NoiseError(f"{path} holds a frequency that is not a positive number")
    devices = {}
    for index, name in enumerate(names):
        match = DEVICE.match(name)
        if match and not PART.search(name):
            devices[match.group(1)] = data[:, index] ** 2
    if not devices:
        raise NoiseError(f"{path} names no device's noise")
    # ngspice leaves a part that is not a number out of its device's total (a channel at exactly
    # zero drain voltage at ff_cold gives one), so such a device's density is marked not a number,
    # and a group that sums it fails
    for index, name in enumerate(names):
        if not np.all(np.isfinite(data[:, index])):
            match = DEVICE.match(PART.sub("", name))
            if not match or match.group(1) not in devices:
                raise NoiseError(f"{path} holds a value that is not a number in {name}")
            devices[match.group(1)] = np.full(data.shape[0], np.nan)
    return data[:, 0], devices


def group_noise(devices, prefix, kind=""):
    """Sum of the densities of the devices under an instance path prefix, of one kind (pfet, nfet)."""
    picked = {name: density for name, density in devices.items() if name.startswith(prefix) and kind in name}
    if not picked:
        raise NoiseError(f"no device under {prefix} {kind}".rstrip())
    broken = [name for name, density in picked.items() if not np.all(np.isfinite(density))]
    if broken:
        raise NoiseError(f"the noise of {broken[0]} is not a number")
    return np.sum(list(picked.values()), axis=0)


# a table of densities by source, which the bench writes and the plot reads

def write_table(path, frequency, sources):
    names = list(sources)
    rows = np.column_stack([frequency] + [sources[name] for name in names])
    header = "frequency_hz " + " ".join(names)
    np.savetxt(path, rows, header=header, comments="", fmt="%.6e")


def read_table(path):
    names, data = read_columns(path, "frequency_hz", "a table of densities by source")
    if not np.all(np.isfinite(data)) or np.any(data[:, 1:] < 0):
        raise NoiseError(f"{path} holds a density that is not a non-negative number")
    return data[:, 0], {name: data[:, index] for index, name in enumerate(names) if index}
