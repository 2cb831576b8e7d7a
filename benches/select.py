"""Injection on the transistor ring: counter, select and last_gate across the reference phase error."""

import sys

import numpy as np

from whalock import measure, sim

# (N, target ring frequency in Hz)
CASES = ((12, 600e6), (15, 750e6))
PHASES = np.linspace(-0.5, 0.5, 7)
VCTRL_MID = 0.9
KF_GUESS = 0.3
STEPS_PER_CYCLE = 50
LAUNCH = 1e-9
SKIP_FRAMES = 2
CELLS = ("ring", "counter", "select")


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
vicp vdd icp_top 0
xpump_diode icp icp icp_top vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 m=1

xring ref sel selb vctrl high {bank} r0 r1 r2 r3 r4 d0 icp vbp vbn vdd 0 ring
xcount r4 {count} sel tc vdd 0 counter
xselect tc ref r4 park sel selb win vdd 0 select
xlast r4 win last vdd 0 last_gate

* stand-ins for the next stages: pfd and lock_window on last, eldet on r0 d0 sel,
* lock_window on selb, trim_delay on ref, out_buffer on r2
xload_last1 last 0 0 vdd vdd load_last1 sky130_fd_sc_hd__inv_1
xload_last2 last 0 0 vdd vdd load_last2 sky130_fd_sc_hd__inv_1
xload_last3 last 0 0 vdd vdd load_last3 sky130_fd_sc_hd__inv_1
xload_r0 r0 0 0 vdd vdd load_r0 sky130_fd_sc_hd__inv_1
xload_d0 d0 0 0 vdd vdd load_d0 sky130_fd_sc_hd__inv_1
xload_sel sel 0 0 vdd vdd load_sel sky130_fd_sc_hd__inv_1
xload_selb selb 0 0 vdd vdd load_selb sky130_fd_sc_hd__inv_1
xload_ref ref 0 0 vdd vdd load_ref sky130_fd_sc_hd__inv_1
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


def calibrate(vdd, directory):
    """Band from the ring period at the two ends of the bank, then vctrl along the tuning slope.

    The period is close to linear in the band code, because the bank adds equal steps of capacitance.
    """
    shortest = 1 / max(target for _, target in CASES)
    ends = [("free_b00", 0, VCTRL_MID, 10 * shortest), ("free_b15", 15, VCTRL_MID, 25e-9)]
    sim.run(free_deck(vdd, shortest, ends), "free_bands")
    fast = free_period(directory / "free_b00.txt", vdd)
    slow = free_period(directory / "free_b15.txt", vdd)

    trial, best = {}, {}
    for n, target in CASES:
        band = int(np.clip(np.floor(15 * (1 / target - fast) / (slow - fast)), 0, 15))
        model = fast + band * (slow - fast) / 15
        trial[n] = (band, float(np.clip(VCTRL_MID + (target * model - 1) / KF_GUESS, 0.5, 1.3)))

    # the first pass lands near the target and the second corrects along the measured slope
    for attempt in range(2):
        runs = [(f"free_n{n}_{attempt}", *trial[n], 11 / target) for n, target in CASES]
        sim.run(free_deck(vdd, shortest, runs), f"free_{attempt}")
        for n, target in CASES:
            period = free_period(directory / f"free_n{n}_{attempt}.txt", vdd)
            if n not in best or abs(target * period - 1) < abs(target * best[n][2] - 1):
                best[n] = (*trial[n], period)
            band, vctrl = trial[n]
            trial[n] = (band, float(np.clip(vctrl + (target * period - 1) / KF_GUESS, 0.5, 1.3)))
        if all(abs(target * best[n][2] - 1) < 0.005 for n, target in CASES):
            break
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
                      f"wrdata {name}.txt v(r0) v(r4) v(ref) v(sel) v(selb) v(tc) v(last)"])
    ref = f"PULSE(0 {vdd} {LAUNCH:.3e} 60p 60p 10n 20n)"
    return (sim.preamble("Whalock select bench, injection across the phase error", CELLS)
            + netlist(vdd, n, band, vctrl, ref, park) + ic + "\n" + control(lines))


def pulses(time, wave, vdd, start):
    """Widths between mid-rail crossings, and runts: swings past mid-rail that return to the same rail."""
    keep = time > start
    rise = measure.crossings(time[keep], wave[keep], vdd / 2, "rise")
    fall = measure.crossings(time[keep], wave[keep], vdd / 2, "fall")
    widths = np.diff(np.sort(np.concatenate([rise, fall])))

    runts = 0
    rail, crossed = None, False
    for value in wave[keep]:
        band = "low" if value < 0.2 * vdd else "high" if value > 0.8 * vdd else None
        if band:
            runts += band == rail and crossed
            rail, crossed = band, False
        elif rail and (value > vdd / 2) == (rail == "low"):
            crossed = True
    return widths, runts


def last_before(times, moment):
    earlier = times[times < moment]
    return earlier[-1] if earlier.size else None


def first_after(times, moment):
    later = times[times > moment]
    return later[0] if later.size else None


def analyse(path, vdd, n, period):
    """Frame figures after the first two frames, or None when the run holds no such frame."""
    wave = sim.read_wrdata(path)
    time = wave["time"]
    edge = {}
    for name in ("r4", "ref", "sel", "selb", "tc"):
        for kind in ("rise", "fall"):
            edge[name, kind] = measure.crossings(time, wave[f"v({name})"], vdd / 2, kind)
    launches = edge["sel", "fall"][edge["sel", "fall"] > LAUNCH / 2]
    if launches.size < SKIP_FRAMES + 2:
        return None

    result = {"edges": [], "phase": [], "tc_delay": [], "set_margin": [], "reset_margin": []}
    for begin, end in zip(launches[SKIP_FRAMES:-1], launches[SKIP_FRAMES + 1:]):
        rises = edge["r4", "rise"][(edge["r4", "rise"] > begin) & (edge["r4", "rise"] <= end)]
        result["edges"].append(rises.size)
        if rises.size != n:
            continue

        # natural edge against the reference edge that injected; a stalled frame has no such pair
        injected = last_before(edge["ref", "rise"], end)
        if abs(rises[-1] - injected) < period:
            result["phase"].append(rises[-1] - injected)

        tc = first_after(edge["tc", "rise"], begin)
        if tc is not None and tc < end:
            result["tc_delay"].append(tc - last_before(edge["r4", "rise"], tc))

        # the mux has switched once both sel and selb crossed mid-rail, and must have done so
        # before either of its inputs leaves the level they share
        sel_up = last_before(edge["sel", "rise"], end)
        selb_down = first_after(edge["selb", "fall"], sel_up - 0.5e-9)
        opened = max(last_before(edge["ref", "fall"], sel_up), last_before(edge["r4", "fall"], sel_up))
        closed = min(first_after(edge["ref", "rise"], opened), first_after(edge["r4", "rise"], opened))
        result["set_margin"].append(closed - max(sel_up, selb_down))

        selb_up = first_after(edge["selb", "rise"], end - 0.5e-9)
        opened = max(injected, rises[-1])
        closed = first_after(edge["r4", "fall"], opened)
        result["reset_margin"].append(closed - max(end, selb_up))

    widths, runts = pulses(time, wave["v(r0)"], vdd, launches[0])
    result["narrowest"], result["runts"] = widths.min(), runts
    return result


def stop_time(tref, period, phase, frames):
    # the frame after the last one counted ends at the natural edge when the ring is slow
    return LAUNCH + frames * tref + max(phase, 0) * period + period


def sweep(vdd, n, band, vctrl, period, directory):
    """Injection runs over the phase error; a clean miss makes frames two reference periods
    long, so points without a counted frame are run again for twice as many periods."""
    results = {}
    frames = SKIP_FRAMES + 1
    pending = list(PHASES)
    for attempt in range(2):
        runs = []
        for phase in pending:
            tref = n * period - phase * period
            name = f"inject_n{n}_p{phase_label(phase, period)}"
            runs.append((name, tref, stop_time(tref, period, phase, frames)))
        sim.run(inject_deck(vdd, n, band, vctrl, period, runs), f"inject_n{n}_{attempt}")
        for phase in list(pending):
            result = analyse(directory / f"inject_n{n}_p{phase_label(phase, period)}.txt", vdd, n, period)
            if result is not None:
                results[phase] = result
                pending.remove(phase)
        if not pending:
            return results
        frames *= 2
    missing = ", ".join(phase_label(phase, period) for phase in pending)
    raise sim.SimulationError(f"N = {n}: no frame after the first two at p = {missing} ps")


def main():
    vdd = sim.corner()["vdd"]
    directory = sim.work_dir()
    settings = calibrate(vdd, directory)

    every, lines = [], []
    for n, _ in CASES:
        band, vctrl, period = settings[n]
        lines += [(f"band_n{n}", f"{band}"), (f"vctrl_n{n}_v", f"{vctrl:.3f}"),
                  (f"ring_mhz_n{n}", f"{1e-6 / period:.1f}")]
        results = sweep(vdd, n, band, vctrl, period, directory)
        for phase in PHASES:
            result = results[phase]
            label = phase_label(phase, period)
            lines.append((f"edges_n{n}_p{label}", f"{max(result['edges'])}"))
            if result["phase"]:
                lines.append((f"phase_n{n}_p{label}_ps", f"{1e12 * np.mean(result['phase']):.0f}"))
        every += results.values()

    def pooled(key):
        values = [value for result in every for value in result[key]]
        if not values:
            raise sim.SimulationError(f"no frame to take {key} from")
        return np.asarray(values)

    summary = [
        ("edges_per_frame_min", f"{pooled('edges').min()}"),
        ("edges_per_frame_max", f"{pooled('edges').max()}"),
        ("narrowest_pulse_ps", f"{1e12 * min(result['narrowest'] for result in every):.0f}"),
        ("r0_runts", f"{sum(result['runts'] for result in every)}"),
        ("tc_delay_ps_max", f"{1e12 * pooled('tc_delay').max():.0f}"),
        ("select_set_margin_ps_min", f"{1e12 * pooled('set_margin').min():.0f}"),
        ("select_reset_margin_ps_min", f"{1e12 * pooled('reset_margin').min():.0f}"),
    ]
    for name, value in summary + lines:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
