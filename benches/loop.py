#!/usr/bin/env python3
"""Loop bench: the whole MDLL on transistors with the logic co-simulated."""

import concurrent.futures
import sys

import numpy as np

from whalock import cosim, measure, sim

REFERENCE_HZ = 50e6
REFERENCE_PERIOD = 1 / REFERENCE_HZ
TRIM_RESET = 16
FREQUENCY_ERROR = 0.02
SETTLE_PERIODS = 24
HOLD_PERIODS = 16
SETTLED_PERIODS = 8
STEPS_PER_CYCLE = 50
WAKE_CYCLE = 6
TIME_STEP = 20e-12
TUNING_STEP = 20e-12
SUPPLY = "i(vsupply)"

LEVELS = ("ring", "counter", "select", "ref_gate", "core", "whalock")


# block measurements

def core_header(title, vdd, sources=None):
    """The analog core alone, its logic inputs driven through kit buffers."""
    sources = sources or {}
    controls = ("b0", "b1", "b2", "b3", "t0", "t1", "t2", "t3", "t4",
                "n0", "n1", "n2", "n3", "bias_en", "pump_en", "preset", "park")
    return sim.preamble(title, LEVELS[:-1], bypass=True) + f"""
vsupply vdd 0 {vdd}
vref ref_src 0 {sources.get("ref", 0)}
rref ref_src ref_in 1k
xcore ref_in clk_out ref_clk fast inwin early vctrl b0 b1 b2 b3 t0 t1 t2 t3 t4
+ n0 n1 n2 n3 bias_en pump_en preset park vdd 0 whalock_core
cload clk_out 0 150f
vctrl vctrl 0 0.9
""" + "".join(
        f"vin_{name} in_{name} 0 {sources.get(name, 0)}\n"
        f"xbuf_{name} in_{name} 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_2\n"
        for name in controls
    )


def set_bits(prefix, value, width, vdd):
    return "".join(
        f"alter vin_{prefix}{bit} dc = {vdd if (value >> bit) & 1 else 0}\n"
        for bit in range(width)
    )


def frequency(band, volts, vdd, directory):
    """Free-running ring frequency at r4 with the reference held high, so no injection."""
    name = f"tune_b{band:02d}_{volts:.3f}"
    # long enough for five periods of a 300 MHz ring after the launch
    stop = 24e-9
    # parked on a low reference, then launched by one rising edge and left free-running
    sources = {"park": f"pwl(0 {vdd} 0.5n {vdd} 0.6n 0)",
               "ref": f"pwl(0 0 1n 0 1.1n {vdd})"}
    deck = core_header("loop bench: ring frequency in the core", vdd, sources) + "\n".join([
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"alter vin_bias_en dc = {vdd}",
        f"alter vin_n2 dc = {vdd}",
        f"alter vin_n3 dc = {vdd}",
        set_bits("b", band, 4, vdd).rstrip(),
        f"alter vctrl dc = {volts}",
        f"tran {TUNING_STEP} {stop} 0 {TUNING_STEP}",
        f"wrdata {name}.txt v(xcore.r4)",
        ".endc",
        ".end",
    ]) + "\n"
    sim.run(deck, name, directory)
    wave = sim.read_wrdata(directory / f"{name}.txt")
    rises = measure.crossings(wave["time"], wave["v(xcore.r4)"], vdd / 2, "rise")
    rises = rises[rises > 5e-9]
    if rises.size < 5:
        raise sim.SimulationError(f"ring did not run at band {band}, vctrl {volts}")
    return 1 / float(np.mean(np.diff(rises)))


def choose_band(target, search_volts, vdd, directory):
    """Bisection for the fastest band that is not fast at the search voltage, as the logic keeps."""
    low, high = 0, 15
    measured = {}
    while low < high:
        middle = (low + high) // 2
        measured[middle] = frequency(middle, search_volts, vdd, directory)
        if measured[middle] <= target:
            high = middle
        else:
            low = middle + 1
    return low, measured


def vctrl_for(points, target):
    volts = np.array(sorted(points))
    hertz = np.array([points[v] for v in volts])
    if not hertz.min() <= target <= hertz.max():
        raise sim.SimulationError(
            f"window spans {hertz.min() / 1e6:.0f} to {hertz.max() / 1e6:.0f} MHz,"
            f" not {target / 1e6:.0f} MHz")
    return float(np.interp(target, hertz, volts))


# closed-loop runs

def pwl(points):
    return "pwl(" + " ".join(f"{t:.7g} {v:.4g}" for t, v in points) + ")"


def register_sources(writes, vdd, stop):
    """PWL register writes, each held from the falling reference edge before its cycle to the one after."""
    edge = 20e-12
    levels = {"reg_we": {}, **{f"reg_addr{i}": {} for i in range(3)},
              **{f"reg_wdata{i}": {} for i in range(8)}}
    for cycle, address, data in writes:
        levels["reg_we"][cycle] = 1
        for i in range(3):
            levels[f"reg_addr{i}"][cycle] = (address >> i) & 1
        for i in range(8):
            levels[f"reg_wdata{i}"][cycle] = (data >> i) & 1

    last_cycle = max(cycle for cycle, _, _ in writes) + 1
    lines = []
    for name, by_cycle in levels.items():
        points = [(0, 0)]
        for cycle in range(1, last_cycle + 1):
            level = vdd * by_cycle.get(cycle, 0)
            if level != points[-1][1]:
                change = (cycle - 0.5) * REFERENCE_PERIOD
                points += [(change, points[-1][1]), (change + edge, level)]
        points.append((stop, points[-1][1]))
        lines.append(f"v{name} {name} 0 {pwl(points)}")
    return "\n".join(lines) + "\n"


def loop_deck(run, vdd):
    stop = run["stop"]
    writes = [
        (1, 1, run["n"]),
        (2, 2, 0x10 | run["band"]),
        (3, 3, 0x20 | run["trim"]),
        (4, 0, 0x03),
        (run["wake"], 0, 0x01),
    ]
    step = REFERENCE_PERIOD / run["n"] / STEPS_PER_CYCLE
    probes = f"v(clk_out) v(xw.xcore.refb) v(xw.xcore.r0) v(xw.vctrl) {SUPPLY}"
    return (
        sim.preamble(f"loop bench: {run['name']}", LEVELS, bypass=True)
        + cosim.logic_subckt(cosim.VVP, vdd)
        # the co-simulated logic sees no reset held from time zero, only an edge
        + f"""
vsupply vdd 0 {vdd}
vrst rst_n 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 15n 0 15.1n {vdd})
vref ref_src 0 sin({vdd / 2} {vdd / 2} {REFERENCE_HZ:.6g} 0 0 0)
rref ref_src ref_in 1k
"""
        + register_sources(writes, vdd, stop)
        + f"""xw ref_in clk_out rst_n reg_we reg_addr0 reg_addr1 reg_addr2
+ reg_wdata0 reg_wdata1 reg_wdata2 reg_wdata3 reg_wdata4 reg_wdata5 reg_wdata6 reg_wdata7
+ lock cal_fail band_fail vdd 0 whalock
cload clk_out 0 150f
.ic v(xw.vctrl)={run['vctrl']:.4f}
.control
set wr_singlescale
set wr_vecnames
tran {step:.3g} {stop:.4g} 0 {step:.3g}
wrdata {run['name']}.txt {probes}
.endc
.end
"""
    )


def edges(wave, name, vdd, edge):
    return measure.crossings(wave["time"], wave[name], vdd / 2, edge)


def analyse(run, wave, vdd):
    out_rise = edges(wave, "v(clk_out)", vdd, "rise")
    out_fall = edges(wave, "v(clk_out)", vdd, "fall")
    reference = edges(wave, "v(xw.xcore.refb)", vdd, "rise")
    injected = edges(wave, "v(xw.xcore.r0)", vdd, "fall")

    wake_time = run["wake"] * REFERENCE_PERIOD
    reference = reference[reference > wake_time]
    delays = []
    for edge_time in reference:
        after = injected[injected > edge_time]
        if after.size:
            following = out_fall[out_fall > after[0]]
            if following.size:
                delays.append(following[0] - edge_time)
    if not delays:
        raise measure.MeasurementError(f"{run['name']}: no injected edge reached clk_out")
    latency = float(np.median(delays))

    frames = measure.reference_frames(out_rise, out_fall, reference, latency)
    return frames, out_rise, latency


def main():
    corner = sim.corner()
    vdd = corner["vdd"]
    directory = sim.work_dir()
    if not cosim.VVP.exists():
        raise sim.SimulationError(f"missing compiled logic {cosim.VVP}: run make rtl")

    # starting codes from block measurements at this corner
    search_volts = 0.65

    def plan_for(n):
        target = n * REFERENCE_HZ
        band, measured = choose_band(target, search_volts, vdd, directory)
        points = {search_volts: measured.get(band) or frequency(band, search_volts, vdd, directory)}
        for volts in (0.6, 0.8, 1.0):
            points[volts] = frequency(band, volts, vdd, directory)
        return {
            "band": band,
            "lock": vctrl_for(points, target),
            "fast": vctrl_for(points, target * (1 + FREQUENCY_ERROR)),
            "slow": vctrl_for(points, target * (1 - FREQUENCY_ERROR)),
        }

    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        plan = dict(zip((12, 15), pool.map(plan_for, (12, 15))))
    for n in (12, 15):
        print(f"start_band_n{n} = {plan[n]['band']}")
        print(f"start_vctrl_n{n} = {plan[n]['lock']:.4f}")
    delays = trim_delays(vdd, directory)
    print(f"trim_lsb_ps = {np.max(np.diff(delays)) * 1e12:.2f}")

    wake = WAKE_CYCLE
    stop = (wake + SETTLE_PERIODS + HOLD_PERIODS) * REFERENCE_PERIOD
    short = (wake + 22) * REFERENCE_PERIOD
    locked_stop = (wake + 8 + HOLD_PERIODS) * REFERENCE_PERIOD

    # trim at its reset code, locked from the start
    untrimmed = [
        {"name": f"untrimmed_n{n}", "n": n, "band": plan[n]["band"], "trim": TRIM_RESET,
         "vctrl": plan[n]["lock"], "wake": wake, "stop": short}
        for n in (12, 15)
    ]
    results = dict(zip((run["name"] for run in untrimmed), run_all(untrimmed, vdd, directory)))
    trim = {}
    for run in untrimmed:
        frames = results[run["name"]]["frames"]
        settled = float(np.mean(frames.error[-4:]))

        # a long injected cycle means the natural edge must come later: more trim delay
        wanted = delays[TRIM_RESET] + settled
        trim[run["n"]] = int(np.argmin(np.abs(delays - wanted)))
        print(f"start_trim_n{run['n']} = {trim[run['n']]}")

    # vctrl drifts by some mV in standby before the wake (charge sharing as the logic leaves
    # reset); the untrimmed run at N = 15 measures it, so the wake runs meet their 2% error
    # at the waking edge itself
    standby = results["untrimmed_n15"]["wave"]
    at_wake = float(np.interp(wake * REFERENCE_PERIOD, standby["time"], standby["v(xw.vctrl)"]))
    drift = at_wake - plan[15]["lock"]
    print(f"standby_drift_mv = {drift * 1e3:.2f}")

    # wake at both signs of error at N = 15, and the trimmed lock at N = 12
    trimmed = [
        {"name": f"wake_{sign}_n15", "n": 15, "band": plan[15]["band"], "trim": trim[15],
         "vctrl": plan[15][sign] - drift, "wake": wake, "stop": stop}
        for sign in ("fast", "slow")
    ]
    trimmed.append({"name": "locked_n12", "n": 12, "band": plan[12]["band"], "trim": trim[12],
                    "vctrl": plan[12]["lock"], "wake": wake, "stop": locked_stop})
    results.update(zip((run["name"] for run in trimmed), run_all(trimmed, vdd, directory)))

    report(untrimmed + trimmed, results, vdd)


def report(runs, results, vdd):
    """Print every figure that the runs allow; a figure the loop did not reach is left out, with its reason."""
    unmet = []
    for run in runs:
        result = results[run["name"]]
        frames = result["frames"]
        for index in range(len(frames)):
            label = f"{run['name']}_k{index:02d}"
            print(f"e_ps_{label} = {frames.error[index] * 1e12:.1f}")
            print(f"count_{label} = {frames.count[index]}")
        print(f"latency_ps_{run['name']} = {result['latency'] * 1e12:.1f}")
        print(f"locked_cycles_{run['name']} = {measure.locked_cycles(frames, run['n'])}")
        print(f"cpu_s_{run['name']} = {result['cpu_seconds']:.1f}")

    judged = [run for run in runs if not run["name"].startswith("untrimmed")]
    locked = [measure.locked_cycles(results[run["name"]]["frames"], run["n"]) for run in judged]
    print(f"locked_cycles = {measure.worst_locked(locked)}")

    relocks = []
    for run in judged:
        if run["name"].startswith("wake"):
            frames = results[run["name"]]["frames"]
            wake_index = measure.frame_index(frames, run["wake"] * REFERENCE_PERIOD)
            try:
                relocks.append(measure.relock_cycles(frames, run["n"], wake_index))
                print(f"relock_cycles_{run['name']} = {relocks[-1]}")
            except measure.MeasurementError as error:
                unmet.append(f"{run['name']} never locked: {error}")
    if len(relocks) == 2:
        print(f"relock_cycles = {measure.worst_relock(relocks)}")

    for name, figure, limit in (("locked_n12", "period_excess_ps", 50),
                                ("untrimmed_n12", "period_excess_untrimmed_ps", np.inf)):
        result = results[name]
        try:
            # the locked periods at the end; untrimmed, the last settled periods with the right
            # count, whatever their error, because the error is what that figure shows
            start, finish = measure.locked_span(result["frames"], 12, limit_ps=limit)
            if limit == np.inf:
                start = max(start, float(result["frames"].start[-SETTLED_PERIODS]))
            excess = measure.period_excess(result["rises"], start, finish)
            print(f"{figure} = {excess * 1e12:.2f}")
            if name == "locked_n12":
                shortest = measure.shortest_period(result["rises"], start, finish)
                print(f"shortest_period_ps = {shortest * 1e12:.2f}")
        except measure.MeasurementError as error:
            unmet.append(f"{figure}: {error}")

    result = results["locked_n12"]
    try:
        start, finish = measure.locked_span(result["frames"], 12)
        wave = result["wave"]
        power = measure.average_power(wave["time"], wave[SUPPLY], vdd, start, finish)
        print(f"power_mw = {power * 1e3:.3f}")
    except measure.MeasurementError as error:
        unmet.append(f"power_mw: {error}")

    for reason in unmet:
        print(f"loop bench: not measured, {reason}", file=sys.stderr)


def trim_delays(vdd, directory):
    """Rising delay of trim_delay at every code, driven and loaded as in the core."""
    stop = 4e-9
    lines = [".control", "set wr_singlescale", "set wr_vecnames"]
    for code in range(32):
        lines.append(set_bits("t", code, 5, vdd).rstrip())
        lines.append(f"tran {TIME_STEP / 5} {stop} 0 {TIME_STEP / 5}")
        lines.append(f"wrdata trim_{code:02d}.txt v(edge) v(out)")
        lines.append("destroy all")
    lines += [".endc", ".end"]
    deck = sim.preamble("loop bench: trim delay by code") + f"""
vsupply vdd 0 {vdd}
vsource source 0 pulse(0 {vdd} 1n 50p 50p 10n 20n)
xdrive source 0 0 vdd vdd edge sky130_fd_sc_hd__buf_2
xtrim edge out t0 t1 t2 t3 t4 vdd 0 trim_delay
cload out 0 10f
""" + "".join(
        f"vin_t{bit} in_t{bit} 0 0\n"
        f"xbuf_t{bit} in_t{bit} 0 0 vdd vdd t{bit} sky130_fd_sc_hd__buf_2\n"
        for bit in range(5)
    ) + "\n".join(lines) + "\n"
    sim.run(deck, "trim", directory)

    delays = []
    for code in range(32):
        wave = sim.read_wrdata(directory / f"trim_{code:02d}.txt")
        start = measure.crossings(wave["time"], wave["v(edge)"], vdd / 2, "rise")
        finish = measure.crossings(wave["time"], wave["v(out)"], vdd / 2, "rise")
        if start.size != 1 or finish.size != 1:
            raise measure.MeasurementError(f"trim code {code}: no clean edge")
        delays.append(finish[0] - start[0])
    return np.array(delays)


def run_all(runs, vdd, directory):
    """Every run, two ngspice processes at a time."""
    def one(run):
        _, cpu_seconds = sim.run_timed(loop_deck(run, vdd), run["name"], directory)
        wave = sim.read_wrdata(directory / f"{run['name']}.txt")
        frames, rises, latency = analyse(run, wave, vdd)
        return {"frames": frames, "rises": rises, "latency": latency, "wave": wave,
                "cpu_seconds": cpu_seconds}

    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        return list(pool.map(one, runs))


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, measure.MeasurementError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
