"""Early/late detector, dummy mux skew, reference trim steps and the lock window."""

import sys

import numpy as np

from whalock import measure, sim

PICOSECOND = 1e-12

OFFSET_BRACKET = 40e-12
OFFSET_STEPS = 10
WINDOW_BRACKET = 100e-12
WINDOW_STEPS = 7
BANDS = (0, 8, 15)
VCTRL = 0.9
RING_SKIP = 3e-9
TRIM_CODES = range(32)
TRIM_STEP = "10p"


def logic_buffer(name, level, node):
    """A static logic level through the kit buffer, as every logic output reaches the analog side."""
    return (f"v{name} {name}_in 0 {level}\n"
            f"xbuf_{name} {name}_in 0 0 vdd vdd {node} sky130_fd_sc_hd__buf_2\n")


def pwl(edges, start, ramp="60p"):
    """A piecewise-linear level with straight ramps; the edge times may be expressions."""
    points = [f"0 {start}"]
    level = start
    for time, new in edges:
        points += [f"{{{time}}} {level}", f"{{{time}+{ramp}}} {new}"]
        level = new
    return "pwl(" + " ".join(points) + ")"


def persistent(names):
    """Vectors made before the first run live in the const plot and so outlast every reset."""
    return [f"let {name} = 0" for name in names]


def bisection(steps, low, high, run, decide, keep):
    """ngspice lines that halve [low, high] steps times on the parameter skew.

    run holds the lines of one simulation, which set name_now for every name in keep,
    decide is the condition for moving the low end, and name_low and name_high follow the
    two ends. Every vector must already exist (see persistent).
    """
    lines = [f"let low = {low}", f"let high = {high}"]
    lines += [f"repeat {steps}", "let middle = (low + high) / 2", "alterparam skew = $&middle", "reset"]
    lines += run
    lines += [f"if {decide}", "let low = middle"] + [f"let {name}_low = {name}_now" for name in keep]
    lines += ["else", "let high = middle"] + [f"let {name}_high = {name}_now" for name in keep]
    lines += ["end", "end"]
    return lines


def search_vectors(keep):
    return ["low", "high", "middle"] + [f"{name}_{end}" for name in keep for end in ("now", "low", "high")]


def check(condition, message):
    if not condition:
        raise sim.SimulationError(message)


# detector offset

def offset_deck(vdd):
    # a and b fall near 2.4 ns inside the window; the falls at 0.5 and 4.0 ns lie outside it,
    # one with b first and one with a first, and must not reach early
    a_edges = [("0.5n", 0), ("1.33n", vdd), ("2.4n-skew/2", 0), ("3.3n", vdd), ("4.0n", 0), ("4.8n", vdd)]
    b_edges = [("0.48n", 0), ("1.33n", vdd), ("2.4n+skew/2", 0), ("3.3n", vdd), ("4.02n", 0), ("4.8n", vdd)]
    win_edges = [("1.6n", vdd), ("2.55n", 0)]
    half = vdd / 2
    run = [
        "tran 2p 5.5n 0 2p",
        f"meas tran ta when v(a)={half} fall=2",
        f"meas tran tb when v(b)={half} fall=2",
        "meas tran early_end find v(early) at=5.4n",
        "let skew_now = tb - ta",
        "let early_now = early_end",
    ]
    lines = [
        ".param skew=0",
        f"vdd vdd 0 {vdd}",
        f"va a_src 0 {pwl(a_edges, vdd)}",
        f"vb b_src 0 {pwl(b_edges, vdd)}",
        f"vwin win_src 0 {pwl(win_edges, 0)}",
        "xdrive_a a_src 0 0 vdd vdd a sky130_fd_sc_hd__buf_2",
        "xdrive_b b_src 0 0 vdd vdd b sky130_fd_sc_hd__buf_2",
        "xdrive_win win_src 0 0 vdd vdd win sky130_fd_sc_hd__buf_2",
        "* ring node load on both inputs",
        "xload_a a 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1",
        "xload_b b 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1",
        "xdut a b win early vdd 0 eldet",
        "xlogic early 0 0 vdd vdd early_logic sky130_fd_sc_hd__buf_2",
        # near the balance point the default abstol and vntol stop the arbiter's Newton
        # iterations with "timestep too small"; 100 pA and 10 uV are far below its currents
        ".option reltol=1e-3 abstol=1e-10 vntol=1e-5",
        ".control",
    ]
    lines += persistent(search_vectors(["skew", "early"]) + ["bracket_low", "bracket_high"])
    # both ends first (b first, then a first), then the search
    for name, skew in (("low", -OFFSET_BRACKET), ("high", OFFSET_BRACKET)):
        lines += [f"alterparam skew = {skew}", "reset"] + run
        lines += [f"let bracket_{name} = early_now"]
    lines += bisection(OFFSET_STEPS, -OFFSET_BRACKET, OFFSET_BRACKET, run, f"early_now < {half}", ["skew", "early"])
    lines += [
        'echo "bracket_low_early = $&bracket_low"',
        'echo "bracket_high_early = $&bracket_high"',
        'echo "flip_low_skew = $&skew_low"',
        'echo "flip_high_skew = $&skew_high"',
        'echo "flip_low_early = $&early_low"',
        'echo "flip_high_early = $&early_high"',
        "quit",
        ".endc",
        ".end",
    ]
    return sim.preamble("Whalock early/late detector offset", []) + "\n".join(lines) + "\n"


def detector_offset(vdd):
    log = sim.run(offset_deck(vdd), "offset")
    half = vdd / 2
    check(sim.meas(log, "bracket_low_early") < half, "early reads 1 with b falling 40 ps first")
    check(sim.meas(log, "bracket_high_early") > half, "early reads 0 with a falling 40 ps first")
    check(sim.meas(log, "flip_low_early") < half and sim.meas(log, "flip_high_early") > half,
          "the offset search lost its bracket")
    # skews at the pins, positive when a fell first
    return 0.5 * (sim.meas(log, "flip_low_skew") + sim.meas(log, "flip_high_skew"))


# mux skew at the ring's own loads

def ring_stop(band):
    # slow bands need a longer run for the same count of cycles
    return (10 + 1.2 * band) * 1e-9


def ring_deck(vdd, band):
    bits = "".join(logic_buffer(f"b{bit}", vdd if band >> bit & 1 else 0, f"b{bit}") for bit in range(4))
    return sim.preamble(f"Whalock mux skew at band {band}", ["ring"]) + f"""
vdd vdd 0 {vdd}
{logic_buffer("sel", 0, "sel")}{logic_buffer("selb", vdd, "selb")}{logic_buffer("en", vdd, "en")}{logic_buffer("ref", 0, "ref")}{bits}
vvctrl vctrl_in 0 {VCTRL}
rvctrl vctrl_in vctrl 1k
xloop vctrl 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
vicp vdd icp_top 0
xpump_diode icp icp icp_top vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 m=1

xring ref sel selb vctrl en b0 b1 b2 b3 r0 r1 r2 r3 r4 d0 icp vbp vbn vdd 0 ring
xeldet r0 d0 sel early vdd 0 eldet

* stand-ins for the counter, select and last_gate on r4 and the output buffer on r2
xload_r4a r4 0 0 vdd vdd load_r4a sky130_fd_sc_hd__buf_2
xload_r4b r4 0 0 vdd vdd load_r4b sky130_fd_sc_hd__buf_2
xload_r4c r4 0 0 vdd vdd load_r4c sky130_fd_sc_hd__buf_2
xload_r2 r2 0 0 vdd vdd load_r2 sky130_fd_sc_hd__buf_2

.ic v(r0)=0 v(r1)={vdd} v(r2)=0 v(r3)={vdd} v(r4)=0 v(d0)=0
.option reltol=1e-3
.control
set wr_singlescale
set wr_vecnames
tran 10p {ring_stop(band):.3e} 0 10p
wrdata band{band}.txt v(r0) v(d0)
quit
.endc
.end
"""


def mux_skew(vdd, band):
    sim.run(ring_deck(vdd, band), f"ring_band{band}")
    wave = sim.read_wrdata(sim.work_dir() / f"band{band}.txt")
    time = wave["time"]
    ring = measure.crossings(time, wave["v(r0)"], vdd / 2, "fall")
    dummy = measure.crossings(time, wave["v(d0)"], vdd / 2, "fall")
    ring = ring[ring > RING_SKIP]
    check(ring.size >= 4 and dummy.size >= 4, f"band {band}: fewer than four ring cycles")

    # pair every r0 edge with the nearest d0 edge, dropping an unpaired one at the end of the run
    nearest = dummy[np.argmin(np.abs(dummy[None, :] - ring[:, None]), axis=1)]
    skew = nearest - ring
    half_period = 0.5 * np.min(np.diff(ring))
    paired = np.abs(skew) < 0.5 * half_period
    check(np.count_nonzero(paired) >= ring.size - 1, f"band {band}: r0 and d0 edges do not pair up")
    return float(np.mean(skew[paired]))


# trim steps

def trim_deck(vdd):
    # One instance with the code stepped, so that every code sees the same mismatch. The
    # first reference period only sets the load nodes up, the second is measured.
    half = vdd / 2
    lines = [f"vdd vdd 0 {vdd}",
             f"vref ref_src 0 pulse(0 {vdd} 0.3n 60p 60p 1.94n 12n)",
             "xref ref_src 0 0 vdd vdd in sky130_fd_sc_hd__buf_2"]
    lines += [".param " + " ".join(f"code{bit}=0" for bit in range(5))]
    lines += [logic_buffer(f"t{bit}", f"{{code{bit}}}", f"t{bit}").rstrip() for bit in range(5)]
    lines += ["xtrim in out t0 t1 t2 t3 t4 vdd 0 trim_delay",
              "* the PFD and lock_window reference inputs",
              "xload out 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1",
              ".option reltol=1e-3", ".control"]
    for code in TRIM_CODES:
        lines += [f"alterparam code{bit} = {vdd if code >> bit & 1 else 0}" for bit in range(5)]
        lines += ["reset", f"tran {TRIM_STEP} 15.5n 0 {TRIM_STEP}",
                  f"meas tran in_rise when v(in)={half} rise=2",
                  f"meas tran out_rise when v(out)={half} rise=2",
                  f"meas tran in_fall when v(in)={half} fall=2",
                  f"meas tran out_fall when v(out)={half} fall=2",
                  "let rise_delay = out_rise - in_rise",
                  "let fall_delay = out_fall - in_fall",
                  f'echo "trim_rise_{code} = $&rise_delay"',
                  f'echo "trim_fall_{code} = $&fall_delay"',
                  "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return sim.preamble("Whalock reference trim steps", []) + "\n".join(lines) + "\n"


def trim_delays(vdd):
    """Rising and falling delay of every code, from the second reference period."""
    log = sim.run(trim_deck(vdd), "trim")
    return {edge: np.array([sim.meas(log, f"trim_{edge}_{code}") for code in TRIM_CODES])
            for edge in ("rise", "fall")}


# lock window

def window_deck(vdd):
    half = vdd / 2
    # frame: launch at 0.2 ns, window opens at 2.5 ns, ref at 3 ns, fb at 3 ns + skew
    ref_edges = [("3n", vdd)]
    fb_edges = [("3n+skew", vdd), ("3.6n", 0)]
    arm_edges = [("0.2n", vdd), ("2.5n", 0), ("3.6n", vdd)]
    run = [
        "tran 4p 4.4n 0 4p",
        f"meas tran tref when v(ref)={half} rise=1",
        f"meas tran tfb when v(fb)={half} rise=1",
        "meas tran inwin_end find v(inwin) at=4.3n",
        "meas tran fast_end find v(fast) at=4.3n",
        "let skew_now = tfb - tref",
        "let inwin_now = inwin_end",
        "let fast_now = fast_end",
    ]
    lines = [
        ".param skew=0",
        f"vdd vdd 0 {vdd}",
        f"vref ref_src 0 {pwl(ref_edges, 0)}",
        f"vfb fb_src 0 {pwl(fb_edges, 0)}",
        f"varm arm_src 0 {pwl(arm_edges, 0)}",
        "xdrive_ref ref_src 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2",
        "xdrive_fb fb_src 0 0 vdd vdd fb sky130_fd_sc_hd__buf_2",
        "xdrive_arm arm_src 0 0 vdd vdd arm sky130_fd_sc_hd__buf_2",
        "xdut ref fb arm fast inwin vdd 0 lock_window",
        "xlogic_fast fast 0 0 vdd vdd fast_logic sky130_fd_sc_hd__buf_2",
        "xlogic_inwin inwin 0 0 vdd vdd inwin_logic sky130_fd_sc_hd__buf_2",
        ".option reltol=1e-3",
        ".control",
    ]
    keep = ["skew", "inwin", "fast"]
    lines += persistent(search_vectors(keep))
    # fb late: the low end holds inwin, the high end has left the window
    lines += bisection(WINDOW_STEPS, 0, WINDOW_BRACKET, run, f"inwin_now > {half}", keep)
    lines += ['echo "late_inside_skew = $&skew_low"', 'echo "late_outside_skew = $&skew_high"',
              'echo "late_inside_level = $&inwin_low"', 'echo "late_outside_level = $&inwin_high"',
              'echo "late_fast_level = $&fast_high"']
    # fb early, searched the same way on the negative side
    lines += bisection(WINDOW_STEPS, 0, -WINDOW_BRACKET, run, f"inwin_now > {half}", keep)
    lines += ['echo "early_inside_skew = $&skew_low"', 'echo "early_outside_skew = $&skew_high"',
              'echo "early_inside_level = $&inwin_low"', 'echo "early_outside_level = $&inwin_high"',
              'echo "early_fast_level = $&fast_high"']
    lines += ["quit", ".endc", ".end"]
    return sim.preamble("Whalock lock window width", []) + "\n".join(lines) + "\n"


def slip_deck(vdd):
    # A normal frame with fb 10 ps early sets both outputs. In the next frame the reference
    # edge at 8 ns finds no fb (a missed injection), fb follows at 9 ns and a second
    # reference edge at 11 ns injects; only the first edge counts, so both outputs must
    # read 0 from then on.
    ref_edges = [("3n", vdd), ("5n", 0), ("8n", vdd), ("9.5n", 0), ("11n", vdd)]
    fb_edges = [("2.99n", vdd), ("3.3n", 0), ("9n", vdd), ("11.2n", 0)]
    arm_edges = [("0.2n", vdd), ("2.6n", 0), ("3.3n", vdd), ("10n", 0), ("11.2n", vdd)]
    return sim.preamble("Whalock lock window after a missed injection", []) + f"""
vdd vdd 0 {vdd}
vref ref_src 0 {pwl(ref_edges, 0)}
vfb fb_src 0 {pwl(fb_edges, 0)}
varm arm_src 0 {pwl(arm_edges, 0)}
xdrive_ref ref_src 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2
xdrive_fb fb_src 0 0 vdd vdd fb sky130_fd_sc_hd__buf_2
xdrive_arm arm_src 0 0 vdd vdd arm sky130_fd_sc_hd__buf_2
xdut ref fb arm fast inwin vdd 0 lock_window
xlogic_fast fast 0 0 vdd vdd fast_logic sky130_fd_sc_hd__buf_2
xlogic_inwin inwin 0 0 vdd vdd inwin_logic sky130_fd_sc_hd__buf_2
.option reltol=1e-3
.control
tran 5p 12.4n 0 5p
meas tran normal_fast find v(fast) at=7.9n
meas tran normal_inwin find v(inwin) at=7.9n
meas tran slip_fast_max max v(fast) from=9.8n to=12.4n
meas tran slip_inwin_max max v(inwin) from=9.8n to=12.4n
quit
.endc
.end
"""


def lock_window(vdd):
    half = vdd / 2
    log = sim.run(window_deck(vdd), "window")
    widths = {}
    for side in ("late", "early"):
        check(sim.meas(log, f"{side}_inside_level") > half and sim.meas(log, f"{side}_outside_level") < half,
              f"inwin never changed with fb {side} within {WINDOW_BRACKET / PICOSECOND:.0f} ps")
        widths[side] = 0.5 * abs(sim.meas(log, f"{side}_inside_skew") + sim.meas(log, f"{side}_outside_skew"))
    check(sim.meas(log, "late_fast_level") < half, "fast reads 1 with fb late")
    check(sim.meas(log, "early_fast_level") > half, "fast reads 0 with fb early")

    log = sim.run(slip_deck(vdd), "slip")
    check(sim.meas(log, "normal_fast") > half and sim.meas(log, "normal_inwin") > half,
          "a frame with fb 10 ps early does not read fast and inwin")
    check(sim.meas(log, "slip_fast_max") < half, "a missed injection reads fast")
    check(sim.meas(log, "slip_inwin_max") < half, "a missed injection reads inwin")
    return widths


def main():
    vdd = sim.corner()["vdd"]

    offset = detector_offset(vdd)
    skews = {band: mux_skew(vdd, band) for band in BANDS}
    delays = trim_delays(vdd)
    widths = lock_window(vdd)

    rise_steps = np.diff(delays["rise"])
    check(np.all(rise_steps > 0), "the rising delay is not monotonic in the trim code")

    print(f"offset_ps = {abs(offset) / PICOSECOND:.2f}")
    print(f"offset_signed_ps = {offset / PICOSECOND:.2f}")
    print(f"mux_skew_ps = {max(abs(skew) for skew in skews.values()) / PICOSECOND:.2f}")
    for band, skew in skews.items():
        print(f"mux_skew_band{band}_ps = {skew / PICOSECOND:.2f}")
    print(f"trim_lsb_ps = {rise_steps.max() / PICOSECOND:.2f}")
    print(f"trim_lsb_min_ps = {rise_steps.min() / PICOSECOND:.2f}")
    print(f"trim_range_ps = {(delays['rise'][-1] - delays['rise'][0]) / PICOSECOND:.1f}")
    print(f"trim_delay_code0_ps = {delays['rise'][0] / PICOSECOND:.1f}")
    print(f"trim_delay_code16_ps = {delays['rise'][16] / PICOSECOND:.1f}")
    print(f"trim_fall_lsb_ps = {np.diff(delays['fall']).max() / PICOSECOND:.2f}")
    print(f"trim_fall_range_ps = {(delays['fall'][-1] - delays['fall'][0]) / PICOSECOND:.1f}")
    print(f"inwin_width_ps = {max(widths.values()) / PICOSECOND:.1f}")
    print(f"inwin_late_ps = {widths['late'] / PICOSECOND:.1f}")
    print(f"inwin_early_ps = {widths['early'] / PICOSECOND:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sim.SimulationError, measure.MeasurementError) as error:
        print(f"eldet bench failed: {error}", file=sys.stderr)
        sys.exit(1)
