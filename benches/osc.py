"""Ring oscillator tuning: every band at the bottom, middle and top of the control window."""

import sys

import numpy as np

from whalock import measure, sim

BANDS = range(16)
VCTRL = (0.6, 0.9, 1.2)
WINDOW = (500.0, 750.0)
SKIP_CYCLES = 4
MIN_CYCLES = 8
ENABLE_BAND = 7
EN_RISE = 2e-9
SETTLE_TOLERANCE = 0.02
LEVELS = ("ring", "counter", "select")


def stop_time(band):
    # slow bands need a longer run for the same count of cycles, and at ss_hot the
    # bias takes about 10 ns to come up from the initial conditions
    return (26 + 2 * band) * 1e-9


def netlist(vdd, en_rise=None):
    en = f"pulse(0 {vdd} {en_rise} 50p 50p 100n 200n)" if en_rise else vdd
    return f"""
* supplies, the ring on its own so its power can be read
vring vdd_ring 0 {vdd}
vlogic vdd 0 {vdd}

* static logic levels through the kit buffer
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

* control voltage on the loop capacitor
vvctrl vctrl_in 0 0.9
rvctrl vctrl_in vctrl 1k
xloop vctrl 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1

* the pump side of icp, a diode-connected pmos
vicp vdd icp_top 0
xpump_diode icp icp icp_top vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 m=1

xring ref sel selb vctrl en b0 b1 b2 b3 r0 r1 r2 r3 r4 d0 icp vbp vbn vdd_ring 0 ring

* the blocks that hang on the ring nodes, as loads: counter, select and last_gate on r4,
* out_buffer on r2, eldet on r0 and d0; their outputs go nowhere, so the mux stays on the ring
vn_in n_in 0 {vdd}
vlow_in low_in 0 0
xbuf_n n_in 0 0 vdd vdd nhigh sky130_fd_sc_hd__buf_2
xbuf_low low_in 0 0 vdd vdd low sky130_fd_sc_hd__buf_2
xcount r4 low low nhigh nhigh low tc vdd 0 counter
xselect tc ref r4 low sel_load selb_load win_load vdd 0 select
xlast r4 low last vdd 0 last_gate
xeldet r0 d0 low early vdd 0 eldet
xout r2 clk_out vdd 0 out_buffer
cclock clk_out 0 150f

* start from a ring state with one edge in flight
.ic v(r0)=0 v(r1)={vdd} v(r2)=0 v(r3)={vdd} v(r4)=0 v(d0)=0
.option reltol=1e-3
"""


def run_name(band, vctrl):
    return f"b{band:02d}_v{vctrl:.1f}".replace(".", "p")


def control(bands, levels, vdd):
    lines = [".control", "set wr_singlescale", "set wr_vecnames"]
    for band in bands:
        for bit in range(4):
            level = vdd if (band >> bit) & 1 else 0
            lines.append(f"alter vb{bit}_in dc={level}")
        for vctrl in levels:
            name = run_name(band, vctrl)
            lines += [
                f"alter vvctrl dc={vctrl}",
                f"tran 20p {stop_time(band):.3e} 0 20p",
                f"wrdata {name}.txt v(r4) i(vring) i(vicp)",
            ]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def enable_control(vdd):
    lines = [".control", "set wr_singlescale", "set wr_vecnames"]
    for bit in range(4):
        lines.append(f"alter vb{bit}_in dc={vdd if (ENABLE_BAND >> bit) & 1 else 0}")
    lines += [
        "tran 10p 20n 0 10p",
        "wrdata enable.txt v(en) v(vbp) v(vbn) v(r4)",
        "quit", ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


def deck(bands, levels, vdd):
    return (sim.preamble("Whalock ring oscillator tuning", LEVELS)
            + netlist(vdd) + control(bands, levels, vdd))


def analyse(path, vdd):
    wave = sim.read_wrdata(path)
    time, ring = wave["time"], wave["v(r4)"]
    edges = measure.crossings(time, ring, vdd / 2, "rise")[SKIP_CYCLES:]
    if edges.size < MIN_CYCLES + 1:
        raise sim.SimulationError(f"{path.name}: only {edges.size} ring cycles after start-up")
    period = (edges[-1] - edges[0]) / (edges.size - 1)
    span = (time >= edges[0]) & (time <= edges[-1])
    supply = -np.trapezoid(wave["i(vring)"][span], time[span]) / (edges[-1] - edges[0])
    pump = np.trapezoid(wave["i(vicp)"][span], time[span]) / (edges[-1] - edges[0])
    return 1e-6 / period, supply * vdd * 1e3, pump * 1e6


def enable_figures(path, vdd):
    """Bias levels with en low, and the time after en rises until both bias nodes stay within tolerance."""
    wave = sim.read_wrdata(path)
    time = wave["time"]
    off = (time > 0.5e-9) & (time < EN_RISE)
    on = measure.crossings(time, wave["v(en)"], vdd / 2, "rise")
    if on.size != 1:
        raise sim.SimulationError("en did not rise exactly once")
    settled = on[0]
    for node in ("v(vbp)", "v(vbn)"):
        final = np.mean(wave[node][time > time[-1] - 2e-9])
        outside = np.nonzero(np.abs(wave[node] - final) > SETTLE_TOLERANCE * vdd)[0]
        settled = max(settled, time[outside[-1] + 1] if outside.size else 0.0)
    return np.min(wave["v(vbp)"][off]), np.max(wave["v(vbn)"][off]), (settled - on[0]) * 1e9


def tuning_slope(levels, frequencies):
    """Kf = (df/dvctrl)/f at each point, from the parabola through the three points."""
    fit = np.polyfit(levels, frequencies, 2)
    slope = np.polyval(np.polyder(fit), levels)
    return slope / np.asarray(frequencies)


def overlap(frequency):
    """Least overlap, in percent, of adjacent bands that reach into the output window."""
    result = []
    for band in BANDS[:-1]:
        fast, slow = frequency[band], frequency[band + 1]
        reaches = lambda f: max(f) >= WINDOW[0] and min(f) <= WINDOW[1]
        if reaches(fast) or reaches(slow):
            result.append(100 * (max(slow) - min(fast)) / min(fast))
    if not result:
        raise sim.SimulationError("no band reaches into the output window")
    return min(result)


def main():
    corner = sim.corner()
    vdd = corner["vdd"]
    directory = sim.work_dir()
    sim.run(deck(BANDS, VCTRL, vdd), "osc")
    sim.run(sim.preamble("Whalock ring bias start-up", LEVELS) + netlist(vdd, EN_RISE) + enable_control(vdd),
            "enable")

    frequency, power, pump = {}, {}, {}
    for band in BANDS:
        for vctrl in VCTRL:
            path = directory / f"{run_name(band, vctrl)}.txt"
            frequency[band, vctrl], power[band, vctrl], pump[band, vctrl] = analyse(path, vdd)

    curves = {band: [frequency[band, v] for v in VCTRL] for band in BANDS}
    print(f"f_low_mhz = {curves[BANDS[-1]][0]:.1f}")
    print(f"f_high_mhz = {curves[BANDS[0]][-1]:.1f}")
    print(f"overlap_min_pct = {overlap(curves):.2f}")

    for band in BANDS:
        slopes = tuning_slope(VCTRL, curves[band])
        for vctrl, f, kf in zip(VCTRL, curves[band], slopes):
            name = run_name(band, vctrl)
            print(f"f_{name}_mhz = {f:.1f}")
            print(f"kf_{name} = {kf:.3f}")

    nearest = min(frequency, key=lambda key: abs(frequency[key] - 600.0))
    print(f"ring_power_mw = {power[nearest]:.3f}")
    vbp_low, vbn_high, settle = enable_figures(directory / "enable.txt", vdd)
    print(f"vbp_off_min_v = {vbp_low:.3f}")
    print(f"vbn_off_max_v = {vbn_high:.3f}")
    print(f"bias_settle_ns = {settle:.2f}")
    print(f"icp_v0p9_ua = {np.median([pump[band, 0.9] for band in BANDS]):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
