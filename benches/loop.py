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
SETTLE_PERIODS = 30
HOLD_PERIODS = 16
TIME_STEP = 10e-12
SUPPLY = "i(vsupply)"

LEVELS = ("ring", "counter", "select", "core", "whalock")


# block measurements

def core_header(title, vdd):
    """The analog core alone, its logic inputs driven through kit buffers."""
    return sim.preamble(title, LEVELS[:-1]) + f"""
vsupply vdd 0 {vdd}
vref ref_src 0 {vdd}
rref ref_src ref_in 1k
xcore ref_in clk_out ref_clk fast inwin early vctrl b0 b1 b2 b3 t0 t1 t2 t3 t4
+ n0 n1 n2 n3 bias_en pump_en preset park vdd 0 whalock_core
cload clk_out 0 150f
vctrl vctrl 0 0.9
""" + "".join(
        f"vin_{name} in_{name} 0 0\n"
        f"xbuf_{name} in_{name} 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_2\n"
        for name in ("b0", "b1", "b2", "b3", "t0", "t1", "t2", "t3", "t4",
                     "n0", "n1", "n2", "n3", "bias_en", "pump_en", "preset", "park")
    )


def set_bits(prefix, value, width, vdd):
    return "".join(
        f"alter vin_{prefix}{bit} dc = {vdd if (value >> bit) & 1 else 0}\n"
        for bit in range(width)
    )


def tuning_table(bands, voltages, vdd, directory):
    """Free-running ring frequency at r4 for each band and vctrl, reference held high."""
    stop = 30e-9
    lines = [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"alter vin_bias_en dc = {vdd}",
        f"alter vin_n2 dc = {vdd}",
        f"alter vin_n3 dc = {vdd}",
    ]
    runs = []
    for band in bands:
        for volts in voltages:
            name = f"tune_b{band:02d}_{volts:.3f}"
            lines.append(set_bits("b", band, 4, vdd).rstrip())
            lines.append(f"alter vctrl dc = {volts}")
            lines.append(f"tran {TIME_STEP} {stop} 0 {TIME_STEP}")
            lines.append(f"wrdata {name}.txt v(xcore.r4)")
            lines.append("destroy all")
            runs.append((band, volts, name))
    lines += [".endc", ".end"]
    deck = core_header("loop bench: tuning of the core", vdd) + "\n".join(lines) + "\n"
    sim.run(deck, "tuning", directory)

    table = {}
    for band, volts, name in runs:
        wave = sim.read_wrdata(directory / f"{name}.txt")
        rises = measure.crossings(wave["time"], wave["v(xcore.r4)"], vdd / 2, "rise")
        rises = rises[rises > 10e-9]
        if rises.size < 6:
            raise sim.SimulationError(f"ring did not run at band {band}, vctrl {volts}")
        table[band, volts] = 1 / np.mean(np.diff(rises))
    return table


def choose_band(table, target, search_volts):
    """The fastest band that is not fast at the search voltage, as the band search keeps."""
    slow_enough = [band for (band, volts), hz in table.items()
                   if np.isclose(volts, search_volts) and hz <= target]
    if not slow_enough:
        raise sim.SimulationError(f"no band is slow enough for {target / 1e6:.0f} MHz")
    return min(slow_enough)


def vctrl_for(table, band, target):
    points = sorted((volts, hz) for (b, volts), hz in table.items() if b == band)
    volts = np.array([p[0] for p in points])
    hertz = np.array([p[1] for p in points])
    if not hertz.min() <= target <= hertz.max():
        raise sim.SimulationError(
            f"band {band} spans {hertz.min() / 1e6:.0f} to {hertz.max() / 1e6:.0f} MHz,"
            f" not {target / 1e6:.0f} MHz")
    return float(np.interp(target, hertz, volts))


# closed-loop runs

def pwl(points):
    return "pwl(" + " ".join(f"{t:.4g} {v:.4g}" for t, v in points) + ")"


def register_sources(writes, vdd, stop):
    """PWL register writes, each held across one rising reference edge."""
    edge = 20e-12
    signals = {"reg_we": [], **{f"reg_addr{i}": [] for i in range(3)},
               **{f"reg_wdata{i}": [] for i in range(8)}}
    for cycle, address, data in writes:
        begin = (cycle - 0.5) * REFERENCE_PERIOD
        end = (cycle + 0.5) * REFERENCE_PERIOD
        values = {"reg_we": 1}
        values.update({f"reg_addr{i}": (address >> i) & 1 for i in range(3)})
        values.update({f"reg_wdata{i}": (data >> i) & 1 for i in range(8)})
        for name in signals:
            level = vdd * values.get(name, 0)
            signals[name].append((begin, level, end))

    lines = []
    for name, spans in signals.items():
        points = [(0, 0)]
        for begin, level, end in spans:
            points += [(begin, points[-1][1]), (begin + edge, level),
                       (end, level), (end + edge, 0)]
        points.append((stop, 0))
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
    probes = f"v(clk_out) v(xw.xcore.refb) v(xw.xcore.r0) v(xw.vctrl) {SUPPLY}"
    return (
        sim.preamble(f"loop bench: {run['name']}", LEVELS)
        + cosim.logic_subckt(cosim.VVP, vdd)
        + f"""
vsupply vdd 0 {vdd}
vrst rst_n 0 pwl(0 0 15n 0 15.1n {vdd})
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
tran {TIME_STEP} {stop:.4g} 0 {TIME_STEP} uic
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
    voltages = (0.6, search_volts, 0.8, 1.0, 1.2)
    table = tuning_table(range(16), voltages, vdd, directory)
    plan = {}
    for n in (12, 15):
        target = n * REFERENCE_HZ
        band = choose_band(table, target, search_volts)
        plan[n] = {
            "band": band,
            "lock": vctrl_for(table, band, target),
            "fast": vctrl_for(table, band, target * (1 + FREQUENCY_ERROR)),
            "slow": vctrl_for(table, band, target * (1 - FREQUENCY_ERROR)),
        }
        print(f"start_band_n{n} = {band}")
        print(f"start_vctrl_n{n} = {plan[n]['lock']:.4f}")
    delays = trim_delays(vdd, directory)
    print(f"trim_lsb_ps = {np.max(np.diff(delays)) * 1e12:.2f}")

    wake = 6
    stop = (wake + SETTLE_PERIODS + HOLD_PERIODS) * REFERENCE_PERIOD
    short = (wake + 16) * REFERENCE_PERIOD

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
        settled = float(np.mean(frames.error[-6:]))

        # a long injected cycle means the natural edge must come later: more trim delay
        wanted = delays[TRIM_RESET] + settled
        trim[run["n"]] = int(np.argmin(np.abs(delays - wanted)))
        print(f"start_trim_n{run['n']} = {trim[run['n']]}")

    # wake at both signs of error at N = 15, and the trimmed lock at N = 12
    trimmed = [
        {"name": f"wake_{sign}_n15", "n": 15, "band": plan[15]["band"], "trim": trim[15],
         "vctrl": plan[15][sign], "wake": wake, "stop": stop}
        for sign in ("fast", "slow")
    ]
    trimmed.append({"name": "locked_n12", "n": 12, "band": plan[12]["band"], "trim": trim[12],
                    "vctrl": plan[12]["lock"], "wake": wake, "stop": stop})
    results.update(zip((run["name"] for run in trimmed), run_all(trimmed, vdd, directory)))

    report(untrimmed + trimmed, results, vdd)


def report(runs, results, vdd):
    for run in runs:
        result = results[run["name"]]
        frames = result["frames"]
        for index in range(len(frames)):
            label = f"{run['name']}_k{index:02d}"
            print(f"e_ps_{label} = {frames.error[index] * 1e12:.1f}")
            print(f"count_{label} = {frames.count[index]}")
        print(f"latency_ps_{run['name']} = {result['latency'] * 1e12:.1f}")
        print(f"locked_cycles_{run['name']} = "
              f"{measure.locked_cycles(frames, run['n'])}")
        print(f"cpu_s_{run['name']} = {result['cpu_seconds']:.1f}")

    judged = [run for run in runs if not run["name"].startswith("untrimmed")]
    locked = [measure.locked_cycles(results[run["name"]]["frames"], run["n"]) for run in judged]
    print(f"locked_cycles = {measure.worst_locked(locked)}")

    relocks = []
    for run in judged:
        if run["name"].startswith("wake"):
            frames = results[run["name"]]["frames"]
            wake_index = measure.frame_index(frames, run["wake"] * REFERENCE_PERIOD)
            relocks.append(measure.relock_cycles(frames, run["n"], wake_index))
    print(f"relock_cycles = {measure.worst_relock(relocks)}")

    for name, figure in (("locked_n12", "period_excess_ps"),
                         ("untrimmed_n12", "period_excess_untrimmed_ps")):
        result = results[name]
        start, finish = measure.locked_span(result["frames"], 12, limit_ps=np.inf)
        print(f"{figure} = {measure.period_excess(result['rises'], start, finish) * 1e12:.2f}")
        if name == "locked_n12":
            shortest = measure.shortest_period(result["rises"], start, finish)
            print(f"shortest_period_ps = {shortest * 1e12:.2f}")

    result = results["locked_n12"]
    start, finish = measure.locked_span(result["frames"], 12)
    wave = result["wave"]
    power = measure.average_power(wave["time"], wave[SUPPLY], vdd, start, finish)
    print(f"power_mw = {power * 1e3:.3f}")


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
