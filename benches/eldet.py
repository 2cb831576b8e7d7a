"""Early/late detector, dummy mux skew, reference trim steps and the lock window."""

import os
import sys

import numpy as np

from whalock import measure, sim

PICOSECOND = 1e-12

OFFSET_BRACKET = 40e-12
OFFSET_STEPS = 7
END_STEP = "20p"
FAST_BRACKET = 30e-12
FAST_STEPS = 5
WINDOW_LOW = 20e-12
WINDOW_HIGH = 150e-12
WINDOW_STEPS = 7
# The early edge is searched within EARLY_SPAN either side of the late edge's mirror at the pins,
# less the drive offset that fast's flip measured (6.9 ps in sample 2 at ss_hot). inwin's
# centre lay within 1.6 ps of ref at tt and within 3.2 ps at ss_hot and ff_cold (mismatch samples
# of 4a634a0), so the two edges differ by at most 6.4 ps there.
EARLY_SPAN = 16e-12
EARLY_STEPS = 5
# The arbiters are read 50 ps before the run ends. At tt the late edge read at 1.15 ns equals that
# read at 1.35 and 1.75 ns, and at 1.05 ns it moves 0.3 ps (window deck of sample 1 of 4a634a0 with
# 11 steps); ss_hot keeps the 1.4 ns that the slow capture set.
WINDOW_STOP = {"ff": 1.25e-9, "tt": 1.25e-9, "ss": 1.4e-9}
PAIR_WINDOW = 50e-12
PAIR_STEPS = 4
BANDS = (0, 8, 15)
VCTRL = 0.9
RING_SKIP = 0.5e-9
TRIM_CODES = range(32)
TRIM_STEP = "10p"
TRIM_PERIOD = 1.4e-9
RAMP = 60e-12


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


class Stimulus:
    """A PWL source whose edges move with the searched skew.

    Each edge is (time, share, level): it lies at time + share * skew. The netlist line
    holds the source at zero skew, and alter_lines rewrites it from the control vector
    skew, so that a search needs no reset and keeps the parsed circuit.
    """

    def __init__(self, name, nodes, start, edges):
        self.name = name
        self.nodes = nodes
        self.start = start
        self.edges = edges

    def points(self, skew=0.0):
        points = [(0.0, self.start)]
        level = self.start
        for time, share, new in self.edges:
            moved = time + share * skew
            points += [(moved, level), (moved + RAMP, new)]
            level = new
        return points

    def line(self, skew=0.0):
        text = " ".join(f"{time:.6e} {level}" for time, level in self.points(skew))
        return f"v{self.name} {self.nodes} pwl({text})"

    def alter_lines(self):
        lines = []
        values = [f"0 {self.start}"]
        level = self.start
        for index, (time, share, new) in enumerate(self.edges):
            lines.append(f"let {self.name}_{index} = {time:.6e} + {share} * skew")
            lines.append(f"let {self.name}_{index}r = {self.name}_{index} + {RAMP:.3e}")
            values += [f"$&{self.name}_{index} {level}", f"$&{self.name}_{index}r {new}"]
            level = new
        lines.append(f"alter @v{self.name}[pwl] = [ {' '.join(values)} ]")
        return lines


def persistent(names):
    """Vectors made before the first run live in the const plot and so outlast every run."""
    return [f"let {name} = 0" for name in names]


def bisection(steps, low, high, run, decide, keep, tag):
    """ngspice lines that halve [low, high] steps times on the vector skew.

    run holds the lines of one simulation, which set name_now for every name in keep,
    decide is the condition for moving the low end, and name_low and name_high follow the
    two ends. Every vector must already exist (see persistent). tag_ends reads 3 once both
    ends have moved, so that a search whose edge lies outside [low, high] fails (see ends_moved)
    instead of reading an end left over from an earlier search.
    """
    lines = [f"let low = {low}", f"let high = {high}", "let moved_low = 0", "let moved_high = 0"]
    lines += [f"repeat {steps}", "let skew = (low + high) / 2"]
    lines += run
    lines += [f"if {decide}", "let low = skew", "let moved_low = 1"]
    lines += [f"let {name}_low = {name}_now" for name in keep]
    lines += ["else", "let high = skew", "let moved_high = 1"]
    lines += [f"let {name}_high = {name}_now" for name in keep]
    lines += ["end", "end", "let ends = moved_low + 2 * moved_high", echo(f"{tag}_ends", "ends")]
    return lines


def search_vectors(keep):
    ends = ["low", "high", "skew", "moved_low", "moved_high", "ends"]
    return ends + [f"{name}_{end}" for name in keep for end in ("now", "low", "high")]


def ends_moved(log, tag):
    return sim.meas(log, f"{tag}_ends") == 3


def echo(name, vector):
    return f'echo "{name} = $&{vector}"'


def check(condition, message):
    if not condition:
        raise sim.SimulationError(message)


class Runs:
    """ngspice runs of one bench sample, with their CPU time."""

    def __init__(self):
        self.cpu_s = {}

    def run(self, deck, name):
        log, cpu_s = sim.run_timed(deck, name)
        self.cpu_s[name] = cpu_s
        return log


# detector offset

def offset_deck(vdd):
    # The window event comes first and the search stops after it. The two end runs go on
    # through falls outside the window, b first and then a first, which must leave early alone,
    # and then through a second window with b 40 ps first, which must write early to 0 from
    # either state.
    half = vdd / 2
    stimuli = [
        Stimulus("a", "a_src 0", vdd, [(0.35e-9, -0.5, 0), (1.0e-9, 0, vdd), (1.42e-9, 0, 0),
                                       (1.9e-9, 0, vdd), (2.2e-9, 0, 0), (2.7e-9, 0, vdd),
                                       (3.24e-9, 0, 0), (3.8e-9, 0, vdd)]),
        Stimulus("b", "b_src 0", vdd, [(0.35e-9, 0.5, 0), (1.0e-9, 0, vdd), (1.4e-9, 0, 0),
                                       (1.9e-9, 0, vdd), (2.22e-9, 0, 0), (2.7e-9, 0, vdd),
                                       (3.2e-9, 0, 0), (3.8e-9, 0, vdd)]),
    ]
    win = Stimulus("win", "win_src 0", 0, [(0.1e-9, 0, vdd), (0.65e-9, 0, 0), (2.95e-9, 0, vdd),
                                           (3.5e-9, 0, 0)])
    alter = [line for stimulus in stimuli for line in stimulus.alter_lines()]
    measures = [
        f"meas tran ta when v(a)={half} fall=1",
        f"meas tran tb when v(b)={half} fall=1",
        "meas tran early_window find v(early) at=1.55n",
        "let skew_now = tb - ta",
        "let early_now = early_window",
    ]
    search = alter + ["tran 5p 1.6n 0 5p"] + measures + ["destroy all"]
    lines = [f"vdd vdd 0 {vdd}"] + [stimulus.line() for stimulus in stimuli] + [win.line()]
    lines += [
        "xdrive_a a_src 0 0 vdd vdd a sky130_fd_sc_hd__buf_2",
        "xdrive_b b_src 0 0 vdd vdd b sky130_fd_sc_hd__buf_2",
        "xdrive_win win_src 0 0 vdd vdd win sky130_fd_sc_hd__buf_2",
        "* ring node load on both inputs",
        "xload_a a 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1",
        "xload_b b 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1",
        "xdut a b win early vdd 0 eldet",
        "xlogic early 0 0 vdd vdd early_logic sky130_fd_sc_hd__buf_2",
        f".ic v(xdut.e)=0 v(xdut.eb)={vdd}",
        # near the balance point the default abstol and vntol stop the arbiter's Newton
        # iterations with "timestep too small"; 100 pA and 10 uV are far below its currents
        ".option reltol=1e-3 abstol=1e-10 vntol=1e-5",
        ".control",
    ]
    lines += persistent(search_vectors(["skew", "early"]))
    # Both ends run the whole stimulus, b first and then a first. Their 40 ps skews lie far from the
    # balance, so they take 20 ps steps. At tt every level they read sat on the same rail as with
    # 5 ps steps, within 0.12 mV, at 3242 time points against 4566 for the deck (sample 1 of 4a634a0).
    for name, skew in (("low", -OFFSET_BRACKET), ("high", OFFSET_BRACKET)):
        lines += [f"let skew = {skew}"] + alter + [f"tran {END_STEP} 4.4n 0 {END_STEP}"] + measures
        lines += ["meas tran early_after find v(early) at=2.9n",
                  "meas tran early_again find v(early) at=4.35n",
                  echo(f"end_{name}_early", "early_window"), echo(f"end_{name}_after", "early_after"),
                  echo(f"end_{name}_again", "early_again"), "destroy all"]
    lines += bisection(OFFSET_STEPS, -OFFSET_BRACKET, OFFSET_BRACKET, search, f"early_now < {half}",
                       ["skew", "early"], "flip")
    lines += [echo("flip_low_skew", "skew_low"), echo("flip_high_skew", "skew_high"),
              echo("flip_low_early", "early_low"), echo("flip_high_early", "early_high"),
              "quit", ".endc", ".end"]
    return sim.preamble("Whalock early/late detector offset", []) + "\n".join(lines) + "\n"


def detector_offset(runs, vdd):
    log = runs.run(offset_deck(vdd), "offset")
    half = vdd / 2
    check(sim.meas(log, "end_low_early") < half, "early reads 1 with b falling 40 ps first")
    check(sim.meas(log, "end_high_early") > half, "early reads 0 with a falling 40 ps first")
    for end in ("low", "high"):
        check((sim.meas(log, f"end_{end}_early") > half) == (sim.meas(log, f"end_{end}_after") > half),
              "a fall outside the window changed early")
        check(sim.meas(log, f"end_{end}_again") < half, "a second window with b 40 ps first left early at 1")
    check(ends_moved(log, "flip") and sim.meas(log, "flip_low_early") < half
          and sim.meas(log, "flip_high_early") > half, "the offset search lost its bracket")
    # skews at the pins, positive when a fell first
    return 0.5 * (sim.meas(log, "flip_low_skew") + sim.meas(log, "flip_high_skew"))


# mux skew at the ring's own loads

# ring period against band at tt, and how much slower each process runs
RING_PERIOD = (1.0e-9, 0.083e-9)
PROCESS_SLOWDOWN = {"ff": 1.0, "tt": 1.0}
# High res and cap slow the ff ring at band 15 by half (2.70 against 1.79 ns at -40 C), which
# leaves fewer than three whole periods in the ff window, so that pair has its own factor.
PASSIVES_SLOWDOWN = {("ff", "high"): 1.25}


def ring_stop(band, process, passives=""):
    # three falls after the skip, with half a period to spare; an unlisted process is taken
    # as slow as ss
    slowdown = PASSIVES_SLOWDOWN.get((process, passives), PROCESS_SLOWDOWN.get(process, 1.6))
    period = (RING_PERIOD[0] + RING_PERIOD[1] * band) * slowdown
    return RING_SKIP + 3.5 * period


def ring_deck(vdd, process, passives=""):
    bits = "".join(logic_buffer(f"b{bit}", 0, f"b{bit}") for bit in range(4))
    runs = []
    for band in BANDS:
        runs += [f"alter @vb{bit}[dc] = {vdd if band >> bit & 1 else 0}" for bit in range(4)]
        runs += [f"tran 10p {ring_stop(band, process, passives):.3e} 0 10p", f"wrdata band{band}.txt v(r0) v(d0)", "destroy all"]
    control = "\n".join(runs)
    return sim.preamble("Whalock mux skew at bands " + ", ".join(map(str, BANDS)), ["ring"]) + f"""
vdd vdd 0 {vdd}
{logic_buffer("sel", 0, "sel")}{logic_buffer("selb", vdd, "selb")}{logic_buffer("en", vdd, "en")}{logic_buffer("ref", 0, "ref")}{bits}
vvctrl vctrl_in 0 {VCTRL}
rvctrl vctrl_in vctrl 1k
xloop vctrl 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
{sim.ICP_LOAD}
xring ref sel selb vctrl en b0 b1 b2 b3 r0 r1 r2 r3 r4 d0 icp vbp vbn vdd 0 ring
xeldet r0 d0 sel early vdd 0 eldet
* lock_window's pair inputs, the same inverter on r0 and d0
xwindow_ap r0_n r0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 m=1
xwindow_an r0_n r0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 m=1
xwindow_bp d0_n d0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 m=1
xwindow_bn d0_n d0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 m=1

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
{control}
quit
.endc
.end
"""


def pair_skew(time, ring_wave, dummy_wave, level, skip=RING_SKIP):
    """Mean delay of the d0 falls after their r0 falls, from the fall after skip on."""
    ring = measure.crossings(time, ring_wave, level, "fall")
    dummy = measure.crossings(time, dummy_wave, level, "fall")
    ring = ring[ring > skip]
    if ring.size < 3 or dummy.size < 3:
        raise measure.MeasurementError("fewer than three ring cycles after the skip")

    # pair every r0 edge with the nearest d0 edge, dropping an unpaired one at the end of the run
    nearest = dummy[np.argmin(np.abs(dummy[None, :] - ring[:, None]), axis=1)]
    skew = nearest - ring
    half_period = 0.5 * np.min(np.diff(ring))
    paired = np.abs(skew) < 0.5 * half_period
    if np.count_nonzero(paired) < ring.size - 1:
        raise measure.MeasurementError("r0 and d0 edges do not pair up")
    return float(np.mean(skew[paired]))


def mux_skews(runs, vdd, process, passives=""):
    runs.run(ring_deck(vdd, process, passives), "ring")
    skews = {}
    for band in BANDS:
        wave = sim.read_wrdata(sim.work_dir() / f"band{band}.txt")
        try:
            skews[band] = pair_skew(wave["time"], wave["v(r0)"], wave["v(d0)"], vdd / 2)
        except measure.MeasurementError as error:
            raise sim.SimulationError(f"band {band}: {error}") from error
    return skews


# trim steps

def trim_deck(vdd):
    # One instance with the code stepped, so that every code sees the same mismatch. Each
    # code starts from its own operating point and its first edges are measured, because a
    # switched-off load node floats and a code reached by stepping leaves it where the last
    # code did.
    half = vdd / 2
    lines = [f"vdd vdd 0 {vdd}",
             f"vref ref_src 0 pulse(0 {vdd} 0.3n 60p 60p 0.7n {TRIM_PERIOD:.3e})",
             "xref ref_src 0 0 vdd vdd in sky130_fd_sc_hd__buf_2"]
    lines += [logic_buffer(f"t{bit}", 0, f"t{bit}").rstrip() for bit in range(5)]
    lines += ["xtrim in out t0 t1 t2 t3 t4 vdd 0 trim_delay",
              "* the PFD and lock_window reference inputs",
              "xload out 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1",
              ".option reltol=1e-3", ".control"]
    for code in TRIM_CODES:
        lines += [f"alter @vt{bit}[dc] = {vdd if code >> bit & 1 else 0}" for bit in range(5)]
        lines += [f"tran {TRIM_STEP} 1.7n 0 {TRIM_STEP}",
                  f"meas tran in_rise when v(in)={half} rise=1",
                  f"meas tran out_rise when v(out)={half} rise=1",
                  f"meas tran in_fall when v(in)={half} fall=1",
                  f"meas tran out_fall when v(out)={half} fall=1",
                  "let rise_delay = out_rise - in_rise",
                  "let fall_delay = out_fall - in_fall",
                  echo(f"trim_rise_{code}", "rise_delay"),
                  echo(f"trim_fall_{code}", "fall_delay"),
                  "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return sim.preamble("Whalock reference trim steps", []) + "\n".join(lines) + "\n"


def trim_delays(runs, vdd):
    """Rising and falling delay of every code."""
    log = runs.run(trim_deck(vdd), "trim")
    return {edge: np.array([sim.meas(log, f"trim_{edge}_{code}") for code in TRIM_CODES])
            for edge in ("rise", "fall")}


# lock window and detector pair

def window_stimuli(vdd):
    """Sources of the lock window runs at zero skew; the searched edges carry a share of skew."""
    still = [(20e-9, 0, vdd)]
    return {
        # one frame from a cleared start: the window opens at 0.15 ns, ref rises at 0.3 ns
        # and fb at 0.3 ns + skew
        "window": [Stimulus("ref", "ref_src 0", 0, [(0.3e-9, 0, vdd)]),
                   Stimulus("fb", "fb_src 0", 0, [(0.3e-9, 1, vdd)]),
                   Stimulus("arm", "arm_src 0", vdd, [(0.15e-9, 0, 0)]),
                   Stimulus("ring", "ring_src 0", vdd, still),
                   Stimulus("dummy", "dummy_src 0", vdd, still)],
        # a normal frame with fb skew after ref sets fast and inwin; the reference edge at
        # 3.4 ns finds no fb (a missed injection), fb follows at 4 ns and a second reference
        # edge at 5.4 ns injects; only the first edge counts, so both must read 0 from then on
        "slip": [Stimulus("ref", "ref_src 0", 0, [(0.3e-9, 0, vdd), (1.2e-9, 0, 0), (3.4e-9, 0, vdd),
                                                  (4.4e-9, 0, 0), (5.4e-9, 0, vdd)]),
                 Stimulus("fb", "fb_src 0", 0, [(0.3e-9, 1, vdd), (0.6e-9, 0, 0), (4e-9, 0, vdd),
                                                (5.6e-9, 0, 0)]),
                 Stimulus("arm", "arm_src 0", 0, [(0.6e-9, 0, vdd), (4.8e-9, 0, 0), (5.6e-9, 0, vdd)])],
        # the window runs from 0.15 to 0.8 ns, r0 falls at 0.4 ns and d0 at 0.4 ns + skew, and
        # ref and fb rise together at 0.5 ns so that inwin shows the capture
        "pair": [Stimulus("ref", "ref_src 0", 0, [(0.5e-9, 0, vdd)]),
                 Stimulus("fb", "fb_src 0", 0, [(0.5e-9, 0, vdd)]),
                 Stimulus("arm", "arm_src 0", vdd, [(0.15e-9, 0, 0), (0.8e-9, 0, vdd)]),
                 Stimulus("ring", "ring_src 0", vdd, [(0.4e-9, 0, 0)]),
                 Stimulus("dummy", "dummy_src 0", vdd, [(0.4e-9, 1, 0)])],
        # the same pair with arm held high: the select never switched
        "noswitch": [Stimulus("arm", "arm_src 0", vdd, still)],
    }


def alter(stimuli):
    return [line for stimulus in stimuli for line in stimulus.alter_lines()]


def window_stop(process):
    """End of a window run; the arbiters are read 50 ps before it. Unlisted processes are taken as ss."""
    return WINDOW_STOP.get(process, WINDOW_STOP["ss"])


def window_deck(vdd, process="ss"):
    # Every lock window run shares one deck and so one mismatch draw. The window runs read the
    # arbiters' own outputs, because the capture comes too late for a short run at ss_hot; the
    # slip and pair runs cover the capture to the pins.
    half = vdd / 2
    stimuli = window_stimuli(vdd)
    stop = window_stop(process)
    window = alter(stimuli["window"]) + [
        f"tran 10p {stop:.3e} 0 10p",
        f"meas tran tref when v(ref)={half} rise=1",
        f"meas tran tfb when v(fb)={half} rise=1",
        f"meas tran inwin_end find v(xdut.inw) at={stop - 50e-12:.3e}",
        f"meas tran fast_end find v(xdut.f0) at={stop - 50e-12:.3e}",
        "let skew_now = tfb - tref",
        "let drive_now = skew_now - skew",
        "let inwin_now = inwin_end",
        "let fast_now = fast_end",
        "destroy all",
    ]
    slip = alter(stimuli["slip"] + stimuli["window"][3:]) + [
        "tran 20p 7n 0 20p",
        "meas tran normal_fast find v(fast) at=3.3n",
        "meas tran normal_inwin find v(inwin) at=3.3n",
        "meas tran slip_fast_max max v(fast) from=5n to=7n",
        "meas tran slip_inwin_max max v(inwin) from=5n to=7n",
        echo("normal_fast", "normal_fast"), echo("normal_inwin", "normal_inwin"),
        echo("slip_fast_max", "slip_fast_max"), echo("slip_inwin_max", "slip_inwin_max"),
        "destroy all",
    ]
    pair = [
        "tran 20p 2.2n 0 20p",
        f"meas tran tring when v(ring)={half} fall=1",
        f"meas tran tdummy when v(dummy)={half} fall=1",
        "meas tran pairwin_end find v(pairwin) at=2.15n",
        "meas tran inwin_end find v(inwin) at=2.15n",
        "let skew_now = tdummy - tring",
        "let pairwin_now = pairwin_end",
        "let inwin_now = inwin_end",
        "destroy all",
    ]
    lines = [f"vdd vdd 0 {vdd}"] + [stimulus.line() for stimulus in stimuli["window"]]
    lines += [f"xdrive_{name} {name}_src 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_2"
              for name in ("ref", "fb", "arm", "ring", "dummy")]
    lines += [
        "xdut ref fb arm ring dummy fast inwin pairwin vdd 0 lock_window",
        "xlogic_fast fast 0 0 vdd vdd fast_logic sky130_fd_sc_hd__buf_2",
        "xlogic_inwin inwin 0 0 vdd vdd inwin_logic sky130_fd_sc_hd__buf_2",
        "xlogic_pairwin pairwin 0 0 vdd vdd pairwin_logic sky130_fd_sc_hd__buf_2",
        # edge latches cleared, fast and inwin low and pairwin high, so that a lost capture shows
        f".ic v(xdut.refl_b)={vdd} v(xdut.fbl_b)={vdd} v(xdut.al_b)={vdd} v(xdut.bl_b)={vdd}"
        f" v(xdut.z0)={vdd} v(xdut.z1)={vdd} v(xdut.z2)=0",
        ".option reltol=1e-3",
        ".control",
    ]
    keep = ["skew", "drive", "inwin", "fast", "pairwin"]
    lines += persistent(search_vectors(keep) + ["fast_flip", "late_edge", "early_edge", "drive_offset", "normal"])

    # fast flips where fb passes ref
    lines += bisection(FAST_STEPS, -FAST_BRACKET, FAST_BRACKET, window, f"fast_now > {half}", keep, "fast")
    lines += [echo("fast_early_skew", "skew_low"), echo("fast_late_skew", "skew_high"),
              echo("fast_early_level", "fast_low"), echo("fast_late_level", "fast_high"),
              "let fast_flip = (skew_low + skew_high) / 2", "let drive_offset = drive_low"]

    # fb late: the low end holds inwin, the high end has left the window
    lines += bisection(WINDOW_STEPS, WINDOW_LOW, WINDOW_HIGH, window, f"inwin_now > {half}", keep, "late")
    lines += [echo("late_inside_skew", "skew_low"), echo("late_outside_skew", "skew_high"),
              echo("late_inside_level", "inwin_low"), echo("late_outside_level", "inwin_high"),
              echo("late_fast_level", "fast_high"), "let late_edge = (skew_low + skew_high) / 2"]

    # fb early, searched the same way on the negative side around the late edge's mirror
    lines += bisection(EARLY_STEPS, f"{EARLY_SPAN:.3e} - late_edge - drive_offset",
                       f"-{EARLY_SPAN:.3e} - late_edge - drive_offset",
                       window, f"inwin_now > {half}", keep, "early")
    lines += [echo("early_inside_skew", "skew_low"), echo("early_outside_skew", "skew_high"),
              echo("early_inside_level", "inwin_low"), echo("early_outside_level", "inwin_high"),
              echo("early_fast_level", "fast_high"), "let early_edge = (skew_low + skew_high) / 2"]

    # The slip run's normal frame sits in the middle of this sample's own fast and inwin
    # region, so that the lock window's mismatch never stops an eldet sample.
    lines += ["let normal = (fast_flip + early_edge) / 2", "let skew = normal - drive_offset"]
    lines += slip + [echo("normal_skew", "normal")]

    # detector pair: 20 ps apart, 80 ps either way and a frame without a switch, then its half-width
    cases = (("inside", 20e-12, False), ("late", 80e-12, False), ("early", -80e-12, False),
             ("noswitch", 0, True))
    for name, skew, held in cases:
        arm = stimuli["noswitch"] if held else stimuli["pair"][2:3]
        lines += [f"let skew = {skew}"] + alter(stimuli["pair"][:2] + arm + stimuli["pair"][3:]) + pair
        lines += [echo(f"{name}_pairwin", "pairwin_now"), echo(f"{name}_inwin", "inwin_now"),
                  echo(f"{name}_skew", "skew_now")]
    # the search reads the pair's own AND, which settles long before the capture
    search = [
        "tran 20p 1.3n 0 20p",
        f"meas tran tring when v(ring)={half} fall=1",
        f"meas tran tdummy when v(dummy)={half} fall=1",
        "meas tran pairwin_end find v(xdut.pw) at=1.25n",
        "let skew_now = tdummy - tring",
        "let pairwin_now = pairwin_end",
        "destroy all",
    ]
    lines += bisection(PAIR_STEPS, 0, 2 * PAIR_WINDOW, alter(stimuli["pair"]) + search,
                       f"pairwin_now > {half}", keep, "pair")
    lines += [echo("pair_inside_skew", "skew_low"), echo("pair_outside_skew", "skew_high"),
              echo("pair_inside_level", "pairwin_low"), echo("pair_outside_level", "pairwin_high")]
    lines += ["quit", ".endc", ".end"]
    return sim.preamble("Whalock lock window and detector pair", []) + "\n".join(lines) + "\n"


def lock_window(runs, vdd, process="ss"):
    """Window edges, fast's flip, the missed injection and the detector pair in one mismatch draw."""
    half = vdd / 2
    log = runs.run(window_deck(vdd, process), "window")
    figures = {}
    check(ends_moved(log, "fast") and sim.meas(log, "fast_early_level") > half
          and sim.meas(log, "fast_late_level") < half,
          f"fast never changed with fb within {FAST_BRACKET / PICOSECOND:.0f} ps of ref")
    figures["fast_flip"] = 0.5 * (sim.meas(log, "fast_early_skew") + sim.meas(log, "fast_late_skew"))
    brackets = {"late": f"{WINDOW_LOW / PICOSECOND:.0f} to {WINDOW_HIGH / PICOSECOND:.0f} ps",
                "early": f"{EARLY_SPAN / PICOSECOND:.0f} ps of the late edge's mirror"}
    for side in ("late", "early"):
        check(ends_moved(log, side) and sim.meas(log, f"{side}_inside_level") > half
              and sim.meas(log, f"{side}_outside_level") < half,
              f"inwin's {side} edge lies outside {brackets[side]}")
        figures[side] = 0.5 * abs(sim.meas(log, f"{side}_inside_skew") + sim.meas(log, f"{side}_outside_skew"))
    check(sim.meas(log, "late_fast_level") < half, "fast reads 1 with fb late")
    check(sim.meas(log, "early_fast_level") > half, "fast reads 0 with fb early")

    figures["region"] = figures["fast_flip"] + figures["early"]
    normal = sim.meas(log, "normal_fast") > half and sim.meas(log, "normal_inwin") > half
    check(normal or figures["region"] < 2 * PICOSECOND,
          "a frame with fb early inside the window does not read fast and inwin")
    figures["slip_checked"] = float(normal)
    if normal:
        check(sim.meas(log, "slip_fast_max") < half, "a missed injection reads fast")
        check(sim.meas(log, "slip_inwin_max") < half, "a missed injection reads inwin")

    for name in ("inside", "late", "early", "noswitch"):
        check(sim.meas(log, f"{name}_inwin") > half, f"the {name} pair frame lost its capture")
    check(sim.meas(log, "inside_pairwin") > half, "pairwin reads 0 with the pair 20 ps apart")
    check(sim.meas(log, "late_pairwin") < half, "pairwin reads 1 with d0 80 ps after r0")
    check(sim.meas(log, "early_pairwin") < half, "pairwin reads 1 with d0 80 ps before r0")
    check(sim.meas(log, "noswitch_pairwin") < half, "pairwin reads 1 in a frame without a switch")
    check(ends_moved(log, "pair") and sim.meas(log, "pair_inside_level") > half
          and sim.meas(log, "pair_outside_level") < half, "the pair window search lost its bracket")
    for name in ("inside", "late", "early"):
        figures[f"pair_{name}"] = sim.meas(log, f"{name}_skew")
    figures["pair_half_width"] = 0.5 * (sim.meas(log, "pair_inside_skew") + sim.meas(log, "pair_outside_skew"))
    return figures


def main():
    sim.background()
    corner = sim.corner()
    vdd = corner["vdd"]
    runs = Runs()

    offset = detector_offset(runs, vdd)
    print(f"offset_ps = {abs(offset) / PICOSECOND:.2f}")
    print(f"offset_signed_ps = {offset / PICOSECOND:.2f}")

    skews = mux_skews(runs, vdd, corner["process"], os.environ.get("SIGNOFF_CAP", ""))
    print(f"mux_skew_ps = {max(abs(skew) for skew in skews.values()) / PICOSECOND:.2f}")
    for band, skew in skews.items():
        print(f"mux_skew_band{band}_ps = {skew / PICOSECOND:.2f}")

    delays = trim_delays(runs, vdd)
    rise_steps = np.diff(delays["rise"])
    check(np.all(rise_steps > 0), "the rising delay is not monotonic in the trim code")
    print(f"trim_lsb_ps = {rise_steps.max() / PICOSECOND:.2f}")
    print(f"trim_lsb_min_ps = {rise_steps.min() / PICOSECOND:.2f}")
    print(f"trim_range_ps = {(delays['rise'][-1] - delays['rise'][0]) / PICOSECOND:.1f}")
    print(f"trim_delay_code0_ps = {delays['rise'][0] / PICOSECOND:.1f}")
    print(f"trim_delay_code16_ps = {delays['rise'][16] / PICOSECOND:.1f}")
    print(f"trim_fall_lsb_ps = {np.diff(delays['fall']).max() / PICOSECOND:.2f}")
    print(f"trim_fall_range_ps = {(delays['fall'][-1] - delays['fall'][0]) / PICOSECOND:.1f}")

    window = lock_window(runs, vdd, corner["process"])
    print(f"lockwin_offset_ps = {abs(window['fast_flip']) / PICOSECOND:.2f}")
    print(f"lockwin_offset_signed_ps = {window['fast_flip'] / PICOSECOND:.2f}")
    print(f"lockwin_center_ps = {0.5 * (window['late'] - window['early']) / PICOSECOND:.2f}")
    print(f"inwin_width_ps = {max(window['late'], window['early']) / PICOSECOND:.1f}")
    print(f"inwin_late_ps = {window['late'] / PICOSECOND:.1f}")
    print(f"inwin_early_ps = {window['early'] / PICOSECOND:.1f}")
    print(f"lockwin_fast_inwin_ps = {window['region'] / PICOSECOND:.1f}")
    print(f"lockwin_slip_checked = {window['slip_checked']:.0f}")
    print(f"pairwin_half_width_ps = {window['pair_half_width'] / PICOSECOND:.1f}")
    for name in ("inside", "late", "early"):
        print(f"pairwin_{name}_skew_ps = {window[f'pair_{name}'] / PICOSECOND:.1f}")

    for name, cpu_s in runs.cpu_s.items():
        print(f"cpu_{name}_s = {cpu_s:.1f}")
    print(f"cpu_s = {sum(runs.cpu_s.values()):.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sim.SimulationError, measure.MeasurementError) as error:
        print(f"eldet bench failed: {error}", file=sys.stderr)
        sys.exit(1)
