"""Charge pump, loop capacitor and PFD bench."""

import resource
import sys

import numpy as np

from whalock import sim
from whalock.measure import crossings

ICP = 46e-6
WINDOW = (0.6, 1.2)
WINDOW_STEP = 0.1
PRINTED = (0.6, 0.9, 1.2)
OFFSETS_PS = (20, 10, 0, -10, -20)
REF_PERIOD = 10e-9

# balance point at the loop's own pump currents and reference period
# the loop's lowest pump current, where a charge error is the most picoseconds
BALANCE_CURRENTS = (10e-6,)
BALANCE_VCTRL = (0.65, 0.9, 1.15)
BALANCE_SKEWS_PS = (-20, 20)
BALANCE_PERIOD = 20e-9
BALANCE_FIRST = 15e-9


def driver(name, source, node):
    return f"X{name} {source} 0 0 vdd vdd {node} sky130_fd_sc_hd__buf_2\n"


def volts_tag(volts):
    return f"{volts:.1f}".replace(".", "p")


def offset_tag(picoseconds):
    if picoseconds == 0:
        return "0"
    return ("p" if picoseconds > 0 else "m") + str(abs(picoseconds))


def currents(vdd):
    # The current source on icp stands in for the vtoi, which sinks the reference from icp in the loop.
    deck = sim.preamble("Whalock pump currents over the control window")
    deck += f"Vdd vdd 0 {vdd}\nVhigh high 0 {vdd}\nVlow low 0 0\nVc vc 0 0.9\n"
    deck += driver("hi", "high", "logic_high") + driver("lo", "low", "logic_low")

    # up only, down only, and up with the pump disabled
    cases = {
        "up": ("logic_high logic_low logic_low logic_high", "logic_high"),
        "dn": ("logic_low logic_high logic_high logic_low", "logic_high"),
        "off": ("logic_high logic_low logic_low logic_high", "logic_low"),
    }
    for name, (inputs, enable) in cases.items():
        deck += f"Iref_{name} icp_{name} 0 {ICP}\n"
        deck += f"Vm_{name} vc vctrl_{name} 0\n"
        deck += f"Xpump_{name} {inputs} icp_{name} {enable} logic_low vctrl_{name} vdd 0 charge_pump\n"

    deck += f"""
.control
set wr_singlescale
set wr_vecnames
dc Vc {WINDOW[0]} {WINDOW[1]} {WINDOW_STEP}
wrdata currents.dat v(vc) i(Vm_up) i(Vm_dn) i(Vm_off) v(icp_up)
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
    deck += f"Vdd vdd 0 {vdd}\nVlow low 0 0\nIref_a icp_a 0 {ICP}\nIref_b icp_b 0 {ICP}\n"
    deck += f"Vpreset preset_source 0 PULSE(0 {vdd} 1n 80p 80p 2u 4u)\n"
    deck += driver("low", "low", "logic_low") + driver("preset", "preset_source", "preset")

    # from ground and from the supply
    for name in ("a", "b"):
        deck += f"Xpump_{name} logic_low logic_low logic_low logic_low icp_{name} logic_low preset vctrl_{name} vdd 0 charge_pump\n"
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


def pfd_charge(vdd):
    deck = sim.preamble("Whalock PFD driving the pump into the loop capacitor")
    deck += f"Vdd vdd 0 {vdd}\nVlow low 0 0\n"
    deck += f"Vref ref_source 0 PULSE(0 {vdd} 5n 80p 80p 4.92n {REF_PERIOD})\n"
    deck += f"Ven en_source 0 PULSE(0 {vdd} 6n 80p 80p 1u 2u)\n"
    deck += driver("low", "low", "logic_low") + driver("en", "en_source", "en")

    # one PFD, pump and capacitor for every offset, fb delayed by the offset
    for index, offset in enumerate(OFFSETS_PS):
        start = 5e-9 + offset * 1e-12
        deck += f"Vfb{index} fb_source{index} 0 PULSE(0 {vdd} {start:.4e} 80p 80p 4.92n {REF_PERIOD})\n"
        deck += driver(f"ref{index}", "ref_source", f"ref{index}")
        deck += driver(f"fb{index}", f"fb_source{index}", f"fb{index}")
        deck += f"Xpfd{index} ref{index} fb{index} en up{index} upb{index} dn{index} dnb{index} vdd 0 pfd\n"
        deck += f"Iref{index} icp{index} 0 {ICP}\n"
        deck += (
            f"Xpump{index} up{index} upb{index} dn{index} dnb{index} icp{index} en logic_low "
            f"vctrl{index} vdd 0 charge_pump\n"
        )
        deck += f"Vm{index} vctrl{index} vcap{index} 0\nXcap{index} vcap{index} 0 loop_cap\n"
        deck += f".ic v(vcap{index})=0.9 v(vctrl{index})=0.9\n"

    # The first comparison after en is at 15 ns, and the charge is taken from the second one at 25 ns.
    measures = []
    for index in range(len(OFFSETS_PS)):
        measures.append(f"meas tran start{index} INTEG i(Vm{index}) from=8n to=14n")
        measures.append(f"meas tran charge{index} INTEG i(Vm{index}) from=24n to=29n")
    center = OFFSETS_PS.index(0)
    deck += f"""
.tran 5p 30n
.control
set wr_singlescale
set wr_vecnames
run
{chr(10).join(measures)}
wrdata pulses.dat v(upb{center}) v(dn{center})
.endc
.end
"""
    log = sim.run(deck, "pfd")
    charges = [sim.meas(log, f"charge{index}") for index in range(len(OFFSETS_PS))]
    starts = [sim.meas(log, f"start{index}") for index in range(len(OFFSETS_PS))]
    return charges, starts, sim.read_wrdata(sim.work_dir() / "pulses.dat"), center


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
    deck = sim.preamble("Whalock PFD and pump balance point at the loop's currents")
    deck += f"Vdd vdd 0 {vdd}\nVlow low 0 0\n"
    deck += f"Ven en_source 0 PULSE(0 {vdd} 6n 80p 80p 1u 2u)\n"
    deck += driver("low", "low", "logic_low") + driver("en", "en_source", "en")

    # the first comparison after en only settles the PFD, then one comparison a period at each skew
    delays = [0.0] + [skew * 1e-12 for skew in BALANCE_SKEWS_PS]

    def edges(shifts):
        points = ["0 0"]
        for index, shift in enumerate(shifts):
            rise = BALANCE_FIRST + index * BALANCE_PERIOD + shift
            fall = rise + BALANCE_PERIOD / 2
            points += [f"{rise:.6g} 0", f"{rise + 80e-12:.6g} {vdd}", f"{fall:.6g} {vdd}", f"{fall + 80e-12:.6g} 0"]
        return "PWL(" + " ".join(points) + ")"

    deck += f"Vref ref_source 0 {edges([0.0] * len(delays))}\nVfb fb_source 0 {edges(delays)}\n"
    cases = [(current, volts) for current in BALANCE_CURRENTS for volts in BALANCE_VCTRL]
    measures = []
    for index, (current, volts) in enumerate(cases):
        deck += driver(f"ref{index}", "ref_source", f"ref{index}")
        deck += driver(f"fb{index}", "fb_source", f"fb{index}")
        deck += f"Xpfd{index} ref{index} fb{index} en up{index} upb{index} dn{index} dnb{index} vdd 0 pfd\n"
        deck += f"Iref{index} icp{index} 0 {current}\n"
        deck += (
            f"Xpump{index} up{index} upb{index} dn{index} dnb{index} icp{index} en logic_low "
            f"vctrl{index} vdd 0 charge_pump\n"
        )
        deck += f"Vm{index} vctrl{index} vcap{index} 0\nXcap{index} vcap{index} 0 loop_cap\n"
        deck += f".ic v(vcap{index})={volts} v(vctrl{index})={volts}\n"

        # A whole reference period a comparison, so that the idle leakage onto vctrl counts as in the loop.
        for step in range(1, len(delays)):
            start = BALANCE_FIRST + step * BALANCE_PERIOD - 2e-9
            measures.append(f"meas tran charge{index}_{step} INTEG i(Vm{index}) "
                            f"from={start:.4g} to={start + BALANCE_PERIOD:.4g}")

    stop = BALANCE_FIRST + len(delays) * BALANCE_PERIOD - 2e-9
    deck += f"""
.tran 5p {stop:.4g}
.control
run
{chr(10).join(measures)}
.endc
.end
"""
    log = sim.run(deck, "balance")
    zeros = {}
    for index, case in enumerate(cases):
        charges = [sim.meas(log, f"charge{index}_{step}") for step in range(1, len(delays))]
        zeros[case] = balance_ps(BALANCE_SKEWS_PS, charges)
    return zeros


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
    vdd = sim.corner()["vdd"]
    figures = {}

    data = currents(vdd)
    up = -data["i(Vm_up)"] * 1e6
    down = data["i(Vm_dn)"] * 1e6
    for vctrl in PRINTED:
        point = int(np.argmin(np.abs(data["v(vc)"] - vctrl)))
        figures[f"up_ua_v{volts_tag(vctrl)}"] = up[point]
        figures[f"dn_ua_v{volts_tag(vctrl)}"] = down[point]
    figures["mismatch_max_pct"] = mismatch_pct(up, down)
    figures["off_na"] = np.max(np.abs(data["i(Vm_off)"])) * 1e9
    figures["icp_v"] = np.interp(0.9, data["v(vc)"], data["v(icp_up)"])

    wave = preset(vdd)
    time = wave["time"]
    edges = crossings(time, wave["v(preset)"], vdd / 2, "rise")
    if edges.size != 1:
        raise sim.SimulationError("preset did not rise exactly once")
    sample = edges[0] + 320e-9
    figures["preset_v"] = np.interp(sample, time, wave["v(vctrl_a)"])
    figures["preset_v_from_vdd"] = np.interp(sample, time, wave["v(vctrl_b)"])
    figures["preset_final_v"] = wave["v(vctrl_a)"][-1]

    charges, starts, pulses, center = pfd_charge(vdd)
    for offset, charge in zip(OFFSETS_PS, charges):
        figures[f"pfd_charge_fc_{offset_tag(offset)}"] = charge * 1e15
    figures["pfd_start_fc"] = max(starts, key=abs) * 1e15
    up_width = pulse_width(pulses["time"], pulses[f"v(upb{center})"], vdd / 2, "low", 20e-9)
    down_width = pulse_width(pulses["time"], pulses[f"v(dn{center})"], vdd / 2, "high", 20e-9)
    figures["pfd_up_ps"] = up_width * 1e12
    figures["pfd_dn_ps"] = down_width * 1e12
    figures["pfd_pulse_ps"] = 0.5 * (up_width + down_width) * 1e12

    zeros = balance(vdd)
    for (current, volts), zero in zeros.items():
        figures[f"zero_ps_{round(current * 1e6)}ua_v{volts:.2f}".replace(".", "p")] = zero
    figures["pump_zero_ps"] = zeros[(BALANCE_CURRENTS[0], 0.9)]
    figures["pump_zero_worst_ps"] = max(zeros.values(), key=abs)

    print_figures(figures)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (sim.SimulationError, ValueError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
