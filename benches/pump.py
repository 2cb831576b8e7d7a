"""Charge pump, loop capacitor and PFD bench."""

import resource
import sys

import numpy as np

from whalock import fit, gain, sim
from whalock.measure import crossings

WINDOW = (0.6, 1.2)
WINDOW_STEP = 0.1
PRINTED = (0.6, 0.9, 1.2)
MISMATCH_CODES = (0, 3, 15)

# balance point at the lowest multiplier and the lowest icp that vtoi gives inside the window
BALANCE_CODE = 0
BALANCE_ICP_V = WINDOW[0]
BALANCE_VCTRL = (0.65, 0.9, 1.15)
BALANCE_SKEWS_PS = (-20, 20)
BALANCE_PERIOD = 20e-9
BALANCE_FIRST = 5e-9
BALANCE_ENABLE = 2e-9

# up upb dn dnb for current up or down into vctrl
UP = "logic_high logic_low logic_low logic_high"
DOWN = "logic_low logic_high logic_high logic_low"

# icp input of the preset run, about what vtoi gives at vctrl = 0.9 V at tt
PRESET_ICP = 22e-6


def driver(name, source, node):
    return f"X{name} {source} 0 0 vdd vdd {node} sky130_fd_sc_hd__buf_2\n"


def volts_tag(volts):
    return f"{volts:.1f}".replace(".", "p")


def gain_nodes(code):
    """The pump's g0 to g3 inputs for a gain code, tied to the logic rails."""
    if not 0 <= code < gain.GAIN_CODES:
        raise sim.SimulationError(f"gain code {code} is outside 0 to {gain.GAIN_CODES - 1}")
    return " ".join("logic_high" if (code >> bit) & 1 else "logic_low" for bit in range(4))


def pump_line(name, inputs, code, enable="logic_high"):
    """One pump fed by its own vtoi from vc, with vctrl held at vc through Vm_name."""
    return (f"Xbias_{name} vc logic_high vbp_{name} vbn_{name} icp_{name} vdd 0 vtoi\n"
            f"Vm_{name} vc vctrl_{name} 0\n"
            f"Xpump_{name} {inputs} icp_{name} {enable} logic_low {gain_nodes(code)} vctrl_{name} vdd 0 charge_pump\n")


def currents(vdd):
    # Each pump has its own vtoi on the swept vctrl, so icp follows vctrl as in the loop. The sweep
    # takes the default sparse solver: with KLU three of its seven points at tt failed gmin stepping
    # and fell back on source stepping, at 15364 Newton iterations against 2032 (run pump_tt of 4a634a0).
    deck = sim.preamble("Whalock pump currents over the control window", klu=False)
    deck += f"Vdd vdd 0 {vdd}\nVhigh high 0 {vdd}\nVlow low 0 0\nVc vc 0 {fit.GAIN_V}\n"
    deck += driver("hi", "high", "logic_high") + driver("lo", "low", "logic_low")

    # up and down at the judged codes, and up at code 15 with the pump disabled
    names = []
    for code in MISMATCH_CODES:
        deck += pump_line(f"up{code}", UP, code) + pump_line(f"dn{code}", DOWN, code)
        names += [f"up{code}", f"dn{code}"]
    deck += pump_line("off", UP, gain.GAIN_CODES - 1, "logic_low")
    names.append("off")

    columns = " ".join(f"i(Vm_{name})" for name in names)
    deck += f"""
.control
set wr_singlescale
set wr_vecnames
dc Vc {WINDOW[0]} {WINDOW[1] + 1e-6} {WINDOW_STEP}
wrdata currents.dat v(vc) {columns} v(icp_up{gain.GAIN_RESET})
.endc
.end
"""
    sim.run(deck, "currents")
    data = sim.read_wrdata(sim.work_dir() / "currents.dat")
    points = round((WINDOW[1] - WINDOW[0]) / WINDOW_STEP) + 1
    if data["v(vc)"].size != points:
        raise sim.SimulationError("the control window sweep has the wrong number of points")
    return data


def mismatch_pct(up, down):
    """Largest |up - down| over their mean across the window, in percent."""
    up = np.asarray(up, dtype=float)
    down = np.asarray(down, dtype=float)
    if up.shape != down.shape or up.ndim != 1 or up.size == 0:
        raise sim.SimulationError("up and down currents must be equal, non-empty lists")
    if not (np.all(np.isfinite(up)) and np.all(np.isfinite(down))):
        raise sim.SimulationError("a pump current is not a number")
    if np.any(up <= 0) or np.any(down <= 0):
        raise sim.SimulationError("a pump current has the wrong sign or is zero")
    return float(np.max(np.abs(up - down) / (0.5 * (up + down))) * 100)


def preset(vdd):
    deck = sim.preamble("Whalock pump preset onto the loop capacitor")
    deck += f"Vdd vdd 0 {vdd}\nVlow low 0 0\nVhigh high 0 {vdd}\n"
    deck += f"Iref_a icp_a 0 {PRESET_ICP}\nIref_b icp_b 0 {PRESET_ICP}\n"
    deck += f"Vpreset preset_source 0 PULSE(0 {vdd} 1n 80p 80p 2u 4u)\n"
    deck += driver("low", "low", "logic_low") + driver("high", "high", "logic_high")
    deck += driver("preset", "preset_source", "preset")

    # from ground and from the supply
    for name in ("a", "b"):
        deck += (f"Xpump_{name} logic_low logic_low logic_low logic_low icp_{name} logic_low preset "
                 f"{gain_nodes(gain.GAIN_RESET)} vctrl_{name} vdd 0 charge_pump\n")
        deck += f"Xcap_{name} vctrl_{name} 0 loop_cap\n"
    deck += f".ic v(vctrl_a)=0 v(vctrl_b)={vdd}\n"

    deck += """
.tran 1n 1.5u
.control
set wr_singlescale
set wr_vecnames
run
wrdata preset.dat v(preset) v(vctrl_a) v(vctrl_b)
.endc
.end
"""
    sim.run(deck, "preset")
    return sim.read_wrdata(sim.work_dir() / "preset.dat")


def balance_ps(skews_ps, charges):
    """Skew fb - ref in ps at which a comparison leaves no net charge on vctrl, from a straight-line fit."""
    try:
        skews = np.asarray(skews_ps, dtype=float)
        charges = np.asarray(charges, dtype=float)
    except (TypeError, ValueError) as error:
        raise sim.SimulationError("skews and charges must be lists of numbers") from error
    if skews.ndim != 1 or skews.shape != charges.shape or np.unique(skews).size < 2:
        raise sim.SimulationError("the balance point needs charges at two or more different skews")
    if not (np.all(np.isfinite(skews)) and np.all(np.isfinite(charges))):
        raise sim.SimulationError("a skew or charge is not a number")
    slope, intercept = np.polyfit(skews, charges, 1)
    if slope <= 0:
        raise sim.SimulationError("the charge does not rise with the skew fb - ref")
    return float(-intercept / slope)


def balance(vdd):
    deck = sim.preamble("Whalock PFD and pump balance point at the lowest gain code and icp")
    deck += f"Vdd vdd 0 {vdd}\nVlow low 0 0\nVhigh high 0 {vdd}\nVwindow window_low 0 {BALANCE_ICP_V}\n"
    deck += f"Ven en_source 0 PULSE(0 {vdd} {BALANCE_ENABLE:.4g} 80p 80p 1u 2u)\n"
    deck += driver("low", "low", "logic_low") + driver("high", "high", "logic_high")
    deck += driver("en", "en_source", "en")

    # The pump is enabled from the operating point, as it is through a lock, so its legs and the
    # icp gates need no settling inside the measured periods. en releases the PFD alone.
    delays = [skew * 1e-12 for skew in BALANCE_SKEWS_PS]

    def edges(shifts):
        points = ["0 0"]
        for index, shift in enumerate(shifts):
            rise = BALANCE_FIRST + index * BALANCE_PERIOD + shift
            fall = rise + BALANCE_PERIOD / 2
            points += [f"{rise:.6g} 0", f"{rise + 80e-12:.6g} {vdd}", f"{fall:.6g} {vdd}", f"{fall + 80e-12:.6g} 0"]
        return "PWL(" + " ".join(points) + ")"

    deck += f"Vref ref_source 0 {edges([0.0] * len(delays))}\nVfb fb_source 0 {edges(delays)}\n"
    measures = []
    for index, volts in enumerate(BALANCE_VCTRL):
        deck += driver(f"ref{index}", "ref_source", f"ref{index}")
        deck += driver(f"fb{index}", "fb_source", f"fb{index}")
        deck += f"Xpfd{index} ref{index} fb{index} en up{index} upb{index} dn{index} dnb{index} vdd 0 pfd\n"
        deck += f"Xbias{index} window_low logic_high vbp{index} vbn{index} icp_bias{index} vdd 0 vtoi\n"
        deck += f"Vicp{index} icp{index} icp_bias{index} 0\n"
        deck += (
            f"Xpump{index} up{index} upb{index} dn{index} dnb{index} icp{index} logic_high logic_low "
            f"{gain_nodes(BALANCE_CODE)} vctrl{index} vdd 0 charge_pump\n"
        )
        deck += f"Vm{index} vctrl{index} vcap{index} 0\nXcap{index} vcap{index} 0 loop_cap\n"
        deck += f".ic v(vcap{index})={volts} v(vctrl{index})={volts}\n"

        # A whole reference period a comparison, so that the idle leakage onto vctrl counts as in the loop.
        for step in range(len(delays)):
            start = BALANCE_FIRST + step * BALANCE_PERIOD - 2e-9
            measures.append(f"meas tran charge{index}_{step} INTEG i(Vm{index}) "
                            f"from={start:.4g} to={start + BALANCE_PERIOD:.4g}")
        measures.append(f"meas tran icp{index} AVG i(Vicp{index}) from=0 to={BALANCE_ENABLE:.4g}")

    middle = BALANCE_VCTRL.index(0.9)
    stop = BALANCE_FIRST + len(delays) * BALANCE_PERIOD - 2e-9
    deck += f"""
.tran 5p {stop:.4g}
.control
set wr_singlescale
set wr_vecnames
run
{chr(10).join(measures)}
wrdata pulses.dat v(upb{middle}) v(dn{middle})
.endc
.end
"""
    log = sim.run(deck, "balance")
    zeros, inputs = {}, []
    for index, volts in enumerate(BALANCE_VCTRL):
        charges = [sim.meas(log, f"charge{index}_{step}") for step in range(len(delays))]
        zeros[volts] = balance_ps(BALANCE_SKEWS_PS, charges)
        inputs.append(sim.meas(log, f"icp{index}"))
    return zeros, min(inputs), sim.read_wrdata(sim.work_dir() / "pulses.dat")


def pulse_width(time, voltage, level, active, after):
    leading, trailing = ("fall", "rise") if active == "low" else ("rise", "fall")
    begin = crossings(time, voltage, level, leading)
    begin = begin[begin > after]
    if begin.size == 0:
        raise sim.SimulationError("no PFD pulse after the measurement start")
    end = crossings(time, voltage, level, trailing)
    end = end[end > begin[0]]
    if end.size == 0:
        raise sim.SimulationError("PFD pulse did not end")
    return end[0] - begin[0]


def print_figures(figures):
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = children.ru_utime + children.ru_stime
    for name, value in figures.items():
        if not np.isfinite(value):
            raise sim.SimulationError(f"{name} is not a number")
        print(f"{name} = {value:.4g}")


def main(arguments):
    if arguments:
        raise sim.SimulationError(f"unknown arguments {' '.join(arguments)}; the bench takes none")
    sim.background()
    vdd = sim.corner()["vdd"]
    figures = {}

    # currents at every code over the window
    data = currents(vdd)
    volts = data["v(vc)"]
    up = {code: -data[f"i(Vm_up{code})"] * 1e6 for code in MISMATCH_CODES}
    down = {code: data[f"i(Vm_dn{code})"] * 1e6 for code in MISMATCH_CODES}
    reset = gain.GAIN_RESET
    for vctrl in PRINTED:
        point = int(np.argmin(np.abs(volts - vctrl)))
        figures[f"up_ua_v{volts_tag(vctrl)}"] = up[reset][point]
        figures[f"dn_ua_v{volts_tag(vctrl)}"] = down[reset][point]
    mismatch = {code: mismatch_pct(up[code], down[code]) for code in MISMATCH_CODES}
    for code in MISMATCH_CODES:
        figures[f"mismatch_pct_c{code}"] = mismatch[code]
    figures["mismatch_max_pct"] = max(mismatch.values())
    figures["off_na"] = np.max(np.abs(data["i(Vm_off)"])) * 1e9
    figures["icp_v"] = np.interp(fit.GAIN_V, volts, data[f"v(icp_up{reset})"])

    # multiplier of every code at the middle of the window
    up_codes, down_codes, _ = fit.gain_currents(vdd, sim.work_dir())
    for code, ratio in enumerate(fit.gain_ratios(up_codes, down_codes)):
        figures[f"gain_ratio_c{code}"] = ratio
    figures["icp_x1_ua"] = 0.5 * (up_codes[reset] + down_codes[reset]) * 1e6

    wave = preset(vdd)
    time = wave["time"]
    edges = crossings(time, wave["v(preset)"], vdd / 2, "rise")
    if edges.size != 1:
        raise sim.SimulationError("preset did not rise exactly once")
    sample = edges[0] + 320e-9
    figures["preset_v"] = np.interp(sample, time, wave["v(vctrl_a)"])
    figures["preset_v_from_vdd"] = np.interp(sample, time, wave["v(vctrl_b)"])
    figures["preset_final_v"] = wave["v(vctrl_a)"][-1]

    # The reset overlap is the shorter pulse of each pair: up where fb leads, down where it lags.
    zeros, lowest, pulses = balance(vdd)
    middle = BALANCE_VCTRL.index(0.9)
    leading = BALANCE_SKEWS_PS.index(min(BALANCE_SKEWS_PS))
    lagging = BALANCE_SKEWS_PS.index(max(BALANCE_SKEWS_PS))
    up_width = pulse_width(pulses["time"], pulses[f"v(upb{middle})"], vdd / 2, "low",
                           BALANCE_FIRST + leading * BALANCE_PERIOD - 1e-9)
    down_width = pulse_width(pulses["time"], pulses[f"v(dn{middle})"], vdd / 2, "high",
                             BALANCE_FIRST + lagging * BALANCE_PERIOD - 1e-9)
    figures["pfd_up_ps"] = up_width * 1e12
    figures["pfd_dn_ps"] = down_width * 1e12
    figures["pfd_pulse_ps"] = 0.5 * (up_width + down_width) * 1e12
    figures["icp_low_ua"] = lowest * 1e6
    for volts, zero in zeros.items():
        figures[f"zero_ps_v{volts:.2f}".replace(".", "p")] = zero
    figures["pump_zero_ps"] = zeros[0.9]
    figures["pump_zero_worst_ps"] = max(zeros.values(), key=abs)

    print_figures(figures)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (sim.SimulationError, ValueError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
