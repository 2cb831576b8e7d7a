"""Block runs at one corner and the model parameters fitted to them."""

import concurrent.futures
import dataclasses
import fcntl
import hashlib
import os
import pathlib
import pickle

import numpy as np

from whalock import gain, measure, model, sim

TUNING_V = (0.6, 0.65, 0.75, 0.9, 1.05, 1.15, 1.2)
PUMP_V = tuple(np.round(np.arange(0.2, 1.651, 0.05), 3))
CAPACITANCE_V = 0.9
SKEW_BAND = 8
SKEW_V = 0.9
STEP_BAND = 8
STEP_V = (0.85, 0.95)
STEP_TIME = 70e-9
TRIM_LOAD = "W=2 L=2"
SKIP_CYCLES = 1
MIN_CYCLES = 4
RING_LEVELS = ("ring", "select")

# ngspice runs at once in the loop bench, whose fit and transistor runs set CI's wall time. The
# other benches run one at a time, because signoff already runs a job for every bench and corner
# at once, and a machine with more processes than cores charges each one more CPU time (a lock
# window deck: 24.5 CPU seconds alone, 30 to 34 with sixteen processes on the eight cores).
PROCESSES = int(os.environ.get("WHALOCK_PROCESSES", "2"))


def ring_netlist(vdd, en=None, vctrl="0.9"):
    """The ring with the loads it has in the core, the mux held on the ring."""
    en = en or str(vdd)
    return f"""
vring vdd_ring 0 {vdd}
vlogic vdd 0 {vdd}

* logic levels through the kit buffer
vsel_in sel_in 0 0
vselb_in selb_in 0 {vdd}
vref_in ref_in 0 {vdd}
ven_in en_in 0 {en}
vb0_in b0_in 0 0
vb1_in b1_in 0 0
vb2_in b2_in 0 0
vb3_in b3_in 0 0
xbuf_sel sel_in 0 0 vdd vdd sel sky130_fd_sc_hd__buf_2
xbuf_selb selb_in 0 0 vdd vdd selb sky130_fd_sc_hd__buf_2
xbuf_ref ref_in 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2
xbuf_en en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xbuf_b0 b0_in 0 0 vdd vdd b0 sky130_fd_sc_hd__buf_2
xbuf_b1 b1_in 0 0 vdd vdd b1 sky130_fd_sc_hd__buf_2
xbuf_b2 b2_in 0 0 vdd vdd b2 sky130_fd_sc_hd__buf_2
xbuf_b3 b3_in 0 0 vdd vdd b3 sky130_fd_sc_hd__buf_2

* vctrl straight from a source, the pump side of icp as a diode
vvctrl vctrl 0 {vctrl}
{sim.ICP_LOAD}
xring ref sel selb vctrl en b0 b1 b2 b3 r0 r1 r2 r3 r4 d0 icp vbp vbn vdd_ring 0 ring

* loads on r4, r2, r0 and d0 as in the core. The counter's clock input stage stands for the
* counter, and a select_inv for out_buffer's first stage: the whole counter and out_buffer with
* its 150 fF load move the frequency by about 0.1% and make every run three to seven times longer.
vlow_in low_in 0 0
xbuf_low low_in 0 0 vdd vdd low sky130_fd_sc_hd__buf_2
xcount r4 count_clock vdd 0 select_inv
xselect low ref ref r4 low sel_load selb_load win_load vdd 0 select
xlast r4 low last vdd 0 last_gate
xeldet r0 d0 low early vdd 0 eldet
xout r2 out_stage vdd 0 select_inv

.ic v(r0)=0 v(r1)={vdd} v(r2)=0 v(r3)={vdd} v(r4)=0 v(d0)=0
.option reltol=1e-3
"""


def band_bits(band, vdd):
    return [f"alter vb{bit}_in dc={vdd if (band >> bit) & 1 else 0}" for bit in range(4)]


def run_name(band, volts):
    return f"tune_b{band:02d}_v{volts:.2f}".replace(".", "p")


# the slow process runs about 1.45 times longer for the same count of cycles
PROCESS_SLOWDOWN = {"ss": 1.45, "tt": 1.0, "ff": 0.85}


def tuning_stop(band, process="tt", volts=0.6):
    # The slow bands need longer for the same count of cycles. At 0.9 V the ring runs about 1.5
    # times faster than at 0.6 V, so that run is cut to three quarters and still holds a spare
    # cycle. The end points keep their whole run, because kf at 1.2 V comes from the 50 mV to
    # 1.15 V and moves by percents with a cycle less.
    shorter = 0.75 if abs(volts - 0.9) < 1e-6 else 1.0
    return PROCESS_SLOWDOWN.get(process, 1.45) * (10 + 1.5 * band) * 1e-9 * shorter


# Ring cycles measured after the skipped one in a run inside the table
MIDDLE_CYCLES = 6


def middle_stop(search_hz, volts, speedup):
    """Length of a run at a voltage between the search voltage and the top two, from the band's
    own frequency at the search voltage and the skew band's speed-up from there to SKEW_V.

    The tuning curve bends over as vctrl rises, so the straight line to the skew band's point
    bounds the speed-up from below, and above SKEW_V the ring is at least that fast. The run holds
    MIDDLE_CYCLES after the skipped one, the first edge and a spare cycle.
    """
    if not (search_hz > 0 and speedup >= 1 and SEARCH_V < volts):
        raise sim.SimulationError(f"no run length at {volts} V from {search_hz} Hz and a speed-up of {speedup}")
    share = min(1.0, (volts - SEARCH_V) / (SKEW_V - SEARCH_V))
    return (SKIP_CYCLES + MIDDLE_CYCLES + 2.5) / (search_hz * (1 + (speedup - 1) * share))


def run_stops(runs, process, search_hz=None, speedup=None):
    """Stop time of each (band, volts) run: the two voltages at either end of the table, the search
    voltage and the skew run by tuning_stop, the others by middle_stop."""
    stops = {}
    for band, volts in runs:
        if volts in TUNING_V[:2] + TUNING_V[-2:] or (band, volts) == (SKEW_BAND, SKEW_V):
            stops[band, volts] = tuning_stop(band, process, volts)
        elif search_hz is None:
            raise sim.SimulationError(f"the run of band {band} at {volts} V needs the search frequencies")
        else:
            stops[band, volts] = middle_stop(search_hz[band], volts, speedup)
    return stops


def tuning_step(band):
    # about 50 steps a cycle at tt, the bank's capacitance growing by about 8% a code
    return 20e-12 * (1 + 0.08 * band)


def tuning_deck(runs, vdd, stops):
    """One deck for the (band, volts) runs in their order, each to its stop time."""
    lines = [".control", "set wr_singlescale", "set wr_vecnames"]
    last = None
    for band, volts in runs:
        if band != last:
            lines += band_bits(band, vdd)
            last = band
        step = f"{tuning_step(band) * 1e12:.0f}p"
        lines += [f"alter vvctrl dc={volts}",
                  f"tran {step} {stops[band, volts]:.3e} 0 {step}",
                  f"wrdata {run_name(band, volts)}.txt v(r4) v(r0) v(d0) i(vring)",
                  "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return sim.preamble("Whalock model fit: ring tuning", RING_LEVELS) + ring_netlist(vdd) + "\n".join(lines) + "\n"


def ring_frequency(path, vdd):
    wave = sim.read_wrdata(path)
    rises = measure.crossings(wave["time"], wave["v(r4)"], vdd / 2, "rise")[SKIP_CYCLES:]
    if rises.size < MIN_CYCLES + 1:
        raise sim.SimulationError(f"{path.name}: only {rises.size} ring cycles after start-up")
    return (rises.size - 1) / (rises[-1] - rises[0]), wave


def mux_skew(wave, vdd):
    """Mean d0 minus r0 over the falling edges of a free-running ring."""
    time = wave["time"]
    ring = measure.crossings(time, wave["v(r0)"], vdd / 2, "fall")[SKIP_CYCLES:]
    dummy = measure.crossings(time, wave["v(d0)"], vdd / 2, "fall")
    if ring.size < 3 or dummy.size < 3:
        raise sim.SimulationError("too few r0 and d0 edges for the mux skew")
    nearest = dummy[np.argmin(np.abs(dummy[None, :] - ring[:, None]), axis=1)]
    skew = nearest - ring
    paired = np.abs(skew) < 0.25 * np.min(np.diff(ring))
    if np.count_nonzero(paired) < ring.size - 1:
        raise sim.SimulationError("r0 and d0 edges do not pair up")
    return float(np.mean(skew[paired]))


def tuning_groups(runs, groups=4):
    # a few runs a deck, dealt in turn, so that the decks share the processes evenly with the other runs
    runs = list(runs)
    return [runs[start::groups] for start in range(min(groups, len(runs)))]


def run_tuning(runs, vdd, directory, name, stops):
    return sim.run_timed(tuning_deck(runs, vdd, stops), name, directory)[1]


# Tuning in two steps. Every band runs at the search voltage, where the band search compares, and
# the mux skew's band at its voltage. The bands that N = 10 to 15 (or the bench's own N) settle in,
# with a band either side for a PULL timeout's step, then run at the other voltages: at tt that is
# 8 of the 16 bands, and the tuning costs about half of every band at every voltage.

SEARCH_V = model.SEARCH_V
if SEARCH_V not in TUNING_V:
    raise ValueError("the search voltage must be one of the tuning voltages")
DIVIDERS = tuple(range(10, 16))
REFERENCE_HZ = 50e6


def search_runs():
    return [(band, SEARCH_V) for band in range(model.BANDS)] + [(SKEW_BAND, SKEW_V)]


def tuned_bands(search_hz, dividers=DIVIDERS, spare=1):
    """Bands to tune whole: for each N the fastest band not faster than N times the reference at
    the search voltage, as the band search keeps it, and `spare` bands either side."""
    search_hz = np.asarray(search_hz, dtype=float)
    if search_hz.shape != (model.BANDS,) or not np.all(np.isfinite(search_hz)) or np.any(search_hz <= 0):
        raise sim.SimulationError("the search-voltage frequency of every band is needed")
    chosen = set()
    for n in dividers:
        slow_enough = np.flatnonzero(search_hz <= n * REFERENCE_HZ)
        band = int(slow_enough[0]) if slow_enough.size else model.BANDS - 1
        chosen.update(range(max(0, band - spare), min(model.BANDS, band + spare + 1)))
    return sorted(chosen)


def whole_table(rows, search_hz):
    """The tuning table with every band: tuned bands as measured, each other band the curve of the
    nearest tuned band scaled to its own frequency at the search voltage (nearer the fast end on a tie).

    Only the search reads those bands, at the search voltage, where they are measured."""
    if not rows:
        raise sim.SimulationError("no band was tuned whole")
    column = TUNING_V.index(SEARCH_V)
    table = np.empty((model.BANDS, len(TUNING_V)))
    tuned = sorted(rows)
    for band in range(model.BANDS):
        if band in rows:
            table[band] = rows[band]
        else:
            nearest = min(tuned, key=lambda other: (abs(other - band), other))
            table[band] = np.asarray(rows[nearest]) * search_hz[band] / rows[nearest][column]
    return table


def read_tuning(vdd, directory, runs):
    """Frequency of each (band, volts) run, the mux skew and the largest starting supply current."""
    frequency, skew, supply = {}, None, 0.0
    for band, volts in runs:
        frequency[band, volts], wave = ring_frequency(directory / f"{run_name(band, volts)}.txt", vdd)
        supply = max(supply, abs(float(wave["i(vring)"][0])))
        if band == SKEW_BAND and volts == SKEW_V:
            skew = mux_skew(wave, vdd)
    if skew is None:
        raise sim.SimulationError(f"the mux skew needs band {SKEW_BAND} at {SKEW_V} V")
    return frequency, skew, supply


# pump current and loop capacitance

def gain_inputs(code):
    """g0 to g3 of the pump for a gain code, on the decks' high and low nodes."""
    if not 0 <= code < gain.GAIN_CODES:
        raise sim.SimulationError(f"gain code {code} is outside 0 to {gain.GAIN_CODES - 1}")
    return " ".join("high" if (code >> bit) & 1 else "low" for bit in range(4))


RESET_GAIN = gain_inputs(gain.GAIN_RESET)

def pump_deck(vdd):
    """Up and down current of the pump fed by its own vtoi, with vctrl swept on both."""
    lines = [f"vdd vdd 0 {vdd}", "vc vc 0 0.9",
             f"vhigh_in high_in 0 {vdd}", "vlow_in low_in 0 0",
             "xbuf_high high_in 0 0 vdd vdd high sky130_fd_sc_hd__buf_2",
             "xbuf_low low_in 0 0 vdd vdd low sky130_fd_sc_hd__buf_2"]
    for name, inputs in (("up", "high low low high"), ("dn", "low high high low")):
        lines += [f"xbias_{name} vc high vbp_{name} vbn_{name} icp_{name} vdd 0 vtoi",
                  f"xpump_{name} {inputs} icp_{name} high low {RESET_GAIN} out_{name} vdd 0 charge_pump",
                  f"vm_{name} vc out_{name} 0"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"dc vc {PUMP_V[0]} {PUMP_V[-1] + 1e-6} 0.05",
              "wrdata pump.txt i(vm_up) i(vm_dn)",
              "quit", ".endc", ".end"]
    return sim.preamble("Whalock model fit: pump current", ("ring",)) + "\n".join(lines) + "\n"


def capacitance_deck(vdd):
    """Small-signal capacitance of the vctrl node: loop_cap, the idle pump and vtoi's input."""
    return sim.preamble("Whalock model fit: loop capacitance", ()) + f"""
vdd vdd 0 {vdd}
vc vctrl 0 dc {CAPACITANCE_V} ac 1
vhigh_in high_in 0 {vdd}
vlow_in low_in 0 0
xbuf_high high_in 0 0 vdd vdd high sky130_fd_sc_hd__buf_2
xbuf_low low_in 0 0 vdd vdd low sky130_fd_sc_hd__buf_2
xbias vctrl high vbp vbn icp vdd 0 vtoi
xpump low high low high icp low low {RESET_GAIN} vctrl vdd 0 charge_pump
xcap vctrl 0 loop_cap
.control
ac lin 1 1meg 1meg
let farad = abs(imag(i(vc))) / (2 * pi * 1e6)
print farad
quit
.endc
.end
"""


KICK_V = 0.7


def kick_deck(vdd):
    """vctrl left floating on the loop capacitor while vtoi's bias comes on, as a wake does."""
    return sim.preamble("Whalock model fit: vctrl step at bias enable", ()) + f"""
vdd vdd 0 {vdd}
ven_in en_in 0 pwl(0 0 2n 0 2.05n {vdd})
vlow_in low_in 0 0
vhigh_in high_in 0 {vdd}
xbuf_en en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xbuf_low low_in 0 0 vdd vdd low sky130_fd_sc_hd__buf_2
xbuf_high high_in 0 0 vdd vdd high sky130_fd_sc_hd__buf_2
xbias vctrl en vbp vbn icp vdd 0 vtoi
xpump low high low high icp low low {RESET_GAIN} vctrl vdd 0 charge_pump
xcap vctrl 0 loop_cap
.ic v(vctrl)={KICK_V}
.control
tran 10p 14n
meas tran before find v(vctrl) at=1.9n
meas tran after find v(vctrl) at=13n
quit
.endc
.end
"""


def bias_kick(vdd, directory):
    """Step of the floating vctrl when the bias comes on (negative: vctrl falls)."""
    log, cpu = sim.run_timed(kick_deck(vdd), "kick", directory)
    return sim.meas(log, "after") - sim.meas(log, "before"), cpu


def pump_and_capacitance(vdd, directory):
    _, cpu = sim.run_timed(pump_deck(vdd), "pump", directory)
    wave = sim.read_wrdata(directory / "pump.txt")
    if "v-sweep" not in wave:
        raise sim.SimulationError("the pump sweep wrote no sweep voltage")
    volts = wave["v-sweep"]
    up = -wave["i(vm_up)"]
    down = wave["i(vm_dn)"]
    if volts.size != len(PUMP_V) or not np.allclose(volts, PUMP_V, atol=1e-3):
        raise sim.SimulationError(f"pump sweep gave {volts.size} points, not the {len(PUMP_V)} asked for")
    window = (volts >= model.WINDOW_V[0] - 1e-6) & (volts <= model.WINDOW_V[1] + 1e-6)
    if np.any(up[window] <= 0) or np.any(down[window] <= 0):
        raise sim.SimulationError("the pump's up or down current has the wrong sign in the control window")

    # near the rails a source runs out of headroom; the model takes that as no current
    up, down = np.maximum(up, 0.0), np.maximum(down, 0.0)

    log, more = sim.run_timed(capacitance_deck(vdd), "capacitance", directory)
    farad = sim.meas(log, "farad")
    kick, kick_cpu = bias_kick(vdd, directory)
    return np.asarray(volts), up, down, farad, kick, cpu + more + kick_cpu


# pump multiplier

GAIN_V = 0.9


def gain_deck(vdd):
    """Up and down current of every gain code at GAIN_V, one operating point a code.

    One up and one down pump, each fed by its own vtoi, take every code in turn through kit-buffered
    gain inputs. Sixteen copies of each at one operating point gave the same currents to 1e-10 and
    cost six times the CPU time (12.2 against 2.0 s, both decks at tt run side by side).
    """
    lines = [f"vdd vdd 0 {vdd}", f"vc vc 0 {GAIN_V}",
             f"vhigh_in high_in 0 {vdd}", "vlow_in low_in 0 0",
             "xbuf_high high_in 0 0 vdd vdd high sky130_fd_sc_hd__buf_2",
             "xbuf_low low_in 0 0 vdd vdd low sky130_fd_sc_hd__buf_2"]
    for bit in range(4):
        lines += [f"vg{bit}_in g{bit}_in 0 0", f"xbuf_g{bit} g{bit}_in 0 0 vdd vdd g{bit} sky130_fd_sc_hd__buf_2"]
    for name, inputs in (("up", "high low low high"), ("dn", "low high high low")):
        lines += [f"xbias_{name} vc high vbp_{name} vbn_{name} icp_{name} vdd 0 vtoi",
                  f"xpump_{name} {inputs} icp_{name} high low g0 g1 g2 g3 out_{name} vdd 0 charge_pump",
                  f"vm_{name} vc out_{name} 0"]
    lines.append(".control")
    for code in range(gain.GAIN_CODES):
        lines += [f"alter vg{bit}_in dc={vdd if (code >> bit) & 1 else 0}" for bit in range(4)]
        lines += ["op", f"let up{code} = -i(vm_up)", f"let dn{code} = i(vm_dn)", f"print up{code} dn{code}"]
    lines += ["quit", ".endc", ".end"]
    return sim.preamble("Whalock model fit: pump current at every gain code", ()) + "\n".join(lines) + "\n"


def gain_ratios(up, down):
    """Mean of up and down at each gain code over that at the reset code."""
    try:
        up = np.asarray(up, dtype=float)
        down = np.asarray(down, dtype=float)
    except (TypeError, ValueError) as error:
        raise sim.SimulationError("gain currents must be lists of numbers") from error
    if up.shape != (gain.GAIN_CODES,) or down.shape != up.shape:
        raise sim.SimulationError(f"gain ratios need up and down currents at all {gain.GAIN_CODES} codes")
    if not (np.all(np.isfinite(up)) and np.all(np.isfinite(down))) or np.any(up <= 0) or np.any(down <= 0):
        raise sim.SimulationError("a gain current is not a positive number")
    mean = 0.5 * (up + down)
    return mean / mean[gain.GAIN_RESET]


def gain_currents(vdd, directory):
    """Up and down current (A) of every gain code, and the CPU seconds of the run."""
    log, cpu = sim.run_timed(gain_deck(vdd), "gain", directory)
    up = [sim.meas(log, f"up{code}") for code in range(gain.GAIN_CODES)]
    down = [sim.meas(log, f"dn{code}") for code in range(gain.GAIN_CODES)]
    return up, down, cpu


def pump_gain(vdd, directory):
    up, down, cpu = gain_currents(vdd, directory)
    return gain_ratios(up, down), cpu


# pump charge in short pulses

PULSE_SKEWS = (150e-12, -150e-12, 60e-12, -60e-12, 20e-12, -20e-12, 300e-12, -300e-12)
PULSE_PERIOD = 20e-9
PULSE_FIRST = 10e-9
PULSE_WIDTH = 8e-9


def pulse_deck(vdd, vctrl):
    """PFD, pump, loop_cap and vtoi from vctrl, one comparison a reference period at each skew fb - ref."""
    def pwl(delays):
        points = ["0 0"]
        for index, delay in enumerate(delays):
            rise = PULSE_FIRST + index * PULSE_PERIOD + delay
            points += [f"{rise:.6g} 0", f"{rise + 50e-12:.6g} {vdd}",
                       f"{rise + PULSE_WIDTH:.6g} {vdd}", f"{rise + PULSE_WIDTH + 50e-12:.6g} 0"]
        return "pwl(" + " ".join(points) + ")"

    stop = PULSE_FIRST + len(PULSE_SKEWS) * PULSE_PERIOD
    return sim.preamble("Whalock model fit: pump charge a comparison", ()) + f"""
vdd vdd 0 {vdd}
vref ref_src 0 {pwl([0.0] * len(PULSE_SKEWS))}
vfb fb_src 0 {pwl(PULSE_SKEWS)}
vhigh_in high_in 0 {vdd}
vlow_in low_in 0 0
xbuf_high high_in 0 0 vdd vdd high sky130_fd_sc_hd__buf_2
xbuf_low low_in 0 0 vdd vdd low sky130_fd_sc_hd__buf_2
xdrive_ref ref_src 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2
xdrive_fb fb_src 0 0 vdd vdd fb sky130_fd_sc_hd__buf_2
xpfd ref fb high up upb dn dnb vdd 0 pfd
xpump up upb dn dnb icp high low {RESET_GAIN} vctrl vdd 0 charge_pump
xcap vctrl 0 loop_cap
xbias vctrl high vbp vbn icp vdd 0 vtoi
.ic v(vctrl)={vctrl:.4f}
.control
set wr_singlescale
set wr_vecnames
tran 5p {stop:.4g} 0 5p
wrdata pulse.txt v(vctrl) v(ref) v(fb)
quit
.endc
.end
"""


def pump_zero(wave, vdd):
    """Skew fb - ref at which a comparison leaves vctrl unchanged, and the vctrl step per second of skew.

    Each step is vctrl 1 ns before the comparison to 9 ns after it, less the drift over the
    quiet 9 ns that follow, because junction leakage moves vctrl by a few tens of uV a frame at 125 C.
    """
    time, vctrl = wave["time"], wave["v(vctrl)"]
    ref = measure.crossings(time, wave["v(ref)"], vdd / 2, "rise")
    fb = measure.crossings(time, wave["v(fb)"], vdd / 2, "rise")
    if ref.size != len(PULSE_SKEWS) or fb.size != len(PULSE_SKEWS):
        raise sim.SimulationError(f"pump run has {ref.size} ref and {fb.size} fb edges, not {len(PULSE_SKEWS)}")
    skews, steps = fb - ref, []
    for edge in ref:
        before, after, quiet = np.interp([edge - 1e-9, edge + 9e-9, edge + 18e-9], time, vctrl)
        steps.append(after - before - (quiet - after) * 10 / 9)
    slope, intercept = np.polyfit(skews, steps, 1)
    if slope <= 0:
        raise sim.SimulationError("vctrl does not rise with the skew fb - ref")
    return float(-intercept / slope), float(slope)


def pump_pulses(vdd, directory, vctrl):
    _, cpu = sim.run_timed(pulse_deck(vdd, vctrl), "pulse", directory)
    zero, slope = pump_zero(sim.read_wrdata(directory / "pulse.txt"), vdd)
    return zero, slope, cpu


# trim delay

def trim_deck(vdd):
    lines = [".control", "set wr_singlescale", "set wr_vecnames"]
    # The edge leaves the source at 0.2 ns, and the latest output edge follows it by 0.52 ns (code
    # 31, ss_hot). Against the edge at 1 ns and a 3 ns run, every delay came out the same to 1e-12 ps
    # (tt) for 10016 time points instead of 24416.
    for code in range(model.TRIM_CODES):
        lines += [f"alter vin_t{bit} dc={vdd if (code >> bit) & 1 else 0}" for bit in range(5)]
        lines += ["tran 4p 1.2e-9 0 4p", f"wrdata trim{code:02d}.txt v(edge) v(out)", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return sim.preamble("Whalock model fit: trim delay by code", ()) + f"""
vdd vdd 0 {vdd}
vsource source 0 pulse(0 {vdd} 0.2n 50p 50p 10n 20n)
xdrive source 0 0 vdd vdd edge sky130_fd_sc_hd__buf_2
xtrim edge out t0 t1 t2 t3 t4 vdd 0 trim_delay
* ref_gate input
xload out 0 sky130_fd_pr__cap_mim_m3_1 {TRIM_LOAD} MF=1 m=1
""" + "".join(
        f"vin_t{bit} in_t{bit} 0 0\nxbuf_t{bit} in_t{bit} 0 0 vdd vdd t{bit} sky130_fd_sc_hd__buf_2\n"
        for bit in range(5)
    ) + ".option reltol=1e-3\n" + "\n".join(lines) + "\n"


def trim_delays(vdd, directory):
    _, cpu = sim.run_timed(trim_deck(vdd), "trim", directory)
    delays = []
    for code in range(model.TRIM_CODES):
        wave = sim.read_wrdata(directory / f"trim{code:02d}.txt")
        start = measure.crossings(wave["time"], wave["v(edge)"], vdd / 2, "rise")
        finish = measure.crossings(wave["time"], wave["v(out)"], vdd / 2, "rise")
        if start.size != 1 or finish.size != 1:
            raise sim.SimulationError(f"trim code {code}: no clean edge")
        delays.append(finish[0] - start[0])
    return np.array(delays), cpu


# detector offset

OFFSET_BRACKET = 40e-12
OFFSET_STEPS = 9


def offset_deck(vdd):
    """Bisection on the skew d0 - r0 at which early flips, eldet loaded like a ring node."""
    half = vdd / 2

    def pwl(edges, start):
        points = [f"0 {start}"]
        level = start
        for time, new in edges:
            points += [f"{{{time}}} {level}", f"{{{time}+60p}} {new}"]
            level = new
        return "pwl(" + " ".join(points) + ")"

    a_edges = [("0.5n", 0), ("1.33n", vdd), ("2.4n-skew/2", 0), ("3.3n", vdd)]
    b_edges = [("0.48n", 0), ("1.33n", vdd), ("2.4n+skew/2", 0), ("3.3n", vdd)]
    run = ["reset", "tran 2p 4n 0 2p",
           f"meas tran ta when v(a)={half} fall=2",
           f"meas tran tb when v(b)={half} fall=2",
           "meas tran early_end find v(early) at=3.9n",
           "let skew_now = tb - ta"]
    # an end that is never reached keeps its impossible 1 s
    lines = [".control", "let low = 0", "let high = 0", "let middle = 0", "let skew_now = 0",
             "let skew_low = -1", "let skew_high = 1",
             f"let low = {-OFFSET_BRACKET}", f"let high = {OFFSET_BRACKET}",
             f"repeat {OFFSET_STEPS}", "let middle = (low + high) / 2", "alterparam skew = $&middle"]
    lines += run
    lines += [f"if early_end > {half}", "let high = middle", "let skew_high = skew_now",
              "else", "let low = middle", "let skew_low = skew_now", "end", "end",
              'echo "flip_low = $&skew_low"', 'echo "flip_high = $&skew_high"',
              "quit", ".endc", ".end"]
    return sim.preamble("Whalock model fit: early/late detector offset", ()) + f"""
.param skew=0
vdd vdd 0 {vdd}
va a_src 0 {pwl(a_edges, vdd)}
vb b_src 0 {pwl(b_edges, vdd)}
vwin win_src 0 pwl(0 0 1.6n 0 1.66n {vdd} 2.55n {vdd} 2.61n 0)
xdrive_a a_src 0 0 vdd vdd a sky130_fd_sc_hd__buf_2
xdrive_b b_src 0 0 vdd vdd b sky130_fd_sc_hd__buf_2
xdrive_win win_src 0 0 vdd vdd win sky130_fd_sc_hd__buf_2
xload_a a 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
xload_b b 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
xdut a b win early vdd 0 eldet
xlogic early 0 0 vdd vdd early_logic sky130_fd_sc_hd__buf_2
.option reltol=1e-3 abstol=1e-10 vntol=1e-5
""" + "\n".join(lines) + "\n"


def eldet_offset(vdd, directory):
    """Skew d0 - r0 at which early flips; early is set when r0 falls first by more than this."""
    log, cpu = sim.run_timed(offset_deck(vdd), "offset", directory)
    low, high = sim.meas(log, "flip_low"), sim.meas(log, "flip_high")
    if not -OFFSET_BRACKET < low <= high < OFFSET_BRACKET:
        raise sim.SimulationError("the offset bisection lost its bracket")
    return 0.5 * (low + high), cpu


# lock window

RAMP = 60e-12
REF_EDGE = 0.3e-9
RING_EDGE = 0.4e-9
FAST_SEARCH = (-30e-12, 30e-12, 5)
LATE_SEARCH = (20e-12, 160e-12, 6)
EARLY_SEARCH = (-20e-12, -160e-12, 6)
HALF_WIDTH_SEARCH = (0.0, 100e-12, 5)
WINDOW_SEARCHES = ("fast", "late", "early", "pair")


def edge_source(name, edges, start):
    """alter lines that redraw a PWL source from (vector, level) edges; the vectors hold the edge times."""
    values = [f"0 {start}"]
    level = start
    lines = []
    for vector, new in edges:
        lines.append(f"let {vector}_end = {vector} + {RAMP}")
        values += [f"$&{vector} {level}", f"$&{vector}_end {new}"]
        level = new
    return lines + [f"alter @v{name}[pwl] = [ {' '.join(values)} ]"]


def window_search(name, search, moved, run, decide):
    """ngspice lines of one bisection on the vector skew. moved redraws the source that skew moves, and
    run sets level_now, fast_now and pin_now (the skew at the block's pins). Each end keeps the pin skew
    and the levels of its last run."""
    low, high, steps = search
    lines = [f"let low = {low}", f"let high = {high}", f"repeat {steps}", "let skew = (low + high) / 2"]
    lines += moved + run
    lines += [f"if {decide}", "let low = skew"]
    lines += [f"let {name}_inside_{key} = {key}_now" for key in ("pin", "level", "fast")]
    lines += ["else", "let high = skew"]
    lines += [f"let {name}_outside_{key} = {key}_now" for key in ("pin", "level", "fast")]
    lines += ["end", "destroy all", "end"]
    lines += [f'echo "{name}_{end}_{key} = $&{name}_{end}_{key}"'
              for end in ("inside", "outside") for key in ("pin", "level", "fast")]
    return lines


def window_deck(vdd):
    """fast's flip and inwin's edges on fb - ref, and pairwin's half-width on d0 - r0, as in the core.

    The PFD pair runs read the arbiters and the detector pair runs their AND, which settle long
    before the capture that the logic reads, so every run stops early (the eldet bench covers the capture).
    """
    half = vdd / 2
    lines = [f"vdd vdd 0 {vdd}"]
    # each source keeps the count of points that its alter lines give it
    for name, start, edges in (("ref", 0, 1), ("fb", 0, 1), ("arm", vdd, 2), ("ring", vdd, 1), ("dummy", vdd, 1)):
        points = " ".join([f"0 {start}"] + [f"{20 + index}n {start} {20.06 + index}n {start}" for index in range(edges)])
        lines += [f"v{name} {name}_src 0 pwl({points})",
                  f"xdrive_{name} {name}_src 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_2"]
    lines += [
        "xdut ref fb arm ring dummy fast inwin pairwin vdd 0 lock_window",
        "xlogic_fast fast 0 0 vdd vdd fast_logic sky130_fd_sc_hd__buf_2",
        "xlogic_inwin inwin 0 0 vdd vdd inwin_logic sky130_fd_sc_hd__buf_2",
        "xlogic_pairwin pairwin 0 0 vdd vdd pairwin_logic sky130_fd_sc_hd__buf_2",
        # edge latches cleared, so that the first run starts from a reset frame
        f".ic v(xdut.refl_b)={vdd} v(xdut.fbl_b)={vdd} v(xdut.al_b)={vdd} v(xdut.bl_b)={vdd}"
        f" v(xdut.z0)={vdd} v(xdut.z1)={vdd} v(xdut.z2)=0",
        ".option reltol=1e-3",
        ".control",
    ]
    # an end that no run reaches keeps the impossible level -1
    vectors = ["low", "high", "skew", "level_now", "fast_now", "pin_now", "ref_edge", "fb_edge", "arm_open",
               "arm_close", "ring_edge", "dummy_edge", "pair_edge"]
    lines += [f"let {vector} = 0" for vector in vectors]
    lines += [f"let {name}_{end}_{key} = -1" for name in WINDOW_SEARCHES
              for end in ("inside", "outside") for key in ("pin", "level", "fast")]

    # PFD pair: the window opens at 0.15 ns and ref rises at 0.3 ns
    lines += [f"let ref_edge = {REF_EDGE}", "let arm_open = 0.15e-9", "let arm_close = 20e-9"]
    lines += edge_source("ref", [("ref_edge", vdd)], 0)
    lines += edge_source("arm", [("arm_open", 0), ("arm_close", vdd)], vdd)
    moved = ["let fb_edge = ref_edge + skew"] + edge_source("fb", [("fb_edge", vdd)], 0)
    pfd_run = [
        "tran 10p 1.4n 0 10p",
        f"meas tran tref when v(ref)={half} rise=1",
        f"meas tran tfb when v(fb)={half} rise=1",
        "meas tran inw_end find v(xdut.inw) at=1.35n",
        "meas tran fast_end find v(xdut.f0) at=1.35n",
        "let pin_now = tfb - tref",
        "let level_now = inw_end",
        "let fast_now = fast_end",
    ]
    lines += window_search("fast", FAST_SEARCH, moved, pfd_run, f"fast_now > {half}")
    lines += window_search("late", LATE_SEARCH, moved, pfd_run, f"level_now > {half}")
    lines += window_search("early", EARLY_SEARCH, moved, pfd_run, f"level_now > {half}")

    # detector pair: the window runs from 0.15 to 0.8 ns, r0 falls at 0.4 ns and d0 skew later
    lines += ["let arm_close = 0.8e-9", f"let ring_edge = {RING_EDGE}", "let pair_edge = 0.5e-9"]
    lines += edge_source("arm", [("arm_open", 0), ("arm_close", vdd)], vdd)
    lines += edge_source("ring", [("ring_edge", 0)], vdd)
    lines += edge_source("ref", [("pair_edge", vdd)], 0) + edge_source("fb", [("pair_edge", vdd)], 0)
    moved = ["let dummy_edge = ring_edge + skew"] + edge_source("dummy", [("dummy_edge", 0)], vdd)
    pair_run = [
        "tran 20p 1.3n 0 20p",
        f"meas tran tring when v(ring)={half} fall=1",
        f"meas tran tdummy when v(dummy)={half} fall=1",
        "meas tran pw_end find v(xdut.pw) at=1.25n",
        "let pin_now = tdummy - tring",
        "let level_now = pw_end",
        "let fast_now = 0",
    ]
    lines += window_search("pair", HALF_WIDTH_SEARCH, moved, pair_run, f"level_now > {half}")
    lines += ["quit", ".endc", ".end"]
    return sim.preamble("Whalock model fit: lock window edges", ()) + "\n".join(lines) + "\n"


def window_figures(values, vdd):
    """fast_offset_s, inwin_early_s, inwin_late_s and pair_half_width_s from the ends of the four searches.

    values maps NAME_END_KEY to the pin skew (pin), the decided output (level) and fast at each end of
    each search. Each edge lies midway between the pin skews of its two ends.
    """
    half = vdd / 2
    ends = {}
    for name in WINDOW_SEARCHES:
        for end in ("inside", "outside"):
            try:
                ends[name, end] = {key: float(values[f"{name}_{end}_{key}"]) for key in ("pin", "level", "fast")}
            except KeyError as missing:
                raise sim.SimulationError(f"the lock window run gave no {missing}") from None
            except (TypeError, ValueError):
                raise sim.SimulationError(f"the lock window run gave a garbled {name} {end} end") from None
            if not all(np.isfinite(list(ends[name, end].values()))):
                raise sim.SimulationError(f"the lock window run gave a garbled {name} {end} end")
        decided = "fast" if name == "fast" else "level"
        if not ends[name, "inside"][decided] > half > ends[name, "outside"][decided] > -0.1 * vdd:
            raise sim.SimulationError(f"the {name} search of the lock window lost its bracket")

    def edge(name):
        return 0.5 * (ends[name, "inside"]["pin"] + ends[name, "outside"]["pin"])

    figures = {"fast_offset_s": edge("fast"), "inwin_late_s": edge("late"), "inwin_early_s": -edge("early"),
               "pair_half_width_s": edge("pair")}
    if not (ends["late", "inside"]["fast"] < half < ends["early", "inside"]["fast"]):
        raise sim.SimulationError("fast does not tell fb late from fb early inside inwin")
    if not (0 < figures["inwin_late_s"] and 0 < figures["inwin_early_s"] and 0 < figures["pair_half_width_s"]):
        raise sim.SimulationError("a lock window edge lies on the wrong side of zero skew")
    if not -figures["inwin_early_s"] < figures["fast_offset_s"] < figures["inwin_late_s"]:
        raise sim.SimulationError("fast flips outside inwin")
    return figures


def lock_window_edges(vdd, directory):
    log, cpu = sim.run_timed(window_deck(vdd), "window", directory)
    keys = [f"{name}_{end}_{key}" for name in WINDOW_SEARCHES for end in ("inside", "outside")
            for key in ("pin", "level", "fast")]
    return window_figures({key: sim.meas(log, key) for key in keys}, vdd), cpu


# bias pole

def step_deck(vdd):
    """The ring woken by en at 1 ns, then vctrl stepped once the wake has settled."""
    low, high = STEP_V
    en = f"pwl(0 0 1n 0 1.05n {vdd})"
    vctrl = f"pwl(0 {low} {STEP_TIME:.4g} {low} {STEP_TIME + 50e-12:.5g} {high})"
    lines = band_bits(STEP_BAND, vdd) + [
        f"tran 10p {STEP_TIME + 45e-9:.4g} 0 10p", "wrdata step.txt v(r4) v(en)", "quit", ".endc", ".end"]
    netlist = ring_netlist(vdd, en=en, vctrl=vctrl).replace(".ic v(r0)", "* ring starts from rest\n*.ic v(r0)")
    return (sim.preamble("Whalock model fit: ring bias settling", RING_LEVELS) + netlist
            + "\n".join([".control", "set wr_singlescale", "set wr_vecnames"] + lines) + "\n")


def settling_tau(times, hertz, start, final, initial):
    """Time constant of the tail of a frequency step, from a straight line through log(deficit).

    The tail, from 40% to 2% of the step left, is what a launch two cycles after the bias
    rises or a frame after a pump pulse sees, so the delay at the start of the step is left out.
    """
    deficit = (final - hertz) / (final - initial)
    tail = (times > start) & (deficit < 0.4) & (deficit > 0.02)
    if np.count_nonzero(tail) < 3:
        # A bias faster than the ring's cycles leaves too few points for a line, so the time to
        # the first settled cycle bounds the time constant from above.
        settled = times[(times > start) & (np.abs(deficit) <= 0.02)]
        if np.count_nonzero(times > start) < 3 or settled.size == 0 or np.any(deficit[times > start] > 1.5):
            raise sim.SimulationError("too few ring cycles in the tail of the frequency step")
        return float((settled[0] - start) / np.log(1 / 0.02))
    slope = np.polyfit(times[tail], np.log(deficit[tail]), 1)[0]
    if slope >= 0:
        raise sim.SimulationError("the ring frequency does not settle after the step")
    return float(-1 / slope)


def bias_settling(vdd, directory):
    _, cpu = sim.run_timed(step_deck(vdd), "step", directory)
    wave = sim.read_wrdata(directory / "step.txt")
    rises = measure.crossings(wave["time"], wave["v(r4)"], vdd / 2, "rise")
    enabled = measure.crossings(wave["time"], wave["v(en)"], vdd / 2, "rise")
    if enabled.size != 1 or rises.size < 20:
        raise sim.SimulationError("the ring did not start after en rose")
    middles = 0.5 * (rises[1:] + rises[:-1])
    hertz = 1 / np.diff(rises)
    step = STEP_TIME + 25e-12

    # each cycle's frequency is placed at its middle
    # windows of 12 ns hold three cycles of band 8 at ss_hot
    before = hertz[(middles > step - 12e-9) & (middles < step)]
    after = hertz[middles > step + 33e-9]
    if before.size < 3 or after.size < 3:
        raise sim.SimulationError("too few cycles around the vctrl step")
    wake = settling_tau(middles, hertz, enabled[0], float(np.mean(before)), 0.0)
    bias = settling_tau(middles, hertz, step, float(np.mean(after)), float(np.mean(before)))
    return wake, bias, cpu


# last-cycle error at trim code 0, from the core with the pump off

OFFSET_N = 12
# The 80 ns before the launch cost about as much CPU a nanosecond as the frames (tt), but
# every frame's p depends on how they ran. A wake at a 100 ps step continued from its end state,
# or a start with the reference low 5 ns before the wake, moved p by 20 to 36 ps at ff_cold, so
# the start stays whole and at the run's own step.
OFFSET_LAUNCH = 80e-9
# the logic raises bias_en three reference cycles ahead of the launch
OFFSET_WAKE = 60e-9
# The ring is sped up in steps of about 100 ps a frame from the lock voltage, so that two levels
# bracket the point where the closed loop settles at every corner (p of 50 to 90 ps at code 0,
# against 160 to 290 ps at the lock voltage of the tuning table). Frame 0 is the launch, and the
# first level reads the two frames after it, because the launch still moves p by 6 ps from the
# first to the second (tt). Every later level holds a frame on its step and reads the one after
# it. A second frame after a step moved p by 1 to 9 ps but e + p by at most 1.5 ps, and leaving
# it out moved the three figures by at most 1.5 ps at tt and ff_cold, for 0.8 of the CPU time
# (377 against 472 s at tt and 614 against 748 s at ff_cold, each pair of decks run at once).
OFFSET_SWINGS = (0.0, 100e-12, 200e-12, 300e-12)
OFFSET_LEVELS = ((1, 2),) + tuple((2 * level + 2,) for level in range(1, len(OFFSET_SWINGS)))
OFFSET_FRAMES = OFFSET_LEVELS[-1][-1] + 1
# Time steps a ring cycle in the core run and the loop runs. At 50 (33 ps at N = 12) ngspice's
# answer moved with the order of the extracted netlist: at ff_cold e + p read 55.7 to 65.7 ps at
# one level over three orders of the same capacitors, and at 100 it reads 66.1 ps in all three
# (72.9 to 74.2 at the level above), for 1.17 times the CPU time (doc/failures.md).
STEPS_PER_CYCLE = 100
# At the fast process every stepping of the whole part's operating point fails with the default
# gmin, and ngspice's transient operating point then takes about ten minutes a round (at ff_cold
# with the drawn ring). A gmin of 1e-10 S let source stepping converge in Magic's orders of the
# extraction but not in the sorted order that whalock.pex writes; 1e10 ohm from every node to
# ground (rshunt) gives the dynamic nodes of the flops a DC path, and dynamic gmin stepping then
# converges at once. Both leak about 0.2 nA at 1.89 V, nothing to the loop. The other processes
# converge as they are.
# The fit's core run met the same at ff_cold once the reference path gained its two ring stages,
# which float while the bias is off.
FAST_GMIN = {"ff": ".option gmin=1e-10 rshunt=1e10\n"}
CORE_LEVELS = ("ring", "counter", "select", "ref_gate", "core")
CORE_CONTROLS = ("b0", "b1", "b2", "b3", "t0", "t1", "t2", "t3", "t4", "g0", "g1", "g2", "g3",
                 "n0", "n1", "n2", "n3", "bias_en", "pump_en", "preset", "park", "out_en")


# only the probed vectors are kept in memory, as in the loop deck
CORE_PROBES = "v(clk_out) v(xcore.refb) v(xcore.r0) v(xcore.d0) v(xcore.refg) v(xcore.lastd)"


def core_offset_deck(vdd, band, levels_v):
    """The whole core with the pump off, woken and launched as the logic does, vctrl held at each level in turn."""
    levels = {f"b{bit}": (band >> bit) & 1 for bit in range(4)}
    levels.update({f"n{bit}": (OFFSET_N >> bit) & 1 for bit in range(4)})
    levels.update({f"g{bit}": (gain.GAIN_RESET >> bit) & 1 for bit in range(4)})
    levels.update(out_en=1)
    sources = "".join(
        f"vin_{name} in_{name} 0 {vdd * levels.get(name, 0)}\n"
        f"xbuf_{name} in_{name} 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_2\n"
        for name in CORE_CONTROLS if name not in ("park", "bias_en"))
    wake = OFFSET_LAUNCH - OFFSET_WAKE
    # vctrl steps in the middle of a frame, far from any comparison
    points = [f"0 {levels_v[0]:.5f}"]
    for level in range(1, len(levels_v)):
        change = OFFSET_LAUNCH + (OFFSET_LEVELS[level][0] - 0.5) * 20e-9
        points.append(f"{change:.4g} {levels_v[level - 1]:.5f} {change + 0.2e-9:.4g} {levels_v[level]:.5f}")
    stop = OFFSET_LAUNCH + OFFSET_FRAMES * 20e-9 + 4e-9
    step = 1 / (OFFSET_N * 50e6 * STEPS_PER_CYCLE)
    return sim.preamble("Whalock model fit: last-cycle error at trim code 0", CORE_LEVELS) + f"""
vsupply vdd 0 {vdd}
vref ref_src 0 sin({vdd / 2} {vdd / 2} 50e6 0 0 0)
rref ref_src ref_in 1k
vvctrl vctrl 0 pwl({' '.join(points)})
{sources}
* The bias starts off and comes on 60 ns before the launch, as in a wake. A ring biased from the
* operating point instead runs about 0.45% faster for at least 160 ns (tt).
vin_bias_en in_bias_en 0 pwl(0 0 {wake:.4g} 0 {wake + 0.1e-9:.4g} {vdd})
xbuf_bias_en in_bias_en 0 0 vdd vdd bias_en sky130_fd_sc_hd__buf_2
* park released on a falling reference edge, so the next rising edge launches the ring
vin_park in_park 0 pwl(0 {vdd} {OFFSET_LAUNCH - 10e-9:.4g} {vdd} {OFFSET_LAUNCH - 9.9e-9:.4g} 0)
xbuf_park in_park 0 0 vdd vdd park sky130_fd_sc_hd__buf_2
xcore ref_in clk_out ref_clk fast inwin early pairwin vctrl b0 b1 b2 b3 t0 t1 t2 t3 t4
+ g0 g1 g2 g3 n0 n1 n2 n3 bias_en pump_en preset park out_en vdd 0 whalock_core
cload clk_out 0 150f
{FAST_GMIN.get(sim.corner()["process"], "")}.control
save {CORE_PROBES}
set wr_singlescale
set wr_vecnames
tran {step:.3g} {stop:.4g} 0 {step:.3g}
wrdata offset_core.txt {CORE_PROBES}
.endc
.end
"""


def core_frames(wave, vdd):
    """e[k], p[k] = lastd - refg and the mux pair r0 - d0 of each frame from the launch on, NaN
    where a frame lacks them.

    Frame 0 is the one that the launch from park starts.
    """
    time = wave["time"]
    rise = measure.crossings(time, wave["v(clk_out)"], vdd / 2, "rise")
    fall = measure.crossings(time, wave["v(clk_out)"], vdd / 2, "fall")
    reference = measure.crossings(time, wave["v(xcore.refb)"], vdd / 2, "rise")
    injected = measure.crossings(time, wave["v(xcore.r0)"], vdd / 2, "fall")
    reference = reference[reference > OFFSET_LAUNCH - 1e-9]
    refg = measure.crossings(time, wave["v(xcore.refg)"], vdd / 2, "rise")
    lastd = measure.crossings(time, wave["v(xcore.lastd)"], vdd / 2, "rise")

    # clk_out follows the injected edge by a fixed latency
    delays = [fall[fall > injected[injected > edge][0]][0] - edge for edge in reference[1:]
              if np.any(injected > edge) and np.any(fall > injected[injected > edge][0])]
    if not delays:
        raise sim.SimulationError("no injected edge reached clk_out in the offset run")
    frames = measure.reference_frames(rise, fall, reference, float(np.median(delays)))

    latency = float(np.median(delays))
    pairs = np.full(OFFSET_FRAMES, np.nan)
    closing = frames.stop[:OFFSET_FRAMES] - latency
    dummy = measure.crossings(time, wave["v(xcore.d0)"], vdd / 2, "fall")
    pairs[:closing.size] = measure.mux_pairs(closing, injected, dummy)

    errors = np.full(OFFSET_FRAMES, np.nan)
    skews = np.full(OFFSET_FRAMES, np.nan)
    for index in range(min(len(frames), OFFSET_FRAMES)):
        if frames.count[index] != OFFSET_N or not np.isfinite(frames.error[index]):
            continue
        # the comparison that ends frame index: refg and lastd around the frame's end
        end = frames.stop[index]
        ref_edges = refg[np.abs(refg - end) < 5e-9]
        fb_edges = lastd[np.abs(lastd - end) < 5e-9]
        if ref_edges.size == 1 and fb_edges.size == 1:
            errors[index] = frames.error[index]
            skews[index] = fb_edges[0] - ref_edges[0]
    pairs[np.isnan(errors)] = np.nan
    return errors, skews, pairs


def injection_gap(errors, pairs):
    """Mean of e[k] less the mux pair over the frames that have both: how much later an injected
    edge reaches clk_out than a natural edge that crosses mid-rail at the same time."""
    errors, pairs = np.asarray(errors, dtype=float), np.asarray(pairs, dtype=float)
    if errors.shape != pairs.shape:
        raise sim.SimulationError("the gap needs e and the mux pair of the same frames")
    good = np.isfinite(errors) & np.isfinite(pairs)
    if np.count_nonzero(good) < 2:
        raise sim.SimulationError("fewer than two injected frames with e[k] and a mux pair")
    return float(np.mean(errors[good] - pairs[good]))


def core_offsets(errors, skews, lateness, residual):
    """last_cycle_offset_s, pfd_path_s and launch_advance_s from the frames of the stepped run.

    e + p moves with p (the injection is pulled by a ring that is far off: 82 ps at p = 234 ps and
    132 ps at p = 66 ps, tt), so the offset is read between the two levels that bracket the loop's
    own lock point. There the PFD pair balances at the trimmed reference, p - trim_shift = pump_zero,
    and the trim loop leaves e = residual (mux skew less eldet offset), so with e + p = o(p) at trim
    code 0 the lock point is p = o(p) - residual, whatever pump_zero is. Past the last level the
    nearest two levels' line is extended. lateness holds t_N - Tref from the tuning table at each
    level, and the path offset comes from the level nearest the lock point. The launch's lead is
    frame 0's p less that of the first level's frames.
    """
    errors, skews = np.asarray(errors, dtype=float), np.asarray(skews, dtype=float)
    if errors.shape != (OFFSET_FRAMES,) or skews.shape != (OFFSET_FRAMES,) or len(lateness) != len(OFFSET_LEVELS):
        raise sim.SimulationError("the offset run needs e and p of every frame and the lateness of every level")
    if not np.isfinite(residual):
        raise sim.SimulationError("the lock point needs a finite residual")
    points = []
    for frames in OFFSET_LEVELS:
        p = skews[list(frames)]
        e = errors[list(frames)]
        good = np.isfinite(p) & np.isfinite(e)
        # at ss_hot a frame can pass without a refg edge, so every frame that has both edges counts
        if not np.any(good):
            raise sim.SimulationError("a level of the offset run has no frame with e[k] and p[k]")
        points.append((float(np.mean(p[good])), float(np.mean(e[good] + p[good]))))
    if not np.isfinite(skews[0]):
        raise sim.SimulationError("the launch frame of the offset run has no comparison")
    skew_levels = [p for p, _ in points]
    if any(later > earlier - 0.25 * OFFSET_SWINGS[1] for earlier, later in zip(skew_levels, skew_levels[1:])):
        raise sim.SimulationError("a vctrl level did not speed the ring up: p = "
                                  + ", ".join(f"{p * 1e12:.0f}" for p in skew_levels) + " ps")

    # o(p) - residual - p falls with p wherever o rises slower than p
    gap = [offset - residual - p for p, offset in points]
    segment = next((index for index in range(len(points) - 1) if gap[index] <= 0 <= gap[index + 1]), None)
    if segment is None:
        segment = 0 if gap[0] > 0 else len(points) - 2
    (p_high, o_high), (p_low, o_low) = points[segment], points[segment + 1]
    slope = (o_high - o_low) / (p_high - p_low)
    if slope >= 0.5:
        raise sim.SimulationError(f"e + p rises {slope:.2f} times as fast as p between two levels")
    lock = (o_low - slope * p_low - residual) / (1 - slope)

    nearest = int(np.argmin([abs(p - lock) for p in skew_levels]))
    return lock + residual, skew_levels[nearest] - lateness[nearest], skew_levels[0] - skews[0]


def level_voltages(tuning, band, vctrl):
    """vctrl of each level, speeding the ring up by its swing a frame, from the tuning table's slope."""
    return [vctrl + swing / (20e-9 * tuning.kf(band, vctrl)) for swing in OFFSET_SWINGS]


def last_cycle_offset(vdd, directory, band, levels_v):
    _, cpu = sim.run_timed(core_offset_deck(vdd, band, levels_v), "offset_core", directory)
    errors, skews, pairs = core_frames(sim.read_wrdata(directory / "offset_core.txt"), vdd)
    return errors, skews, pairs, cpu


# everything at one corner

def offset_band(search_hz):
    """Band of the core run: the fastest band not faster than OFFSET_N times the reference at the
    search voltage, where the tuning table holds every band as measured."""
    target = OFFSET_N * REFERENCE_HZ
    return next((band for band in range(model.BANDS) if search_hz[band] <= target), model.BANDS - 1)


def offset_levels(vdd, directory, band, runs, stops, known, search_hz, vctrl_ready):
    """Tune the core run's band whole, give its lock voltage to vctrl_ready, then run the core.

    known holds the band's frequencies from the search runs by voltage (the search voltage, and
    SKEW_V where the band is the skew band).

    Only the band's own curve sets the lock voltage, the levels and the lateness, so the core run,
    the fit's longest, need not wait for the other bands.
    """
    try:
        cpu_tuning = run_tuning(runs, vdd, directory, "tuning_core", stops)
        row = dict(known)
        row.update({volts: ring_frequency(directory / f"{run_name(band, volts)}.txt", vdd)[0] for _, volts in runs})
        tuning = dataclasses.replace(model.Parameters.typical(), tuning_v=np.array(TUNING_V),
                                     tuning_hz=whole_table({band: [row[volts] for volts in TUNING_V]}, search_hz))
        vctrl = model.lock_vctrl(tuning, band, OFFSET_N * REFERENCE_HZ)
        levels_v = level_voltages(tuning, band, vctrl)
        lateness = [OFFSET_N / tuning.frequency(band, volts) - 1 / REFERENCE_HZ for volts in levels_v]
    except Exception as error:
        vctrl_ready.set_exception(error)
        raise
    vctrl_ready.set_result(vctrl)
    errors, skews, pairs, cpu_core = last_cycle_offset(vdd, directory, band, levels_v)
    return errors, skews, pairs, lateness, cpu_tuning, cpu_core


def measure_corner(dividers=DIVIDERS, processes=PROCESSES):
    """Run every block at the signoff corner and return the measurements and their CPU seconds.

    The bands that the dividers settle in are tuned whole (measurements["tuned_bands"]), the
    others at the search voltage only (whole_table).
    """
    corner = sim.corner()
    vdd = corner["vdd"]
    directory = sim.work_dir()

    # The core run sets the wall time, so it starts as soon as its own band is tuned, and every
    # other run shares the other processes, the pump pulse run last because it needs the core
    # band's lock voltage. At most `processes` ngspice runs at once.
    blocks = {"step": bias_settling, "trim": trim_delays, "offset": eldet_offset, "pump": pump_and_capacitance,
              "gain": pump_gain, "window": lock_window_edges}
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=processes) as pool:
        first = search_runs()
        stops = run_stops(first, corner["process"])
        jobs = {f"search_{index}": pool.submit(run_tuning, group, vdd, directory, f"search_{index}", stops)
                for index, group in enumerate(tuning_groups(first))}
        results.update({name: job.result() for name, job in jobs.items()})
        frequency, skew, supply = read_tuning(vdd, directory, first)
        search_hz = [frequency[band, SEARCH_V] for band in range(model.BANDS)]
        tuned = tuned_bands(search_hz, dividers)
        band = offset_band(search_hz)
        if band not in tuned:
            raise model.ModelError(f"the offset run needs band {band}, which was not tuned whole (tuned: {tuned})")
        second = [(tuned_band, volts) for tuned_band in tuned for volts in TUNING_V if (tuned_band, volts) not in first]
        speedup = frequency[SKEW_BAND, SKEW_V] / frequency[SKEW_BAND, SEARCH_V]
        stops = run_stops(second, corner["process"], search_hz, speedup)

        vctrl_ready = concurrent.futures.Future()
        known = {volts: frequency[band, volts] for run_band, volts in first if run_band == band}
        core = pool.submit(offset_levels, vdd, directory, band, [run for run in second if run[0] == band],
                           stops, known, search_hz, vctrl_ready)
        others = [run for run in second if run[0] != band]
        jobs = {f"tuning_{index}": pool.submit(run_tuning, group, vdd, directory, f"tuning_{index}", stops)
                for index, group in enumerate(tuning_groups(others))}
        block_jobs = {name: pool.submit(function, vdd, directory) for name, function in blocks.items()}
        vctrl = vctrl_ready.result()
        pulse = pool.submit(pump_pulses, vdd, directory, vctrl)
        results.update({name: job.result() for name, job in jobs.items()})
        errors, skews, pairs, lateness, results["tuning_core"], cpu_core = core.result()
        zero, slope, cpu_pulse = pulse.result()
        results.update({name: job.result() for name, job in block_jobs.items()})
    more, _, more_supply = read_tuning(vdd, directory, second + [(SKEW_BAND, SKEW_V)])
    frequency.update(more)
    supply = max(supply, more_supply)
    table = whole_table({band: [frequency[band, volts] for volts in TUNING_V] for band in tuned}, search_hz)

    volts, up, down, farad, kick, cpu_pump = results["pump"]
    delays, cpu_trim = results["trim"]
    offset, cpu_offset = results["offset"]
    # the trim loop leaves eldet at its offset, where e is the injection's gap less that offset
    levels = sorted(frame for frames in OFFSET_LEVELS for frame in frames)
    gap = injection_gap(errors[levels], pairs[levels])
    offset_core, path, advance = core_offsets(errors, skews, lateness, gap - offset)
    wake, bias, cpu_step = results["step"]
    ratios, cpu_gain = results["gain"]
    window, cpu_window = results["window"]
    cpu_tuning = sum(seconds for name, seconds in results.items() if name.startswith(("search_", "tuning_")))

    measurements = {
        "tuning_v": np.array(TUNING_V), "tuning_hz": table, "tuned_bands": tuned,
        "pump_v": volts, "pump_a": 0.5 * (up + down), "pump_up_a": up, "pump_down_a": down,
        "capacitance_f": farad, "trim_delay_s": delays,
        "eldet_offset_s": offset, "mux_skew_s": skew, "injection_gap_s": gap,
        "wake_tau_s": wake, "bias_tau_s": bias,
        "vdd": vdd, "source": f"block benches, schematic, {corner['name']}",
        "operating_supply_a": supply,
        "last_cycle_offset_s": offset_core,
        "bias_kick_v": kick,
        "pfd_path_s": path,
        "launch_advance_s": advance,
        "pump_zero_s": zero,
        "pulse_slope_v_per_s": slope,
        "pulse_v": vctrl,
        "gain_ratio": ratios,
        **window,
    }
    cpu = {"tuning": cpu_tuning, "pump": cpu_pump, "trim": cpu_trim, "offset": cpu_offset, "step": cpu_step,
           "core": cpu_core, "pulse": cpu_pulse, "gain": cpu_gain, "window": cpu_window}
    return measurements, cpu


# The model and loop benches start together at each corner and fit the same blocks, so the first
# to ask fits for both and the other waits on the lock and reads the result. The key holds all that
# the fit reads: the corner's settings, the header and netlist that signoff wrote, the SPICE levels
# and the project's Python, so a result is never read for other netlists or other code.
STORE = sim.ROOT / "build" / "fit"
PATH_SETTINGS = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")


def fit_key(dividers):
    """Digest of everything that measure_corner(dividers) depends on at this corner."""
    digest = hashlib.sha256()
    settings = sorted((name, value) for name, value in os.environ.items()
                      if name.startswith("SIGNOFF_") and name not in PATH_SETTINGS)
    digest.update(repr((settings, tuple(dividers))).encode())
    sources = [pathlib.Path(sim.environment("SIGNOFF_HEADER")), pathlib.Path(sim.environment("SIGNOFF_NETLIST"))]
    if os.environ.get("SPICE_USERINIT_DIR"):
        sources.append(pathlib.Path(os.environ["SPICE_USERINIT_DIR"]) / ".spiceinit")
    sources += sorted((sim.ROOT / "spice").glob("*.spice")) + sorted((sim.ROOT / "whalock").glob("*.py"))
    for path in sources:
        digest.update(path.name.encode())
        # signoff names the bench in the netlist's comments
        digest.update(b"\n".join(line for line in path.read_bytes().splitlines() if not line.startswith(b"*")))
    return digest.hexdigest()[:20]


def shared_measure_corner(dividers=DIVIDERS, processes=PROCESSES):
    """measure_corner once for every bench at this corner: (measurements, cpu, where it ran)."""
    folder = STORE / fit_key(dividers)
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        result = folder / "measurements.pickle"
        if result.exists():
            with open(result, "rb") as stored:
                measurements, origin = pickle.load(stored)
            return measurements, {}, origin
        measurements, cpu = measure_corner(dividers, processes)
        origin = str(sim.work_dir())
        with open(folder / "partial", "wb") as stored:
            pickle.dump((measurements, origin), stored)
        os.replace(folder / "partial", result)
        return measurements, cpu, origin
