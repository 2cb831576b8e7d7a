"""Ring oscillator bands, tuning, loop gain, bias settling and operating point at one corner."""

import concurrent.futures
import sys

import numpy as np

from whalock import gain, measure, sim

BANDS = range(16)
LEVELS = (0.6, 0.65, 0.9, 1.05, 1.2)
# The tuning runs add 1.15 V for g_spread alone. At ff_cold some bands flatten sharply between
# 1.1 and 1.2 V, and a Kf taken from 1.05 and 1.2 V alone misses that.
SPREAD_LEVELS = (0.6, 0.65, 0.9, 1.05, 1.15, 1.2)
TABLE = (0.6, 0.9, 1.2)
SEARCH_V = 0.65
WINDOW_MHZ = (500.0, 750.0)
MULTIPLIERS = range(10, 16)
REFERENCE_HZ = 50e6
LOOP_CAP_F = 1e-12
SPICE_LEVELS = ("ring", "counter", "select")

# plateau timing
SETTLE = 2.5e-9
SPEED = {"ss": 1.0, "tt": 1.2, "ff": 1.4}
# slow and cold runs well below the ss_hot bound at low vctrl
SLOW_COLD_SPEED = 0.5
CYCLES = 3
STEP = 25e-12
RAMP = 0.2e-9

# bias runs
EN_FALL = 1e-9
EN_RISE = 8e-9
VCTRL_STEP = (0.8, 1.0)
VCTRL_STEP_AT = 21e-9
BIAS_BAND = 7
SETTLE_FRACTION = 0.02
DRIFT_TEMP = 20.0
SUPPLY_TOLERANCE = 0.05
NOMINAL_VDD = 1.8
PROBE_CURRENT = 10e-6
DRIFT_N = 12


class BenchError(RuntimeError):
    pass


# measurement

def plateau_frequency(time, ring, level, start, stop, least=CYCLES):
    """Mean frequency of the rising edges of ring between start and stop."""
    edges = measure.crossings(time, ring, level, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < least + 1:
        raise BenchError(f"{edges.size} rising edges between {start * 1e9:.2f} and {stop * 1e9:.2f} ns, "
                         f"need {least + 1}")
    return (edges.size - 1) / (edges[-1] - edges[0])


def window_mean(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise BenchError(f"no samples between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def curve(points, levels):
    """Frequencies of one band in the order of levels; a missing point fails."""
    missing = [v for v in levels if v not in points]
    if missing:
        raise BenchError(f"no frequency at vctrl = {missing}")
    values = np.array([points[v] for v in levels], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise BenchError("a frequency is not a positive number")
    return values


def frequency_at(levels, frequencies, vctrl):
    """f at vctrl, linear between the measured points; outside them fails."""
    levels = np.asarray(levels, dtype=float)
    if vctrl < levels[0] - 1e-9 or vctrl > levels[-1] + 1e-9:
        raise BenchError(f"vctrl = {vctrl} V lies outside the measured points")
    return float(np.interp(vctrl, levels, frequencies))


def tuning_slope(levels, frequencies):
    """Kf = (df/dvctrl)/f at each measured point, in 1/V."""
    levels = np.asarray(levels, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if levels.size < 3 or levels.size != frequencies.size:
        raise BenchError("Kf needs three or more points with a frequency each")
    return np.gradient(frequencies, levels) / frequencies


def overlap(curves, window=WINDOW_MHZ):
    """Least overlap in percent of adjacent bands (A faster, B slower) that reach into the window."""
    bands = sorted(curves)
    if len(bands) < 2:
        raise BenchError("overlap needs two or more bands")
    result = []
    for fast, slow in zip(bands, bands[1:]):
        a, b = curves[fast], curves[slow]
        if any(max(f) >= window[0] and min(f) <= window[1] for f in (a, b)):
            result.append(100 * (max(b) - min(a)) / min(a))
    if not result:
        raise BenchError("no band reaches into the output window")
    return min(result)


def band_step(curves, levels, vctrl=0.9):
    """Least step in percent from each band to the next slower one at vctrl; negative if out of order."""
    bands = sorted(curves)
    if len(bands) < 2:
        raise BenchError("band steps need two or more bands")
    steps = [100 * (frequency_at(levels, curves[fast], vctrl) / frequency_at(levels, curves[slow], vctrl) - 1)
             for fast, slow in zip(bands, bands[1:])]
    return min(steps)


def search_band(curves, levels, target, search_v=SEARCH_V):
    """The fastest band that is not fast at the search voltage, or None."""
    for band in sorted(curves):
        if frequency_at(levels, curves[band], search_v) <= target:
            return band
    return None


def drift_margin(curves, levels, targets, search_v=SEARCH_V):
    """Least tuning left both ways at the locked vctrl, in percent, and the target that sets it.

    Each target gets the band the search keeps. A target that no band can reach from the
    search voltage gives minus infinity.
    """
    if not targets:
        raise BenchError("no target frequencies")
    worst = (np.inf, None, None)
    for target in targets:
        band = search_band(curves, levels, target, search_v)
        if band is None:
            margin = -np.inf
        else:
            up = 100 * (frequency_at(levels, curves[band], levels[-1]) / target - 1)
            down = 100 * (1 - frequency_at(levels, curves[band], levels[0]) / target)
            margin = min(up, down)
        if margin < worst[0]:
            worst = (margin, target, band)
    return worst


def locked_vctrl(levels, frequencies, target):
    """vctrl at which a band runs at target, from the measured points; outside the window fails."""
    frequencies = np.asarray(frequencies, dtype=float)
    if np.any(np.diff(frequencies) <= 0):
        raise BenchError("a band does not tune upward with vctrl")
    if not frequencies[0] <= target <= frequencies[-1]:
        raise BenchError(f"{target / 1e6:.1f} MHz lies outside the band")
    return float(np.interp(target, frequencies, levels))


def gain_spread(levels, frequencies, pump):
    """Greatest over least icp Kf at the tuning points of one band, Kf as whalock.gain gives it."""
    pump = np.asarray(pump, dtype=float)
    try:
        slopes = gain.kf(levels, frequencies, np.asarray(levels, dtype=float))
    except gain.GainError as error:
        raise BenchError(str(error)) from error
    if pump.shape != slopes.shape:
        raise BenchError("icp needs one value at each tuning point")
    product = pump * slopes
    if not np.all(np.isfinite(product)) or np.any(product <= 0):
        raise BenchError("icp Kf is not a positive number at every tuning point")
    return float(product.max() / product.min())


def gain_spread_max(curves, pumps, levels, targets, search_v=SEARCH_V):
    """Worst gain_spread over the bands that the search keeps for the targets, and that band."""
    if not targets:
        raise BenchError("no target frequencies")
    bands = set()
    for target in targets:
        band = search_band(curves, levels, target, search_v)
        if band is None:
            raise BenchError(f"no band reaches {target} from the search voltage")
        bands.add(band)
    return max((gain_spread(levels, curves[band], pumps[band]), band) for band in sorted(bands))


def ramp_capacitance(time, voltage, current):
    """C from a node charged by a fixed current, fitted over the middle half of the run."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    middle = (time > time[0] + 0.25 * (time[-1] - time[0])) & (time < time[-1] - 0.25 * (time[-1] - time[0]))
    if np.count_nonzero(middle) < 3:
        raise BenchError("too few points on the capacitor ramp")
    slope = np.polyfit(time[middle], voltage[middle], 1)[0]
    if not slope > 0:
        raise BenchError("the capacitor ramp does not rise")
    return current / slope


def loop_gain(icp, kf, capacitance=LOOP_CAP_F, reference_hz=REFERENCE_HZ):
    """g = Icp Tref Kf / C at every point, from equal arrays of icp (A) and Kf (1/V)."""
    icp = np.asarray(icp, dtype=float)
    kf = np.asarray(kf, dtype=float)
    if icp.size == 0 or icp.shape != kf.shape or not np.all(np.isfinite(icp * kf)):
        raise BenchError("icp and Kf must be equal arrays of numbers")
    return icp * kf / (reference_hz * capacitance)


def settle_time(time, value, start, fraction=SETTLE_FRACTION):
    """Time from start until value stays within fraction of its step.

    The step runs from the value at start to the mean of the last tenth of the run.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 10 or time.shape != value.shape or not start < time[-1]:
        raise BenchError("settling needs a waveform that runs past its start")
    final = np.mean(value[time >= time[-1] - 0.1 * (time[-1] - start)])
    initial = np.interp(start, time, value)
    tolerance = fraction * abs(final - initial)
    if tolerance == 0:
        raise BenchError("the value never steps")
    after = time >= start
    outside = np.nonzero(after & (np.abs(value - final) > tolerance))[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] + 1 >= time.size:
        raise BenchError("the value has not settled by the end of the run")
    return time[outside[-1] + 1] - start


# decks

def schedule(band, levels, speed=1.0):
    """Plateaus (vctrl, start, stop) of one band's run, vctrl rising."""
    plateaus, now = [], 1e-9
    for vctrl in levels:
        length = SETTLE + (CYCLES + 1.5) * slowest_period(band, vctrl) / speed
        plateaus.append((vctrl, now, now + length))
        now += length
    return plateaus


def slowest_period(band, vctrl):
    """Period bound at ss_hot with 15% margin, used only to size the plateaus."""
    f_band0 = 0.85 * (540e6 + 480e6 * (vctrl - 0.6))
    return (1 + 1.7 * band / 15) / f_band0


def time_step(band):
    """Largest time step of a band's run, 1/40 to 1/45 of its period at tt and 0.9 V."""
    return STEP * (1 + 1.7 * band / 15)


def pwl_points(plateaus):
    points = [(0.0, plateaus[0][0])]
    for (v_previous, _, _), (v, start, _) in zip(plateaus[:-1], plateaus[1:]):
        points += [(start, v_previous), (start + RAMP, v)]
    return points


def pwl(points):
    return "pwl(" + " ".join(f"{t:.4e} {v:.4g}" for t, v in points) + ")"


def netlist(vdd, vctrl, bits, en, source_ohm=200, parked=False, whole_loads=True):
    return f"""
* supplies, the ring on its own so its power can be read
vring vdd_ring 0 {vdd}
vlogic vdd 0 {vdd}

* logic levels through the kit buffer
vsel_in sel_in 0 {vdd if parked else 0}
vselb_in selb_in 0 {0 if parked else vdd}
vref_in ref_in 0 {vdd}
ven_in en_in 0 {en}
vb0_in b0_in 0 {bits[0]}
vb1_in b1_in 0 {bits[1]}
vb2_in b2_in 0 {bits[2]}
vb3_in b3_in 0 {bits[3]}
xbuf_sel sel_in 0 0 vdd vdd sel sky130_fd_sc_hd__buf_2
xbuf_selb selb_in 0 0 vdd vdd selb sky130_fd_sc_hd__buf_2
xbuf_ref ref_in 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2
xbuf_en en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xbuf_b0 b0_in 0 0 vdd vdd b0 sky130_fd_sc_hd__buf_2
xbuf_b1 b1_in 0 0 vdd vdd b1 sky130_fd_sc_hd__buf_2
xbuf_b2 b2_in 0 0 vdd vdd b2 sky130_fd_sc_hd__buf_2
xbuf_b3 b3_in 0 0 vdd vdd b3 sky130_fd_sc_hd__buf_2

* control voltage on the loop capacitor
vvctrl vctrl_in 0 {vctrl}
rvctrl vctrl_in vctrl {source_ohm}
xloop vctrl 0 loop_cap

* pump side of icp, as in charge_pump
{sim.ICP_LOAD}
xring ref sel selb vctrl en b0 b1 b2 b3 r0 r1 r2 r3 r4 d0 icp vbp vbn vdd_ring 0 ring

* next stages: counter, select and last_gate on r4, out_buffer on r2, eldet on r0 and d0.
* Their outputs go nowhere, so the mux stays on the ring.
vn_in n_in 0 {vdd}
vlow_in low_in 0 0
xbuf_n n_in 0 0 vdd vdd nhigh sky130_fd_sc_hd__buf_2
xbuf_low low_in 0 0 vdd vdd low sky130_fd_sc_hd__buf_2
{WHOLE_LOADS if whole_loads else FIRST_STAGE_LOADS}xlast r4 low last vdd 0 last_gate
xeldet r0 d0 low early vdd 0 eldet

* one edge in flight, so the ring never starts from its mid-rail balance
.ic v(r0)=0 v(r1)={vdd} v(r2)=0 v(r3)={vdd} v(r4)=0 v(d0)={vdd}
* The plain operating point at ff_cold otherwise fails every stepping and hangs in the transient
* operating point (with the kit's .spiceinit), because the ring's only DC solution is mid-rail.
.nodeset v(r0)=0 v(r1)={vdd} v(r2)=0 v(r3)={vdd} v(r4)=0 v(d0)={vdd}
.option reltol=1e-3
"""


# The tuning runs load r4 with the counter's clock inverter and r2 with out_buffer's first stage, as the
# model fit does. The rest of the counter and out_buffer with its 150 fF load move the frequency by about
# 0.1% and make each run three to seven times longer. Bias and drift runs keep the whole stages.
WHOLE_LOADS = """xcount r4 low low nhigh nhigh low tc vdd 0 counter
xselect tc ref ref r4 low sel_load selb_load win_load vdd 0 select
xout r2 clk_out nhigh vdd 0 out_buffer
cclock clk_out 0 150f
"""
FIRST_STAGE_LOADS = """xcount r4 count_clock vdd 0 select_inv
xselect low ref ref r4 low sel_load selb_load win_load vdd 0 select
xout r2 out_stage vdd 0 select_inv
"""


def run_name(band):
    return f"tune_b{band:02d}"


def tune_deck(bands, vdd, speed=1.0, levels=LEVELS):
    """One deck, one run a band: the band bits by alter, vctrl stepped through levels."""
    lines = [".control", "set wr_singlescale", "set wr_vecnames"]
    plans = {}
    for band in bands:
        plans[band] = schedule(band, levels, speed)
        points = " ".join(f"{t:.4e} {v:.4g}" for t, v in pwl_points(plans[band]))
        for bit in range(4):
            lines.append(f"alter vb{bit}_in dc={vdd if (band >> bit) & 1 else 0}")
        step = time_step(band)
        lines += [
            f"alter @vvctrl[pwl] = [ {points} ]",
            f"tran {step:.3g} {plans[band][-1][2]:.4e} 0 {step:.3g}",
            f"wrdata {run_name(band)}.txt v(r4) i(vring) i(vicp)",
        ]
    lines += ["quit", ".endc", ".end"]
    first = plans[bands[0]]
    bits = {bit: 0 for bit in range(4)}
    deck = (sim.preamble("Whalock ring oscillator tuning", SPICE_LEVELS)
            + netlist(vdd, pwl(pwl_points(first)), bits, vdd, whole_loads=False) + "\n".join(lines) + "\n")
    return deck, plans


def analyse_tune(directory, plans, vdd):
    frequency, power, icp = {}, {}, {}
    for band, plateaus in plans.items():
        wave = sim.read_wrdata(directory / f"{run_name(band)}.txt")
        time = wave["time"]
        for vctrl, start, stop in plateaus:
            first = start + SETTLE
            frequency[band, vctrl] = plateau_frequency(time, wave["v(r4)"], vdd / 2, first, stop)
            power[band, vctrl] = -window_mean(time, wave["i(vring)"], first, stop) * vdd
            icp[band, vctrl] = window_mean(time, wave["i(vicp)"], first, stop)
    return frequency, power, icp


def bias_deck(vdd):
    """The bias turned off and on again, then a vctrl step, with the ring parked on ref.

    A parked ring leaves the starve gates on the bias lines but puts no ring ripple on them,
    so the settling can be read to 2% without averaging.
    """
    bits = {bit: (vdd if (BIAS_BAND >> bit) & 1 else 0) for bit in range(4)}
    edge = 50e-12
    en = f"pwl(0 {vdd} {EN_FALL:.3e} {vdd} {EN_FALL + edge:.3e} 0 {EN_RISE:.3e} 0 {EN_RISE + edge:.3e} {vdd})"
    low, high = VCTRL_STEP
    vctrl = f"pwl(0 {low} {VCTRL_STEP_AT:.3e} {low} {VCTRL_STEP_AT + edge:.3e} {high})"
    # The stop lies half a step off the 20 ps grid. On the grid, the last step can come down to
    # 1e-23 s from rounding and fail as a time step too small.
    control = "\n".join([
        ".control", "set wr_singlescale", "set wr_vecnames",
        f"tran 20p {VCTRL_STEP_AT + 8e-9 + 10e-12:.4e} 0 20p",
        "wrdata bias.txt v(en) v(vctrl) v(vbp) v(vbn) v(r4) i(vring) i(vlogic)",
        "quit", ".endc", ".end",
    ])
    # The operating point is taken with the bias on. With it off, every ring node floats on
    # leakage alone, and at ff_cold no stepping converges and the transient operating point can hang.
    return (sim.preamble("Whalock ring bias start-up and control step", SPICE_LEVELS)
            + netlist(vdd, vctrl, bits, en, source_ohm=20, parked=True) + control + "\n")


def analyse_bias(path, vdd):
    """Enable and vctrl settling, and the supply current at the operating point and with the bias off."""
    wave = sim.read_wrdata(path)
    time = wave["time"]
    supply = -(wave["i(vring)"] + wave["i(vlogic)"])
    off = measure.crossings(time, wave["v(en)"], vdd / 2, "fall")
    on = measure.crossings(time, wave["v(en)"], vdd / 2, "rise")
    if off.size != 1 or on.size != 1:
        raise BenchError("en did not fall and rise exactly once")
    step = measure.crossings(time, wave["v(vctrl)"], np.mean(VCTRL_STEP), "rise")
    if step.size != 1:
        raise BenchError("vctrl did not step exactly once")

    before = (time > off[0]) & (time < step[0] - 1e-9)
    enable = max(settle_time(time[before], wave[node][before], on[0]) for node in ("v(vbp)", "v(vbn)"))
    control = max(settle_time(time, wave[node], step[0]) for node in ("v(vbp)", "v(vbn)"))
    return enable, control, float(supply[0]), window_mean(time, supply, on[0] - 0.5e-9, on[0])


def drift_deck(band, vctrl, vdd, temperature):
    """The band held at its locked vctrl: corner, +20 C, supply at both ends of its tolerance."""
    bits = {bit: (vdd if (band >> bit) & 1 else 0) for bit in range(4)}
    stop = 2e-9 + (CYCLES + 3) / (DRIFT_N * REFERENCE_HZ)
    runs = [("nominal", temperature, vdd),
            ("warm", temperature + DRIFT_TEMP, vdd),
            ("supply_low", temperature, vdd - SUPPLY_TOLERANCE * NOMINAL_VDD),
            ("supply_high", temperature, vdd + SUPPLY_TOLERANCE * NOMINAL_VDD)]
    lines = [".control", "set wr_singlescale", "set wr_vecnames", "op", "print -i(vring)-i(vlogic)"]
    for name, temp, supply in runs:
        lines += [f"option temp={temp}"]
        for source in ("vring", "vlogic", "vselb_in", "vref_in", "ven_in", "vn_in"):
            lines.append(f"alter {source} dc={supply}")
        for bit in range(4):
            lines.append(f"alter vb{bit}_in dc={supply if (band >> bit) & 1 else 0}")
        lines += [f"tran {STEP:.3g} {stop:.3e} 0 {STEP:.3g}", f"wrdata {name}.txt v(r4) v(cap_probe)"]
    lines += ["quit", ".endc", ".end"]
    netlist_text = netlist(vdd, f"{vctrl:.4f}", bits, vdd)

    # loop_cap on its own, charged by a fixed current from 1 ns, gives C at the corner
    netlist_text += "\n".join([
        f"iloopcap 0 cap_probe pwl(0 0 1n 0 1.05n {PROBE_CURRENT})",
        "rloopcap cap_probe 0 100meg",
        "xloop_probe cap_probe 0 loop_cap", ""])
    deck = (sim.preamble("Whalock ring drift with the band held", SPICE_LEVELS)
            + netlist_text + "\n".join(lines) + "\n")
    return deck, [name for name, _, _ in runs], stop


def main():
    sim.background()
    corner = sim.corner()
    vdd = corner["vdd"]
    directory = sim.work_dir()
    cpu = {}

    def run(deck, name):
        (directory / name).mkdir(exist_ok=True)
        return sim.run_timed(deck, name, directory / name)

    # the two tuning runs, then bias and drift, one process at a time (whalock.fit.PROCESSES)
    halves = (list(BANDS)[0::2], list(BANDS)[1::2])
    speed = SPEED.get(corner["process"], 1.0)
    if corner["process"] == "ss" and corner["temp"] < 0:
        speed = SLOW_COLD_SPEED
    decks = [tune_deck(bands, vdd, speed, SPREAD_LEVELS) for bands in halves]
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        jobs = [pool.submit(run, deck, f"tune{index}") for index, (deck, _) in enumerate(decks)]
        results = [job.result() for job in jobs]
        bias_job = pool.submit(run, bias_deck(vdd), "bias")

        frequency, power, icp = {}, {}, {}
        for index, ((_, plans), (_, seconds)) in enumerate(zip(decks, results)):
            cpu[f"tune{index}"] = seconds
            f, p, i = analyse_tune(directory / f"tune{index}", plans, vdd)
            frequency.update(f)
            power.update(p)
            icp.update(i)

        curves = {band: curve({v: frequency[band, v] for v in LEVELS}, LEVELS) / 1e6 for band in BANDS}

        # band the search keeps for the drift run
        drift_target = DRIFT_N * REFERENCE_HZ / 1e6
        drift_band = search_band(curves, LEVELS, drift_target)
        if drift_band is None:
            raise BenchError(f"no band reaches {drift_target} MHz")
        drift_v = locked_vctrl(LEVELS, curves[drift_band], drift_target)
        deck, drift_runs, drift_stop = drift_deck(drift_band, drift_v, vdd, corner["temp"])
        drift_job = pool.submit(run, deck, "drift")
        _, cpu["bias"] = bias_job.result()
        drift_log, cpu["drift"] = drift_job.result()

    # bands
    print(f"f_low_mhz = {curves[BANDS[-1]][0]:.1f}")
    print(f"f_high_mhz = {curves[BANDS[0]][-1]:.1f}")
    print(f"overlap_min_pct = {overlap(curves):.2f}")
    print(f"band_step_min_pct = {band_step(curves, LEVELS):.2f}")
    targets = [n * REFERENCE_HZ / 1e6 for n in MULTIPLIERS]
    margin, worst_target, worst_band = drift_margin(curves, LEVELS, targets)
    print(f"drift_margin_pct = {margin:.2f}")
    print(f"drift_margin_n = {worst_target / (REFERENCE_HZ / 1e6):.0f}")
    print(f"drift_margin_band = {worst_band if worst_band is not None else -1}")
    for n, target in zip(MULTIPLIERS, targets):
        band = search_band(curves, LEVELS, target)
        print(f"search_band_n{n} = {band if band is not None else -1}")

    # tuning gain and loop gain
    kf_all, icp_all = [], []
    for band in BANDS:
        slopes = tuning_slope(LEVELS, curves[band])
        for vctrl, f, kf in zip(LEVELS, curves[band], slopes):
            kf_all.append(kf)
            icp_all.append(icp[band, vctrl])
            if vctrl in TABLE:
                name = f"b{band:02d}_v{vctrl:.1f}".replace(".", "p")
                print(f"f_{name}_mhz = {f:.1f}")
                print(f"kf_{name} = {kf:.3f}")
        print(f"tuning_b{band:02d}_pct = {100 * (curves[band][-1] / curves[band][0] - 1):.1f}")
    print(f"tuning_min_pct = {min(100 * (c[-1] / c[0] - 1) for c in curves.values()):.1f}")
    wave = sim.read_wrdata(directory / "drift" / "nominal.txt")
    capacitance = ramp_capacitance(wave["time"], wave["v(cap_probe)"], PROBE_CURRENT)
    gain = loop_gain(icp_all, kf_all, capacitance)
    print(f"loop_cap_pf = {1e12 * capacitance:.3f}")
    print(f"kf_min = {min(kf_all):.3f}")
    print(f"kf_max = {max(kf_all):.3f}")
    print(f"icp_min_ua = {1e6 * min(icp_all):.2f}")
    print(f"icp_max_ua = {1e6 * max(icp_all):.2f}")
    print(f"g_min = {gain.min():.3f}")
    print(f"g_max = {gain.max():.3f}")

    # loop gain where the loop locks for N = 10 to 15
    locked = []
    for target in targets:
        band = search_band(curves, LEVELS, target)
        vctrl = locked_vctrl(LEVELS, curves[band], target)
        slope = np.interp(vctrl, LEVELS, tuning_slope(LEVELS, curves[band]))
        pump = np.interp(vctrl, LEVELS, [icp[band, v] for v in LEVELS])
        locked.append(loop_gain([pump], [slope], capacitance)[0])
    print(f"g_locked_min = {min(locked):.3f}")
    print(f"g_locked_max = {max(locked):.3f}")

    # icp Kf over the window in the bands that N = 10 to 15 lock in
    spread_curves = {band: curve({v: frequency[band, v] for v in SPREAD_LEVELS}, SPREAD_LEVELS) / 1e6
                     for band in BANDS}
    pumps = {band: [icp[band, v] for v in SPREAD_LEVELS] for band in BANDS}
    spread, spread_band = gain_spread_max(spread_curves, pumps, SPREAD_LEVELS, targets)
    print(f"g_spread_max = {spread:.3f}")
    print(f"g_spread_band = {spread_band}")

    # power near 600 MHz
    nearest = min((key for key in frequency if key[1] in LEVELS), key=lambda key: abs(frequency[key] - 600e6))
    print(f"ring_power_mw = {1e3 * power[nearest]:.3f}")
    print(f"ring_power_mhz = {frequency[nearest] / 1e6:.1f}")

    # drift with the band held
    drift = {}
    for name in drift_runs:
        wave = sim.read_wrdata(directory / "drift" / f"{name}.txt")
        drift[name] = plateau_frequency(wave["time"], wave["v(r4)"], vdd / 2, 2e-9, drift_stop)
    print(f"drift_band = {drift_band}")
    print(f"drift_vctrl_v = {drift_v:.3f}")
    print(f"drift_temp_pct = {100 * (drift['warm'] / drift['nominal'] - 1):.2f}")
    supply_drift = [100 * (drift[name] / drift['nominal'] - 1) for name in ("supply_low", "supply_high")]
    print(f"drift_supply_pct = {max(supply_drift, key=abs):.2f}")

    # bias and operating point
    enable, control, parked, off = analyse_bias(directory / "bias" / "bias.txt", vdd)
    print(f"bias_settle_ns = {1e9 * enable:.2f}")
    print(f"vctrl_settle_ns = {1e9 * control:.2f}")
    print(f"off_supply_ma = {1e3 * off:.3f}")
    running = sim.meas(drift_log, "-i(vring)-i(vlogic)")
    print(f"op_supply_ma = {1e3 * max(parked, running):.3f}")
    for name, seconds in cpu.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(f"cpu_s = {sum(cpu.values()):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
