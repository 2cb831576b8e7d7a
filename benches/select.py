"""Injection on the transistor ring: counter, select, ref_delay and ref_gate across the phase error."""

import resource
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from whalock import measure, sim

# (N, target ring frequency in Hz)
CASES = ((12, 600e6), (15, 750e6))

# Phase of the ring's natural edge after the reference, in ring periods. The slow side is
# swept from T/3 to T/2, where an injection leaves the narrowest pulse.
PHASES = (-0.4, 0.0, 1 / 3, 0.4, 0.5)
VCTRL_MID = 0.9
WINDOW = (0.6, 1.2)
KF_GUESS = 0.3
STEPS_PER_CYCLE = 50
LAUNCH = 1e-9
REFERENCE_PERIODS = 3
# one process: signoff runs the corners and the other benches beside it (whalock.fit.PROCESSES)
WORKERS = 1
CELLS = ("ring", "counter", "select", "ref_gate")


def logic_levels(vdd, n, band):
    """Static logic through kit buffers: bits of one level share a buffer, except band bits that
    the band search alters, which keep their own."""
    lines = [f"vhigh_in high_in 0 {vdd}", "vlow_in low_in 0 0",
             "xbuf_high high_in 0 0 vdd vdd high sky130_fd_sc_hd__buf_2",
             "xbuf_low low_in 0 0 vdd vdd low sky130_fd_sc_hd__buf_2"]
    def level(word, bit):
        return "high" if (word >> bit) & 1 else "low"

    count = " ".join(level(n, bit) for bit in range(4))
    if band is None:
        for bit in range(4):
            lines += [f"vb{bit}_in b{bit}_in 0 0",
                      f"xbuf_b{bit} b{bit}_in 0 0 vdd vdd b{bit} sky130_fd_sc_hd__buf_2"]
        bank = "b0 b1 b2 b3"
    else:
        bank = " ".join(level(band, bit) for bit in range(4))
    return "\n".join(lines), count, bank


def netlist(vdd, n, band, vctrl, ref, park):
    levels, count, bank = logic_levels(vdd, n, band)
    return f"""
vdd vdd 0 {vdd}
{levels}

* reference and park, each through a kit buffer
vref_in ref_in 0 {ref}
xbuf_ref ref_in 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2
vpark_in park_in 0 {park}
xbuf_park park_in 0 0 vdd vdd park sky130_fd_sc_hd__buf_2

* fixed control voltage on the loop capacitor
vvctrl vctrl_in 0 {vctrl}
rvctrl vctrl_in vctrl 1k
xloop vctrl 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
{sim.ICP_LOAD}
* the select decides on ref, the mux and the PFD path see refd
xdelay ref refd vdd 0 ref_delay
xring refd sel selb vctrl high {bank} r0 r1 r2 r3 r4 d0 icp vbp vbn vdd 0 ring
xcount r4 {count} sel tc vdd 0 counter
xselect tc ref refd r4 park sel selb win vdd 0 select
xlast r4 win last vdd 0 last_gate

* PFD reference path at mid trim
xtrim refd ref_t low low low low high vdd 0 trim_delay
xgate ref_t selb refg vdd 0 ref_gate

* stand-ins for the next stages: pfd and lock_window on last and refg, eldet on r0 d0 sel,
* lock_window on selb, out_buffer on r2
xload_last1 last 0 0 vdd vdd load_last1 sky130_fd_sc_hd__inv_1
xload_last2 last 0 0 vdd vdd load_last2 sky130_fd_sc_hd__inv_1
xload_last3 last 0 0 vdd vdd load_last3 sky130_fd_sc_hd__inv_1
xload_refg1 refg 0 0 vdd vdd load_refg1 sky130_fd_sc_hd__inv_1
xload_refg2 refg 0 0 vdd vdd load_refg2 sky130_fd_sc_hd__inv_1
xload_r0 r0 0 0 vdd vdd load_r0 sky130_fd_sc_hd__inv_1
xload_d0 d0 0 0 vdd vdd load_d0 sky130_fd_sc_hd__inv_1
xload_sel sel 0 0 vdd vdd load_sel sky130_fd_sc_hd__inv_1
xload_selb selb 0 0 vdd vdd load_selb sky130_fd_sc_hd__inv_1
xload_r2 r2 0 0 vdd vdd load_r2 sky130_fd_sc_hd__inv_2
.option reltol=1e-3
"""


def control(runs):
    lines = [".control", "set wr_singlescale", "set wr_vecnames"]
    for run in runs:
        lines += run
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def step(period):
    return f"{period / STEPS_PER_CYCLE:.3e}"


# Free-running ring: the reference is held high, so the select never injects


def free_deck(vdd, period, trials):
    ic = (f".ic v(r0)=0 v(r1)={vdd} v(r2)=0 v(r3)={vdd} v(r4)=0 v(d0)=0 "
          f"v(xselect.xlatch.selp)=0 v(xselect.xlatch.seln)={vdd}")
    runs = []
    for name, band, vctrl, stop in trials:
        run = [f"alter vb{bit}_in dc={vdd if (band >> bit) & 1 else 0}" for bit in range(4)]
        run += [f"alter vvctrl dc={vctrl:.4f}",
                f"tran {step(period)} {stop:.4e} 0 {step(period)}",
                f"wrdata {name}.txt v(r4)"]
        runs.append(run)
    # N only reaches the counter, which cannot inject with ref held high
    return (sim.preamble("Whalock select bench, free-running ring", CELLS)
            + netlist(vdd, CASES[0][0], None, VCTRL_MID, vdd, 0) + ic + "\n" + control(runs))


def free_period(path, vdd):
    wave = sim.read_wrdata(path)
    edges = measure.crossings(wave["time"], wave["v(r4)"], vdd / 2, "rise")[3:]
    if edges.size < 4:
        raise sim.SimulationError(f"{path.name}: the ring did not run")
    return (edges[-1] - edges[0]) / (edges.size - 1)


def secant_vctrl(vctrl_a, frequency_a, vctrl_b, frequency_b, target):
    """Next vctrl for the target, with log frequency taken as linear in vctrl between two points."""
    slope = (np.log(frequency_b) - np.log(frequency_a)) / (vctrl_b - vctrl_a)
    if not np.isfinite(slope) or slope <= 0:
        raise sim.SimulationError("the ring does not speed up with vctrl")
    return float(np.clip(vctrl_b + (np.log(target) - np.log(frequency_b)) / slope, *WINDOW))


def calibrate(vdd, directory):
    """Band from the ring period at the two ends of the bank, then vctrl along the tuning slope.

    The period is close to linear in the band code, because the bank adds equal steps of capacitance.
    Where the first guess lands more than 5% off (slow and cold tunes three times steeper than the
    guess), one secant step from the band's modelled point corrects it.
    """
    shortest = 1 / max(target for _, target in CASES)
    # band 15 runs near 4 ns at ss and -40 C, so its run holds ten periods there
    ends = [("free_b00", 0, VCTRL_MID, 10 * shortest), ("free_b15", 15, VCTRL_MID, 40e-9)]
    sim.run(free_deck(vdd, shortest, ends), "free_bands")
    fast = free_period(directory / "free_b00.txt", vdd)
    slow = free_period(directory / "free_b15.txt", vdd)

    trial, model = {}, {}
    for n, target in CASES:
        band = int(np.clip(np.floor(15 * (1 / target - fast) / (slow - fast)), 0, 15))
        model[n] = fast + band * (slow - fast) / 15
        trial[n] = (band, float(np.clip(VCTRL_MID + (target * model[n] - 1) / KF_GUESS, *WINDOW)))

    # The sweep is in ring periods, so the measured period counts, not the exact target.
    runs = [(f"free_n{n}", *trial[n], 20 / target) for n, target in CASES]
    sim.run(free_deck(vdd, shortest, runs), "free_cases")
    best, retry = {}, []
    for n, target in CASES:
        period = free_period(directory / f"free_n{n}.txt", vdd)
        best[n] = (*trial[n], period)
        if abs(target * period - 1) > 0.05:
            band, vctrl = trial[n]
            retry.append((n, band, secant_vctrl(VCTRL_MID, 1 / model[n], vctrl, 1 / period, target)))
    if retry:
        runs = [(f"free_n{n}_again", band, vctrl, 20 / dict(CASES)[n]) for n, band, vctrl in retry]
        sim.run(free_deck(vdd, shortest, runs), "free_again")
        for n, band, vctrl in retry:
            best[n] = (band, vctrl, free_period(directory / f"free_n{n}_again.txt", vdd))
    return best


# Injection: start parked on the reference, release park while ref is low, launch on its next rise


def phase_label(phase, period):
    # signoff reads no minus sign inside a figure name, so an early ring is marked with m
    picoseconds = round(1e12 * phase * period)
    return f"m{-picoseconds}" if picoseconds < 0 else f"{picoseconds}"


def inject_deck(vdd, n, band, vctrl, period, runs):
    ic = f".ic v(r0)={vdd} v(r1)=0 v(r2)={vdd} v(r3)=0 v(r4)={vdd} v(d0)=0"
    park = f"PULSE({vdd} 0 {LAUNCH / 3:.3e} 60p 60p 1 2)"
    lines = []
    for name, tref, stop in runs:
        pulse = f"0 {vdd} {LAUNCH:.3e} 60p 60p {tref / 2 - 60e-12:.4e} {tref:.5e}"
        lines.append([f"alter @vref_in[pulse] = [ {pulse} ]",
                      f"tran {step(period)} {stop:.4e} 0 {step(period)}",
                      f"wrdata {name}.txt v(r0) v(r2) v(r4) v(ref) v(sel) v(tc) v(refg)"])
    ref = f"PULSE(0 {vdd} {LAUNCH:.3e} 60p 60p 10n 20n)"
    return (sim.preamble("Whalock select bench, injection across the phase error", CELLS)
            + netlist(vdd, n, band, vctrl, ref, park) + ic + "\n" + control(lines))


def frame_checks(launches, rises, gate_rises, n, tref, last_end):
    """Counts and reference-gate edges for each frame, the first one from park included.

    A frame runs from one launch (sel falling) to the next. It is right with exactly n ring
    rises in one reference period, or, for a clean miss, more than n and at most 2n rises in
    two periods. Gate edges are counted half a period late, so each window holds exactly one
    trimmed reference edge of the frame, which the gate must pass.
    """
    launches = measure.edge_times(launches, "launches", least=2)
    rises = measure.edge_times(rises, "ring rises", least=1)
    gate_rises = np.asarray(gate_rises, dtype=float)
    if gate_rises.ndim != 1 or not np.all(np.isfinite(gate_rises)):
        raise measure.MeasurementError("gate rises are not a list of times")
    if not tref > 0:
        raise measure.MeasurementError("the reference period must be positive")

    frames = []
    for begin, end in zip(launches[:-1], launches[1:]):
        if end + tref / 2 > last_end:
            break
        count = int(np.count_nonzero((rises > begin) & (rises <= end)))
        periods = int(round((end - begin) / tref))
        right = (periods == 1 and count == n) or (periods == 2 and n < count <= 2 * n)
        gates = int(np.count_nonzero((gate_rises > begin + tref / 2) & (gate_rises <= end + tref / 2)))
        frames.append({"begin": begin, "end": end, "count": count, "periods": periods,
                       "right": right, "gates": gates})
    if not frames:
        raise measure.MeasurementError("no whole frame after the first launch")
    return frames


def analyse(path, vdd, n, tref, stop):
    wave = sim.read_wrdata(path)
    time = wave["time"]

    def edges(name, kind):
        return measure.crossings(time, wave[f"v({name})"], vdd / 2, kind)

    launches = edges("sel", "fall")
    launches = launches[launches > LAUNCH / 2]
    frames = frame_checks(launches, edges("r4", "rise"), edges("refg", "rise"), n, tref, stop)

    narrowest = np.inf
    for frame in frames:
        span = (time >= frame["begin"]) & (time < frame["end"])
        frame["runts"] = 0
        for node in ("r0", "r2"):
            widths, runts = measure.pulses(time[span], wave[f"v({node})"][span], vdd)
            frame["runts"] += runts
            if widths.size:
                narrowest = min(narrowest, widths.min())
    return frames, narrowest


def run_case(vdd, n, band, vctrl, period, directory):
    runs, plans = [], {}
    for phase in PHASES:
        tref = n * period - phase * period
        stop = LAUNCH + (REFERENCE_PERIODS + 0.6) * tref
        name = f"inject_n{n}_p{phase_label(phase, period)}"
        runs.append((name, tref, stop))
        plans[phase] = (name, tref, stop)
    cpu = sim.run_timed(inject_deck(vdd, n, band, vctrl, period, runs), f"inject_n{n}")[1]
    results = {phase: analyse(directory / f"{name}.txt", vdd, n, tref, stop)
               for phase, (name, tref, stop) in plans.items()}
    return results, cpu


def main():
    vdd = sim.corner()["vdd"]
    directory = sim.work_dir()
    settings = calibrate(vdd, directory)

    def one(case):
        n, _ = case
        return run_case(vdd, n, *settings[n], directory)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        outcomes = dict(zip((n for n, _ in CASES), pool.map(one, CASES)))

    lines, every, narrowest = [], [], np.inf
    for n, _ in CASES:
        band, vctrl, period = settings[n]
        lines += [(f"band_n{n}", f"{band}"), (f"vctrl_n{n}_v", f"{vctrl:.3f}"),
                  (f"ring_mhz_n{n}", f"{1e-6 / period:.1f}")]
        results, _ = outcomes[n]
        for phase in PHASES:
            frames, pulse = results[phase]
            label = phase_label(phase, period)
            counts = [frame["count"] for frame in frames]
            lines.append((f"edges_n{n}_p{label}", f"{max(counts)}"))
            lines.append((f"misses_n{n}_p{label}", f"{sum(frame['periods'] == 2 for frame in frames)}"))
            every += frames
            narrowest = min(narrowest, pulse)

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    summary = [
        ("frames", f"{len(every)}"),
        ("count_errors", f"{sum(not frame['right'] for frame in every)}"),
        ("runt_frames", f"{sum(frame['runts'] > 0 for frame in every)}"),
        ("gate_errors", f"{sum(frame['gates'] != 1 for frame in every)}"),
        ("edges_per_frame_min", f"{min(frame['count'] for frame in every)}"),
        ("edges_per_frame_max", f"{max(frame['count'] for frame in every)}"),
        ("narrowest_pulse_ps", f"{1e12 * narrowest:.0f}"),
        ("cpu_s", f"{children.ru_utime + children.ru_stime:.0f}"),
    ]
    for name, value in summary + lines:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sim.SimulationError, measure.MeasurementError) as error:
        print(f"select bench failed: {error}", file=sys.stderr)
        sys.exit(1)
