#!/usr/bin/env python3
"""Loop bench: the model fitted at the corner, then the whole MDLL on transistors with the logic co-simulated."""

import concurrent.futures
import os
import resource
import sys

import numpy as np

from benches.model import DIVIDERS as MODEL_DIVIDERS
from benches.model import chosen_band
from whalock import closed_loop, cosim, fit, measure, model, sim

REFERENCE_HZ = 50e6
FREQUENCY_ERROR = 0.02
WAKES = (("wake_fast_n15", 1 - FREQUENCY_ERROR), ("wake_slow_n15", 1 + FREQUENCY_ERROR))
STEPS_PER_CYCLE = fit.STEPS_PER_CYCLE
SETTLED_PERIODS = 8
TRIM_RESET = 16
SUPPLY = "i(vsupply)"
LEVELS = ("ring", "counter", "select", "ref_gate", "core", "whalock")

# register map of rtl/README.md
CONTROL, DIVIDE, BAND, TRIM, GAIN = 0, 1, 2, 3, 6
ENABLE, STANDBY, RESTORE, CHARGED = 0x01, 0x02, 0x04, 0x08
TRIM_OVERRIDE = 0x20

# Run plan in reference cycles. Every run starts from reset with the codes at their reset values,
# and the charged restore (CONTROL = 0x0D) is written on the first edge after reset, so the logic
# goes from OFF to STANDBY on the next edge and from STANDBY to WAKE on the one after, where the
# bias comes on. The ring launches three edges after that (rtl/README.md, Timing). BAND, GAIN and
# TRIM are written on the three edges after the restore, while the logic is in STANDBY and WAKE
# and the ring is parked, so every code is in place two cycles before the launch. N = 15 writes
# DIVIDE on the first edge and the restore on the second, because a change of N clears the valid
# and ready flags.
DIVIDE_RESET = 12
RESTORE_TO_LAUNCH = 5
LAUNCH = 2 + RESTORE_TO_LAUNCH
STANDBY_WRITE = LAUNCH + 5
REFERENCE_STEP = STANDBY_WRITE + 6
WAKE_WRITE = REFERENCE_STEP + 1
WAKE_CYCLES = 30
# locked_n12's start and its frames after the launch. At ss_hot, where a 2% slow ring once ran away,
# it starts 2% slow, and its first frames can miss their injection (capture_range), which costs
# about six frames; at tt and ff_cold it starts 2% fast, so both signs of the step are run. The
# 2% response must come into the pair window and the lock flag then see eight frames.
LOCKED_START = {"ss": "slow"}
LOCKED_START_OTHERWISE = "fast"
LOCKED_CYCLES = {"ss": 24}
LOCKED_CYCLES_OTHERWISE = 16


def locked_start(process):
    return LOCKED_START.get(process, LOCKED_START_OTHERWISE)


def locked_cycles(process):
    return LOCKED_CYCLES.get(process, LOCKED_CYCLES_OTHERWISE)


UNTRIMMED_CYCLES = 10
MODEL_CYCLES = 20

# A wake run from a real standby entry costs 10 to 14 CPU-minutes on transistors, and the six would
# add about 75 to CI's 95, so the specification's two-run form stands in: the wake and
# relock come from the logic around the fitted model (the settling run), and the transistor runs
# are locked_n12, started 2% off at the model's codes, and at tt untrimmed_n12. With
# WHALOCK_TRANSISTOR_WAKE=1 (make loop-wake) the wakes also run on transistors.
TRANSISTOR_WAKE = os.environ.get("WHALOCK_TRANSISTOR_WAKE") == "1"
UNTRIMMED_CORNERS = ("tt",)

# the runs' dividers; the fit is the model bench's, for N = 10 to 15, shared at the corner
DIVIDERS = (12, 15)

# The trim held at each end of its range at lock, at the model's gain code: eldet's null, where its
# decision flips, must leave the gain trial 4 codes of room on either side. At the search's gain code 3
# g is 0.09 at ss_hot and the mux pair would take about 50 frames to settle. CI runs the N of
# NULL_CORNERS; WHALOCK_TRIM_NULL=10,11,... (make trim-null) runs those N at any corner.
NULL_CODES = (0, 31)
NULL_ROOM = 4
NULL_FRAMES = 20
NULL_CORNERS = {"ss_hot": (12, 15)}


def null_dividers(corner_name):
    chosen = os.environ.get("WHALOCK_TRIM_NULL")
    if chosen:
        try:
            dividers = tuple(sorted({int(n) for n in chosen.split(",")}))
        except ValueError:
            raise sim.SimulationError(f"WHALOCK_TRIM_NULL must list N, not {chosen!r}") from None
        if not all(10 <= n <= 15 for n in dividers):
            raise sim.SimulationError(f"WHALOCK_TRIM_NULL lists N outside 10 to 15: {chosen!r}")
        return dividers
    return NULL_CORNERS.get(corner_name, ())


# the model fitted at the corner

def fitted_model():
    """Measurements and parameters at the corner, from the fit that the model bench shares."""
    measurements, cpu, origin = fit.shared_measure_corner(MODEL_DIVIDERS)
    print(f"fit: {'measured here' if cpu else 'read from the fit that ran in ' + origin}")
    if cpu:
        print(f"cpu_s_fit = {sum(cpu.values()):.1f}")
    return measurements, model.fit(measurements)


def model_runs(dividers=DIVIDERS):
    """Tuned bands, kick, starting codes and settling runs of the model fitted at the corner."""
    measurements, parameters = fitted_model()
    tuned = list(measurements["tuned_bands"])
    kick = float(measurements["bias_kick_v"])
    codes = {n: starting_codes(parameters, n, kick) for n in sorted(set(dividers) | set(DIVIDERS))}
    for start in codes.values():
        start["held"] = {code: held_vctrl(parameters, start, code) - kick for code in NULL_CODES}
        start["trim_delay_s"] = parameters.trim_delay_s
        start["eldet_offset_s"] = parameters.eldet_offset_s
    for n, start in codes.items():
        if start["band"] not in tuned:
            raise model.ModelError(f"N = {n} starts in band {start['band']}, which was not tuned whole "
                                   f"(tuned: {tuned})")

    # settling runs of the logic around the model, the same starts as the transistor runs
    start = codes[15]
    settling = {}
    for name, ratio in WAKES:
        # a model that never comes into window cannot park from TRACK, and that leaves no wake to judge
        try:
            settling[name] = closed_loop.wake(parameters, 15, start["band"], start["trim"], start["vctrl"], ratio,
                                              track_cycles=STANDBY_WRITE - LAUNCH, cycles=WAKE_CYCLES,
                                              gain_code=start["gain"])
        except closed_loop.SimulationError as error:
            settling[name] = {"failure": str(error)}
    start = codes[12]
    settling["locked_n12"] = closed_loop.wake(parameters, 12, start["band"], start["trim"],
                                              start["vctrl_" + locked_start(sim.corner()["process"])],
                                              standby=False,
                                              cycles=locked_cycles(sim.corner()["process"]),
                                              gain_code=start["gain"])
    return tuned, kick, codes, settling


def fitted_runs(dividers=DIVIDERS):
    """model_runs for the bench's dividers."""
    return model_runs(dividers)


def held_vctrl(parameters, start, code):
    """Lock voltage with the trim held at code: the natural edge then lands later by the trim's
    shift from the model's own trim code, and the ring runs that much slower."""
    shift = parameters.trim_shift(code) - parameters.trim_shift(start["trim"])
    hertz = start["n"] / (1 / REFERENCE_HZ + shift)
    return model.lock_vctrl(parameters, start["band"], hertz)


def starting_codes(parameters, n, kick=0.0):
    """Band, trim and gain codes of the RTL closed around the fitted plant, and the lock voltage.

    Every run starts with the bias off and vctrl set by .ic, and the bias coming on at the wake
    moves the floating vctrl by the kick, so the .ic levels (ic, ic_slow, ic_fast) are offset by it.
    """
    result = closed_loop.cold_lock(parameters, n)
    band = result["band"]
    if result["lock_cycle"] is None:
        if not result["band_fail"] or result["cal_fail"]:
            raise sim.SimulationError(f"the fitted model does not lock at N = {n}: {result}")
        # A loop that settles outside inwin never leaves PULL, and the timeouts step the band away.
        # The runs then start at the band search's choice and the code that TRIM still reaches,
        # and the model bench's cold lock row carries the failure.
        band = chosen_band(parameters, n)
        print(f"loop bench: the fitted model does not cold-lock at N = {n} ({result}), so the runs start "
              f"at band {band} of the band search and trim {result['trim']}", file=sys.stderr)
    print(f"model_cold_locked_n{n} = {int(result['lock_cycle'] is not None)}")
    locked = model.lock_vctrl(parameters, band, n * REFERENCE_HZ)
    slow = model.lock_vctrl(parameters, band, n * REFERENCE_HZ * (1 - FREQUENCY_ERROR))
    fast = model.lock_vctrl(parameters, band, n * REFERENCE_HZ * (1 + FREQUENCY_ERROR))
    return {"n": n, "band": band, "trim": result["trim"], "gain": result["gain"], "vctrl": locked, "vctrl_slow": slow,
            "vctrl_fast": fast, "ic": locked - kick, "ic_slow": slow - kick, "ic_fast": fast - kick,
            "g": parameters.g(band, locked, REFERENCE_HZ, result["gain"])}


# stimulus

def edge_time(cycle, ratio=1.0, step=None):
    """Time of reference rising edge `cycle` (it may be fractional), the frequency stepped by ratio at edge `step`."""
    period = 1 / REFERENCE_HZ
    if step is None or cycle <= step:
        return cycle * period
    return step * period + (cycle - step) * period / ratio


def reference_source(vdd, ratio=1.0, step=None):
    """Sine through 1 kohm from a crystal oscillator, phase-continuous across a frequency step."""
    if step is None:
        return f"vref ref_src 0 sin({vdd / 2} {vdd / 2} {REFERENCE_HZ:.6g} 0 0 0)\n"
    start = edge_time(step)
    phase = f"({REFERENCE_HZ:.6g} * time + {REFERENCE_HZ * (ratio - 1):.6g} * (time - {start:.6g}) * u(time - {start:.6g}))"
    return f"bref ref_src 0 v = {vdd / 2} + {vdd / 2} * sin(2 * pi * {phase})\n"


def pwl(points):
    return "pwl(" + " ".join(f"{t:.7g} {v:.4g}" for t, v in points) + ")"


def register_sources(writes, vdd, stop, ratio=1.0, step=None):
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
                change = edge_time(cycle - 0.5, ratio, step)
                points += [(change, points[-1][1]), (change + edge, level)]
        points.append((stop, points[-1][1]))
        lines.append(f"v{name} {name} 0 {pwl(points)}")
    return "\n".join(lines) + "\n"


# transistor runs

def launch_cycle(n):
    """Reference cycle at which a run restored at divider n launches the ring."""
    return (1 if n == DIVIDE_RESET else 2) + RESTORE_TO_LAUNCH


def plan_runs(codes, wake_on_transistors, untrimmed=True, locked=LOCKED_CYCLES_OTHERWISE,
              side=LOCKED_START_OTHERWISE, held=()):
    """The corner's transistor runs, each started from a charged restore at the model's codes.

    locked_n12 starts 2% off (slow at the slow process), so that its first frames are the loop's
    response to a 2% step.
    """
    # DIVIDE goes first, because a change of N returns the gain code to its reset value and clears
    # the restore, and at its reset value it is not written, which saves a reference cycle
    def restore(n, band, trim, code):
        writes = ([(DIVIDE, n)] if n != DIVIDE_RESET else []) + [(CONTROL, ENABLE | RESTORE | CHARGED),
                                                                 (BAND, band), (GAIN, code), (TRIM, trim)]
        return [(cycle, address, data) for cycle, (address, data) in enumerate(writes, start=1)]

    def launch(writes):
        return next(cycle for cycle, address, _ in writes if address == CONTROL) + RESTORE_TO_LAUNCH

    runs = []
    if wake_on_transistors:
        for name, ratio in WAKES:
            start = codes[15]
            writes = restore(15, start["band"], start["trim"], start["gain"])
            runs.append({"name": name, "n": 15, "vctrl": start["ic"], "launch": launch(writes),
                         "writes": writes + [(STANDBY_WRITE, CONTROL, ENABLE | STANDBY), (WAKE_WRITE, CONTROL, ENABLE)],
                         "ratio": ratio, "step": REFERENCE_STEP, "wake": WAKE_WRITE,
                         "cycles": WAKE_WRITE + WAKE_CYCLES})

    start = codes[12]
    writes = restore(12, start["band"], start["trim"], start["gain"])
    runs.append({"name": "locked_n12", "n": 12, "vctrl": start["ic_" + side], "writes": writes, "ratio": 1.0,
                 "step": None, "wake": None, "cycles": launch(writes) + locked, "launch": launch(writes)})
    if untrimmed:
        writes = restore(12, start["band"], TRIM_OVERRIDE | TRIM_RESET, start["gain"])
        runs.append({"name": "untrimmed_n12", "n": 12, "vctrl": start["ic"], "writes": writes, "ratio": 1.0,
                     "step": None, "wake": None, "cycles": launch(writes) + UNTRIMMED_CYCLES,
                     "launch": launch(writes)})

    for n in held:
        start = codes[n]
        for code in NULL_CODES:
            writes = restore(n, start["band"], TRIM_OVERRIDE | code, start["gain"])
            runs.append({"name": held_name(n, code), "n": n, "vctrl": start["held"][code], "writes": writes,
                         "ratio": 1.0, "step": None, "wake": None, "cycles": launch(writes) + NULL_FRAMES,
                         "launch": launch(writes), "held": code, "probes": HELD_PROBES})
    for run in runs:
        run["stop"] = edge_time(run["cycles"] + 0.5, run["ratio"], run["step"])
    return runs


def held_name(n, code):
    return f"trim{code:02d}_n{n}"


def parked_cycles(run, wave, vdd):
    """Reference cycles with park high, from the waveform."""
    time = wave["time"]
    high = (wave["v(xw.park)"] > vdd / 2).astype(float)
    seconds = float(np.sum((high[1:] + high[:-1]) / 2 * np.diff(time)))
    return seconds * REFERENCE_HZ


TRIM_PROBES = " ".join(f"v(xw.t{bit})" for bit in range(5))
HELD_PROBES = "v(xw.xcore.d0) v(xw.early)"


FAST_GMIN = fit.FAST_GMIN
# At the fast process the operating point's dynamic and true gmin steppings both fail before
# source stepping converges. Going to source stepping at once gave the same operating point, every
# printed node voltage equal, in 1596 Newton iterations instead of 5634 and 12.7 CPU seconds
# instead of 28.8 (a 0.2 ns copy of locked_n12 at ff_cold), and the whole locked_n12 wrote the
# same waveform file, byte for byte (loop bench at ff_cold, 8590c3a and with this option).
FAST_OPERATING_POINT = {"ff": ".option gminsteps=0\n"}


# Only the probed vectors are kept in memory. Eight copies of locked_n12's deck at tt, cut to
# 200 ns and run at once, took 158 CPU s each with the save and 169 s without it (0.77 against
# 1.13 GB each), and wrote the same waveform file, byte for byte.
def loop_deck(run, vdd, process="tt"):
    step = 1 / (REFERENCE_HZ * run["n"] * STEPS_PER_CYCLE)
    probes = (f"v(clk_out) v(xw.xcore.refb) v(xw.xcore.r0) v(xw.vctrl) v(lock) v(xw.park) "
              f"v(xw.pairwin) v(xw.inwin) v(xw.fast) "
              f"{TRIM_PROBES} {SUPPLY} {run.get('probes', '')}")
    return (
        sim.preamble(f"loop bench: {run['name']}", LEVELS)
        + cosim.logic_subckt(cosim.VVP, vdd)
        # the co-simulated logic sees no reset held from time zero, only an edge
        + f"""
vsupply vdd 0 {vdd}
vrst rst_n 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 15n 0 15.1n {vdd})
"""
        + reference_source(vdd, run["ratio"], run["step"])
        + "rref ref_src ref_in 1k\n"
        + register_sources(run["writes"], vdd, run["stop"], run["ratio"], run["step"])
        + f"""xw ref_in clk_out rst_n reg_we reg_addr0 reg_addr1 reg_addr2
+ reg_wdata0 reg_wdata1 reg_wdata2 reg_wdata3 reg_wdata4 reg_wdata5 reg_wdata6 reg_wdata7
+ lock cal_fail band_fail vdd 0 whalock
cload clk_out 0 150f
{FAST_GMIN.get(process, "")}{FAST_OPERATING_POINT.get(process, "")}* The logic leaves park low at time zero, so the ring's only DC solution is mid-rail. One edge in
* flight gives the operating point a valid start (without it every stepping failed for untrimmed_n12
* at tt, and vctrl's .ic was lost).
.ic v(xw.vctrl)={run['vctrl']:.4f} v(xw.xcore.r0)=0 v(xw.xcore.r1)={vdd} v(xw.xcore.r2)=0 v(xw.xcore.r3)={vdd}
+ v(xw.xcore.r4)=0 v(xw.xcore.d0)={vdd}
.control
save {probes}
set wr_singlescale
set wr_vecnames
tran {step:.3g} {run['stop']:.4g} 0 {step:.3g}
wrdata {run['name']}.txt {probes}
rusage totiter traniter tranpoints accept rejected trantime loadtime
.endc
.end
"""
    )


def run_all(runs, vdd, directory):
    """The corner's runs, at most fit.PROCESSES ngspice processes at once (longest first)."""
    def one(run):
        _, cpu_seconds = sim.run_timed(loop_deck(run, vdd, sim.corner()["process"]), run["name"], directory)
        wave = sim.read_wrdata(directory / f"{run['name']}.txt")
        frames, rises, latency = analyse(run, wave, vdd)
        return {"frames": frames, "rises": rises, "latency": latency, "wave": wave,
                "cpu_seconds": cpu_seconds}

    with concurrent.futures.ThreadPoolExecutor(max_workers=min(len(runs), fit.PROCESSES)) as pool:
        return dict(zip((run["name"] for run in runs), pool.map(one, runs)))


# analysis

def edges(wave, name, vdd, edge):
    return measure.crossings(wave["time"], wave[name], vdd / 2, edge)


def analyse(run, wave, vdd):
    out_rise = edges(wave, "v(clk_out)", vdd, "rise")
    out_fall = edges(wave, "v(clk_out)", vdd, "fall")
    reference = edges(wave, "v(xw.xcore.refb)", vdd, "rise")
    injected = edges(wave, "v(xw.xcore.r0)", vdd, "fall")

    launch = edge_time(run["launch"] - 0.5)
    reference = reference[reference > launch]
    delays = []
    for edge_time_s in reference:
        after = injected[injected > edge_time_s]
        if after.size:
            following = out_fall[out_fall > after[0]]
            if following.size:
                delays.append(following[0] - edge_time_s)
    if not delays:
        raise measure.MeasurementError(f"{run['name']}: no injected edge reached clk_out")
    latency = float(np.median(delays))

    frames = measure.reference_frames(out_rise, out_fall, reference, latency)
    return frames, out_rise, latency


def level_at(wave, name, time, vdd):
    return float(np.interp(time, wave["time"], wave[name])) > vdd / 2


def trim_code_at(wave, time, vdd):
    return sum(level_at(wave, f"v(xw.t{bit})", time, vdd) << bit for bit in range(5))


def lock_flag_errors(frames, wave, n, vdd):
    """Frames that end with the lock flag high while their count or last-cycle error is out of window."""
    locked = measure.locked_frames(frames, n)
    flagged = np.array([level_at(wave, "v(lock)", stop, vdd) for stop in frames.stop])
    return int(np.count_nonzero(flagged & ~locked))


def lock_rise_cycles(run, wave, vdd):
    """Reference cycles from the launch to the lock flag's first rise, None where it never rises."""
    launch = edge_time(run["launch"], run["ratio"], run["step"])
    rises = edges(wave, "v(lock)", vdd, "rise")
    rises = rises[rises > launch]
    return float((rises[0] - launch) * REFERENCE_HZ) if rises.size else None


def parked_at(wave, time, vdd):
    return level_at(wave, "v(xw.park)", time, vdd)


def finite_errors(values, cycles=MODEL_CYCLES):
    values = np.asarray(values, dtype=float)
    return values[np.isfinite(values)][:cycles]


def model_frames(response):
    """Frames of a settling run of the logic around the model, for the lock and relock figures."""
    count = np.asarray(response["count"], dtype=int)
    error = np.asarray(response["error_s"], dtype=float)
    start = np.arange(count.size) / REFERENCE_HZ
    return measure.Frames(start, start + 1 / REFERENCE_HZ, count, error, [], np.full(count.size, np.nan))


def aligned_responses(settled, errors, counts, n, cycles=MODEL_CYCLES, least=12):
    """e[k] of the model's settling run and of the transistor run, frame by frame from the launch.

    A frame that missed its injection, in either, has no e[k], and a decay cannot be read across it,
    so both responses start after the last such frame among the first `cycles`. Returns that frame's
    index and the two responses.
    """
    model_counts = np.asarray(settled["count"], dtype=int)
    launched = np.flatnonzero(model_counts > 0)
    if not launched.size:
        raise model.ModelError("the model's run never launched")
    model_errors = np.asarray(settled["error_s"], dtype=float)[launched[0]:]
    model_counts = model_counts[launched[0]:]
    errors, counts = np.asarray(errors, dtype=float), np.asarray(counts, dtype=int)
    length = min(cycles, model_errors.size, errors.size)
    valid = (np.isfinite(model_errors[:length]) & np.isfinite(errors[:length])
             & (model_counts[:length] == n) & (counts[:length] == n))
    start = int(np.flatnonzero(~valid)[-1]) + 1 if not np.all(valid) else 0
    if length - start < least:
        raise model.ModelError(f"only {length - start} frames from the launch are injected in both runs, "
                               f"from frame {start}")
    return start, model_errors[start:length], errors[start:length]


def response_g(errors, cycles=12):
    """g of a step response, from its frame-to-frame differences, so that the final value, which
    the trim residual leaves off zero, drops out."""
    try:
        errors = finite_errors(errors, cycles=cycles + 1)
    except ValueError:
        raise model.ModelError("a response must be numbers") from None
    if errors.size < 4:
        raise model.ModelError(f"a response of {errors.size} frames is too short for g")
    steps = np.diff(errors)
    return model.decay_g(steps, cycles=steps.size)


def settling_relock(response, n=15):
    """Relock cycles of a settling wake, and the reason when it never relocked.

    A wake that never relocks gets one cycle more than its run, a lower bound that fails the row
    and leaves the other figures to be judged.
    """
    try:
        return measure.relock_cycles(model_frames(response), n, 0), None
    except measure.MeasurementError as error:
        return WAKE_CYCLES + 1, str(error)


def held_pairs(run, result, vdd):
    """Mux pair and eldet's decision at the injections that close the last SETTLED_PERIODS frames."""
    frames, wave = result["frames"], result["wave"]
    if len(frames) < SETTLED_PERIODS:
        raise measure.MeasurementError(f"{run['name']}: only {len(frames)} frames")
    judged = slice(len(frames) - SETTLED_PERIODS, len(frames))
    if np.any(frames.count[judged] != run["n"]):
        raise measure.MeasurementError(f"{run['name']}: a judged frame does not hold {run['n']} cycles")
    closing = frames.stop[judged] - result["latency"]
    pairs = measure.mux_pairs(closing, edges(wave, "v(xw.xcore.r0)", vdd, "fall"),
                              edges(wave, "v(xw.xcore.d0)", vdd, "fall"))
    if not np.all(np.isfinite(pairs)):
        raise measure.MeasurementError(f"{run['name']}: a judged injection has no mux pair")

    # eldet's decision just before the falling reference edge on which the logic registers it
    early = 0
    for edge in closing:
        sample = edge + EARLY_SAMPLE / REFERENCE_HZ
        if sample > wave["time"][-1]:
            raise measure.MeasurementError(f"{run['name']}: the run ends before eldet's last decision")
        early += level_at(wave, "v(xw.early)", sample, vdd)
    half = SETTLED_PERIODS // 2
    drift = abs(pairs[half:].mean() - pairs[:half].mean()) / half
    return pairs, early, drift


NULL_DRIFT = 1e-12
EARLY_SAMPLE = 0.45


def held_report(runs, results, codes, vdd, unmet):
    """eldet's null at each N from the runs held at the ends of the trim, and the gain trial's room."""
    rooms = []
    for n in sorted({run["n"] for run in runs if "held" in run}):
        pairs = {}
        try:
            for code in NULL_CODES:
                run = runs_by_name(runs)[held_name(n, code)]
                values, early, drift = held_pairs(run, results[run["name"]], vdd)
                print(f"mux_pair_ps_{run['name']} = {values.mean() * 1e12:.1f}")
                print(f"mux_pair_drift_ps_{run['name']} = {drift * 1e12:.2f}")
                print(f"early_votes_{run['name']} = {early}")
                if drift > NULL_DRIFT:
                    raise measure.MeasurementError(f"{run['name']}: the mux pair still drifts "
                                                   f"{drift * 1e12:.2f} ps a frame")
                pairs[code] = values.mean()
            start = codes[n]
            null = measure.trim_null_code(pairs[NULL_CODES[0]], pairs[NULL_CODES[1]], start["trim_delay_s"],
                                          -start["eldet_offset_s"], *NULL_CODES)
        except measure.MeasurementError as error:
            unmet.append(f"trim_null_room: {error}")
            continue
        print(f"trim_null_n{n} = {null:.2f}")
        rooms.append(min(null - NULL_CODES[0], NULL_CODES[1] - null))
    if rooms and len(rooms) == len({run["n"] for run in runs if "held" in run}):
        print(f"trim_null_room = {min(rooms):.2f}")


def runs_by_name(runs):
    return {run["name"]: run for run in runs}


def report(runs, results, settling, vdd, codes=None):
    """Print every figure that the runs allow; a figure the loop did not reach is left out, with its reason."""
    unmet = []
    for run in runs:
        result = results[run["name"]]
        frames, wave = result["frames"], result["wave"]
        for index in range(len(frames)):
            label = f"{run['name']}_k{index:02d}"
            print(f"e_ps_{label} = {frames.error[index] * 1e12:.1f}")
            print(f"count_{label} = {frames.count[index]}")
            if frames.cycles[index].size:
                print(f"longest_ps_{label} = {frames.cycles[index].max() * 1e12:.1f}")
        print(f"latency_ps_{run['name']} = {result['latency'] * 1e12:.1f}")
        print(f"op_supply_ma_{run['name']} = {-wave[SUPPLY][0] * 1e3:.3f}")
        print(f"locked_cycles_{run['name']} = {measure.locked_cycles(frames, run['n'])}")
        print(f"lock_flag_errors_{run['name']} = {lock_flag_errors(frames, wave, run['n'], vdd)}")
        print(f"trim_end_{run['name']} = {trim_code_at(wave, wave['time'][-1], vdd)}")
        parked = parked_cycles(run, wave, vdd)
        result["running"] = run["stop"] * REFERENCE_HZ - parked
        print(f"parked_cycles_{run['name']} = {parked:.1f}")
        print(f"cpu_s_{run['name']} = {result['cpu_seconds']:.1f}")
        print(f"cpu_s_per_cycle_{run['name']} = {result['cpu_seconds'] / result['running']:.1f}")

    print(f"op_supply_ma = {max(-result['wave'][SUPPLY][0] for result in results.values()) * 1e3:.3f}")
    judged = [run for run in runs if not run["name"].startswith("untrimmed") and "held" not in run]
    locked = [measure.locked_cycles(results[run["name"]]["frames"], run["n"]) for run in judged]
    print(f"locked_cycles = {measure.worst_locked(locked)}")
    print(f"lock_flag_errors = {sum(lock_flag_errors(results[run['name']]['frames'], results[run['name']]['wave'], run['n'], vdd) for run in judged)}")
    rise = lock_rise_cycles(runs_by_name(runs)["locked_n12"], results["locked_n12"]["wave"], vdd)
    if rise is None:
        unmet.append("lock_flag_cycles: the lock flag never rose in locked_n12")
    else:
        print(f"lock_flag_cycles = {rise:.1f}")
    flags = [index for index, flag in enumerate(settling["locked_n12"].get("lock", [])) if flag]
    if flags:
        print(f"lock_flag_frame_model_locked_n12 = {flags[0]}")
    total_cpu = sum(result["cpu_seconds"] for result in results.values())
    total_running = sum(result["running"] for result in results.values())
    print(f"cpu_s_per_cycle = {total_cpu / total_running:.1f}")

    # wake from a real standby entry, on transistors where they ran, else in the settling run
    relocks, modelled, measured = {}, {}, {}
    for name, _ in WAKES:
        response = settling[name]
        if "failure" in response:
            unmet.append(f"relock of {name} in the model: {response['failure']}")
            continue
        model_relock, error = settling_relock(response)
        if error:
            unmet.append(f"relock of {name} in the model: {error}")
        print(f"relock_cycles_model_{name} = {model_relock}")
        relocks[name] = model_relock
    for run in (run for run in runs if run["wake"]):
        result = results[run["name"]]
        frames, wave = result["frames"], result["wave"]
        wake_time = edge_time(run["wake"], run["ratio"], run["step"])
        step_time = edge_time(run["step"], run["ratio"], run["step"])
        relocks.pop(run["name"], None)
        if "failure" in settling[run["name"]]:
            continue
        if not (parked_at(wave, step_time, vdd) and parked_at(wave, wake_time, vdd)):
            unmet.append(f"{run['name']}: the loop was not parked when the reference stepped")
            continue
        entry = float(np.interp(edge_time(STANDBY_WRITE), wave["time"], wave["v(xw.vctrl)"]))
        parked = float(np.interp(step_time, wave["time"], wave["v(xw.vctrl)"]))
        print(f"standby_vctrl_step_mv_{run['name']} = {(parked - entry) * 1e3:.2f}")
        try:
            wake_index = measure.frame_index(frames, wake_time)
            relocks[run["name"]] = measure.relock_cycles(frames, run["n"], wake_index)
            print(f"relock_cycles_{run['name']} = {relocks[run['name']]}")
            modelled[run["name"]] = finite_errors(settling[run["name"]]["error_s"])
            measured[run["name"]] = finite_errors(frames.error[wake_index:])
        except (measure.MeasurementError, model.ModelError) as error:
            unmet.append(f"{run['name']}: {error}")
    if len(relocks) == len(WAKES):
        print(f"relock_cycles = {measure.worst_relock(list(relocks.values()))}")

    # where the wakes ran on the model, the model meets the transistors on locked_n12's 2% start
    if not any(run["wake"] for run in runs):
        try:
            frames = results["locked_n12"]["frames"]
            start, modelled["locked_n12"], measured["locked_n12"] = aligned_responses(
                settling["locked_n12"], frames.error, frames.count, 12)
            print(f"model_compare_from_frame = {start}")
        except model.ModelError as error:
            unmet.append(f"model_error_pct: {error}")
    expected = {run["name"] for run in runs if run["wake"]} or {"locked_n12"}
    try:
        if set(measured) != expected:
            raise model.ModelError(f"no response of {sorted(expected - set(measured))}")
        cycles = min([MODEL_CYCLES] + [values.size for values in measured.values()])
        print(f"model_error_pct = {model.model_error_pct(modelled, measured, compare_cycles=cycles):.1f}")
    except model.ModelError as error:
        unmet.append(f"model_error_pct: {error}")

    # the g that locked_n12 shows in its own 2% response, beside the model's
    try:
        frames = results["locked_n12"]["frames"]
        _, from_model, from_transistors = aligned_responses(settling["locked_n12"], frames.error, frames.count, 12)
        print(f"g_response_locked_n12 = {response_g(from_transistors):.3f}")
        print(f"g_response_model_locked_n12 = {response_g(from_model):.3f}")
    except model.ModelError as error:
        unmet.append(f"g of locked_n12: {error}")

    # trimmed and untrimmed period excess at N = 12
    for name, figure, limit in (("locked_n12", "period_excess_ps", 50),
                                ("untrimmed_n12", "period_excess_untrimmed_ps", np.inf)):
        if name not in results:
            unmet.append(f"{figure}: no {name} run at this corner")
            continue
        result = results[name]
        try:
            # the locked periods at the end; untrimmed, the last settled periods with the right
            # count, whatever their error, because the error is what that figure shows
            start, finish = measure.locked_span(result["frames"], 12, limit_ps=limit)
            if limit == np.inf:
                start = max(start, float(result["frames"].start[-SETTLED_PERIODS]))
            excess = measure.period_excess(result["rises"], start, finish)
            if name == "untrimmed_n12":
                print(f"{figure} = {excess * 1e12:.2f}")
                continue

            # The row takes the settled periods, the same span as the spur and TIE. The frame that
            # enters the 50 ps window still carries its step response, which is settling, not a
            # period of the locked output; the locked-span figure is printed beside it.
            print(f"period_excess_locked_ps = {excess * 1e12:.2f}")
            shortest = measure.shortest_period(result["rises"], start, finish)
            print(f"shortest_period_ps = {shortest * 1e12:.2f}")
            settled = float(result["frames"].start[-SETTLED_PERIODS])
            if settled < start:
                raise measure.MeasurementError(f"fewer than {SETTLED_PERIODS} locked frames at the end")
            excess = measure.period_excess(result["rises"], settled, finish)
            print(f"{figure} = {excess * 1e12:.2f}")
        except measure.MeasurementError as error:
            unmet.append(f"{figure}: {error}")

    # pattern inside the frame, from the settled output edges
    for run in (run for run in runs if "held" not in run):
        result = results[run["name"]]
        try:
            settled = measure.settled_edges(result["frames"], result["rises"], run["n"], SETTLED_PERIODS)
            spur = measure.reference_spur_dbc(settled, run["n"])
            tie = measure.tie_peak_to_peak(settled)
            deficit = measure.shortest_period_deficit(settled)
            suffix = "" if run["name"] == "locked_n12" else f"_{run['name']}"
            print(f"spur_dbc{suffix} = {spur:.1f}")
            print(f"tie_pp_ps{suffix} = {tie * 1e12:.2f}")
            print(f"shortest_deficit_ps{suffix} = {deficit * 1e12:.2f}")
        except measure.MeasurementError as error:
            unmet.append(f"frame pattern of {run['name']}: {error}")

    result = results["locked_n12"]
    try:
        start, finish = measure.locked_span(result["frames"], 12)
        wave = result["wave"]
        power = measure.average_power(wave["time"], wave[SUPPLY], vdd, start, finish)
        print(f"power_mw = {power * 1e3:.3f}")
    except measure.MeasurementError as error:
        unmet.append(f"power_mw: {error}")

    held_report(runs, results, codes, vdd, unmet)

    for reason in unmet:
        print(f"loop bench: not measured, {reason}", file=sys.stderr)


def main():
    corner = sim.corner()
    vdd = corner["vdd"]
    directory = sim.work_dir()
    if not cosim.VVP.exists():
        raise sim.SimulationError(f"missing compiled logic {cosim.VVP}: run make rtl")

    # the model fitted to this corner's blocks gives every run its codes
    held = null_dividers(corner["name"])
    tuned, kick, codes, settling = fitted_runs(DIVIDERS + held)
    print(f"tuned_band_count = {len(tuned)}")
    print(f"tuned bands: {' '.join(str(band) for band in tuned)}")
    print(f"bias_kick_mv = {kick * 1e3:.2f}")
    for n, start in codes.items():
        print(f"start_band_n{n} = {start['band']}")
        print(f"start_trim_n{n} = {start['trim']}")
        print(f"start_gain_n{n} = {start['gain']}")
        print(f"g_model_lock_n{n} = {start['g']:.3f}")
        print(f"start_vctrl_n{n} = {start['vctrl']:.4f}")

    print(f"transistor_wake = {int(TRANSISTOR_WAKE)}")
    runs = plan_runs(codes, TRANSISTOR_WAKE, corner["name"] in UNTRIMMED_CORNERS, locked_cycles(corner["process"]),
                     locked_start(corner["process"]), held)
    results = run_all(runs, vdd, directory)
    report(runs, results, settling, vdd, codes)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, measure.MeasurementError, model.ModelError,
            closed_loop.SimulationError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
