"""Standby leakage of vctrl and the refresh interval that keeps the ring within 1%."""

import concurrent.futures
import dataclasses
import pathlib
import re
import resource
import sys

import numpy as np

from benches import loop, osc
from whalock import closed_loop, measure, model, sim

POINTS = (0.6, 0.9, 1.2)
DRIFT_PCT = 1.0

# Kf rises slowly with the band code (about 12% from band 0 to 15), so the end bands bound the rest
KF_BANDS = (0, 15)
REFERENCE_HZ = 50e6
REFRESH_UNIT = 256
CAPACITANCE_HZ = 1e6
WAKE_N = 15
PARKED_CYCLES = 256
REGISTERS = pathlib.Path(__file__).resolve().parents[1] / "rtl" / "whalock_regs.sv"


class BenchError(RuntimeError):
    pass


def tag(volts):
    return f"{volts:.1f}".replace(".", "p")


# standby deck

def leak_deck(vdd, points=POINTS):
    """Every block on vctrl as the logic leaves it in STANDBY, vctrl held by a source.

    The source's current at the operating point is the net leakage into vctrl, and its
    small-signal current gives the capacitance that the leakage charges.
    """
    lines = [
        f"vdd vdd 0 {vdd}",
        "vhold vctrl 0 dc 0.9 ac 1",
        "vlow_in low_in 0 0",
        f"vhigh_in high_in 0 {vdd}",
        "xbuf_low low_in 0 0 vdd vdd low sky130_fd_sc_hd__buf_2",
        "xbuf_high high_in 0 0 vdd vdd high sky130_fd_sc_hd__buf_2",
        "xbuf_pump_en low_in 0 0 vdd vdd pump_en sky130_fd_sc_hd__buf_2",
        "xbuf_preset low_in 0 0 vdd vdd preset sky130_fd_sc_hd__buf_2",
        "xbuf_bias_en low_in 0 0 vdd vdd bias_en sky130_fd_sc_hd__buf_2",
        "",
        "* PFD held in reset by pump_en, so up and dn are low",
        "xpfd low low pump_en up upb dn dnb vdd 0 pfd",
        "xpump up upb dn dnb icp pump_en preset high high low low vctrl vdd 0 charge_pump",
        "xcap vctrl 0 loop_cap",
        "xbias vctrl bias_en vbp vbn icp vdd 0 vtoi",
        "",
        ".control",
    ]
    for volts in points:
        name = tag(volts)
        lines += [
            f"alter vhold dc={volts}",
            "op",
            f"let leak_a_{name} = i(vhold)",
            f"let supply_a_{name} = -i(vdd)",
            f"print leak_a_{name} supply_a_{name}",
            f"ac lin 1 {CAPACITANCE_HZ:g} {CAPACITANCE_HZ:g}",
            f"let farad_{name} = abs(imag(i(vhold))) / (2 * pi * {CAPACITANCE_HZ:g})",
            f"print farad_{name}",
            "destroy all",
        ]
    lines += ["quit", ".endc", ".end"]
    return sim.preamble("Whalock standby leakage of vctrl", ()) + "\n".join(lines) + "\n"


def read_leak(log, points=POINTS):
    """Net current into vctrl, capacitance and supply current at each held voltage."""
    currents, farads, supplies = [], [], []
    for volts in points:
        name = tag(volts)
        currents.append(sim.meas(log, f"leak_a_{name}"))
        farads.append(sim.meas(log, f"farad_{name}"))
        supplies.append(sim.meas(log, f"supply_a_{name}"))
    return np.array(currents), np.array(farads), np.array(supplies)


# measurement

def paired(values, positives, name, positive_name):
    """Two equal, non-empty lists of numbers, the second all above zero."""
    values = np.asarray(values, dtype=float)
    positives = np.asarray(positives, dtype=float)
    if values.ndim != 1 or values.size == 0 or values.shape != positives.shape:
        raise BenchError(f"each {name} needs its {positive_name}, in equal, non-empty lists")
    if not (np.all(np.isfinite(values)) and np.all(np.isfinite(positives))):
        raise BenchError(f"a {name} or {positive_name} is not a number")
    if np.any(positives <= 0):
        raise BenchError(f"a {positive_name} is zero or negative")
    return values, positives

def leak_rates(currents, farads):
    """dV/dt of the floating vctrl in mV/us at each point, positive when vctrl rises."""
    currents, farads = paired(currents, farads, "leakage current", "capacitance")
    return currents / farads * 1e-3


def refresh_interval_us(rates, kf, drift_pct=DRIFT_PCT):
    """Longest time in us before the ring drifts by drift_pct, and the point that sets it.

    rates in mV/us and kf in 1/V, one each per held voltage.
    """
    rates, kf = paired(rates, kf, "leak rate", "tuning slope")
    drift = np.abs(rates) * 1e-3 * kf * 100
    if np.max(drift) == 0:
        raise BenchError("no leakage was measured at any point")
    return float(drift_pct / np.max(drift)), int(np.argmax(drift))


def refresh_code(interval_us, reference_hz=REFERENCE_HZ):
    """Largest REFRESH code whose interval fits inside interval_us, at most 255."""
    unit_us = REFRESH_UNIT / reference_hz * 1e6
    if not np.isfinite(interval_us) or interval_us <= 0:
        raise BenchError(f"refresh interval {interval_us} us is not a positive number")
    return min(255, int(np.floor(interval_us / unit_us)))


def refresh_reset(text):
    """The REFRESH reset code of whalock_regs."""
    found = re.findall(r"REFRESH_RESET\s*=\s*8'd(\d+)\s*;", text)
    if len(found) != 1:
        raise BenchError("no single REFRESH_RESET in the register block")
    return int(found[0])


def worst_slopes(curves, levels, points=POINTS):
    """Largest Kf of the measured bands at each held voltage, in 1/V."""
    if not curves:
        raise BenchError("no tuning curve")
    slopes = np.array([osc.tuning_slope(levels, frequencies) for frequencies in curves.values()])
    columns = [list(levels).index(volts) for volts in points]
    return slopes[:, columns].max(axis=0)


def interval_drift_pct(rates, kf, interval_us):
    """Largest ring drift in percent over interval_us of standby, from the leak rates (mV/us) and Kf (1/V)."""
    if not np.isfinite(interval_us) or interval_us < 0:
        raise BenchError(f"interval {interval_us} us is not a number of zero or more")
    longest, _ = refresh_interval_us(rates, kf)
    return DRIFT_PCT * interval_us / longest


# relock from the leaked voltage

def leaked_wakes(drift_pct, parameters=None, n=WAKE_N):
    """Relock cycles of the logic around the model, woken with a 2% step after one interval of leakage.

    The leakage pushes the ring the same way as the step. We park for PARKED_CYCLES with the
    leakage scaled up to one interval's drift, because parking through a whole interval makes the
    run five times longer. WAKE holds the pump off for 2.5 more cycles, which adds 1% to the offset.
    """
    parameters = parameters or model.Parameters.typical()
    start = closed_loop.cold_lock(parameters, n)
    if start["lock_cycle"] is None:
        raise BenchError(f"the model does not lock at N = {n}")
    locked = model.lock_vctrl(parameters, start["band"], n * REFERENCE_HZ)
    offset_v = drift_pct / 100 / parameters.kf(start["band"], locked)
    parked_s = PARKED_CYCLES / REFERENCE_HZ

    relocks, offsets = {}, {}
    for name, ratio in loop.WAKES:
        sign = 1 if ratio < 1 else -1
        leaky = dataclasses.replace(parameters, leakage_a=-sign * offset_v * parameters.capacitance_f / parked_s)
        response = closed_loop.wake(leaky, n, start["band"], start["trim"], locked, ratio,
                                    track_cycles=loop.STANDBY_WRITE - loop.LAUNCH,
                                    parked_cycles=PARKED_CYCLES, cycles=loop.WAKE_CYCLES, gain_code=start["gain"])
        relocks[name] = measure.relock_cycles(loop.model_frames(response), n, 0)
        offsets[name] = sign * offset_v
    return relocks, offsets


# runs

def main():
    sim.background()
    corner = sim.corner()
    vdd = corner["vdd"]
    directory = sim.work_dir()
    speed = osc.SPEED.get(corner["process"], 1.0)
    tune_deck, plans = osc.tune_deck(list(KF_BANDS), vdd, speed)

    (directory / "tune").mkdir(exist_ok=True)
    # one process at a time (whalock.fit.PROCESSES)
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        leak_job = pool.submit(sim.run_timed, leak_deck(vdd), "leak", directory)
        tune_job = pool.submit(sim.run_timed, tune_deck, "tune", directory / "tune")
        log, leak_cpu = leak_job.result()
        _, tune_cpu = tune_job.result()

    currents, farads, supplies = read_leak(log)
    rates = leak_rates(currents, farads)
    frequency, _, _ = osc.analyse_tune(directory / "tune", plans, vdd)
    curves = {band: osc.curve({v: frequency[band, v] for v in osc.LEVELS}, osc.LEVELS) for band in KF_BANDS}
    kf = worst_slopes(curves, osc.LEVELS)
    interval, worst = refresh_interval_us(rates, kf)
    reset = refresh_reset(REGISTERS.read_text())
    reset_us = reset * REFRESH_UNIT / REFERENCE_HZ * 1e6

    for volts, current, farad, rate, slope in zip(POINTS, currents, farads, rates, kf):
        name = tag(volts)
        print(f"leak_pa_v{name} = {current * 1e12:.3f}")
        print(f"vctrl_cap_pf_v{name} = {farad * 1e12:.4f}")
        print(f"leak_mv_per_us_v{name} = {rate:.5f}")
        print(f"kf_v{name} = {slope:.3f}")
    print(f"leak_mv_per_us = {np.max(np.abs(rates)):.5f}")
    print(f"drift_worst_vctrl_v = {POINTS[worst]:.1f}")
    print(f"refresh_interval_us = {interval:.2f}")
    print(f"refresh_code_max = {refresh_code(interval)}")
    print(f"refresh_reset_us = {reset_us:.2f}")
    print(f"refresh_margin = {interval / reset_us if reset else 0:.3f}")
    print(f"op_supply_ma = {np.max(supplies) * 1e3:.4f}")

    # one default interval of leakage on top of the 2% wake, typical model
    drift = interval_drift_pct(rates, kf, reset_us)
    relocks, offsets = leaked_wakes(drift)
    print(f"interval_drift_pct = {drift:.3f}")
    for name in relocks:
        print(f"leak_offset_mv_{name} = {offsets[name] * 1e3:.2f}")
        print(f"relock_cycles_leak_{name} = {relocks[name]}")
    print(f"relock_cycles_leak = {measure.worst_relock(list(relocks.values()))}")
    print(f"cpu_s_spice = {leak_cpu + tune_cpu:.1f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, osc.BenchError, BenchError, measure.MeasurementError, model.ModelError,
            closed_loop.SimulationError) as error:
        print(f"leak bench failed: {error}", file=sys.stderr)
        sys.exit(1)
