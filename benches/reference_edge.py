"""When the reference edge passes ref_delay and trim_delay, counted from ref_clk, for the logic's port constraints."""

import sys

from benches import buffers
from whalock import sim

REF_FREQUENCY = 50e6
REF_AMPLITUDE = 0.9
REF_CYCLES = 2
CLK_LOAD = "20f"
# ring_mux's reference branch and the select's refd input, and the first skew inverter's wire
REFD_LOAD = "10f"
SKEW_LOAD = "3f"
CODES = (0, 31)


def reference_deck(vdd):
    lines = [f"vsupply vdd 0 {vdd}",
             f"vsine source 0 sin({vdd / 2} {REF_AMPLITUDE} {REF_FREQUENCY} 0 0 -90)",
             "* L = 0.37 um gives 1.0 kohm at typical",
             "xsource source in 0 sky130_fd_pr__res_high_po_0p35 L=0.37 mult=1 m=1"]

    # one path for each code, each from its own ref_buffer
    for code in CODES:
        bits = " ".join(f"t{code}_{bit}" for bit in range(5))
        lines += [f"xref{code} in refb{code} clk{code} vdd 0 ref_buffer",
                  f"cclk{code} clk{code} 0 {CLK_LOAD}",
                  f"xdelay{code} refb{code} refd{code} vdd 0 ref_delay",
                  f"crefd{code} refd{code} 0 {REFD_LOAD}",
                  f"xtrim{code} refd{code} reft{code} {bits} vdd 0 trim_delay",
                  f"xskew{code} reft{code} skew{code} vdd 0 select_inv",
                  f"cskew{code} skew{code} 0 {SKEW_LOAD}"]
        lines += [f"vt{code}_{bit} t{code}_{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(5)]

    vectors = " ".join(f"v(clk{code}) v(refd{code}) v(reft{code})" for code in CODES)
    lines += [".option reltol=1e-3",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              f"tran 5p {REF_CYCLES / REF_FREQUENCY:.4e} 0 5p",
              f"wrdata reference.txt {vectors}",
              "quit",
              ".endc",
              ".end"]
    return sim.preamble("Whalock reference edge through ref_delay and trim_delay") + "\n".join(lines) + "\n"


def edge_delays(wave, vdd):
    """refd and the trimmed edge after the last rising edge of ref_clk, for each code."""
    delays = {}
    for code in CODES:
        clk = wave[f"v(clk{code})"]
        delays[f"refd_{code}"] = buffers.delay(wave["time"], clk, wave[f"v(refd{code})"], vdd)[0]
        delays[f"trim_{code}"] = buffers.delay(wave["time"], clk, wave[f"v(reft{code})"], vdd)[0]
    return delays


def main():
    vdd = sim.corner()["vdd"]
    directory = sim.work_dir()
    _, cpu_s = sim.run_timed(reference_deck(vdd), "reference")
    delays = edge_delays(sim.read_wrdata(directory / "reference.txt"), vdd)

    print(f"refd_after_ref_clk_ps = {delays['refd_0'] * 1e12:.1f}")
    for code in CODES:
        print(f"trim_edge_code{code}_ps = {delays[f'trim_{code}'] * 1e12:.1f}")
    print(f"cpu_s = {cpu_s:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, OSError, KeyError) as error:
        print(f"reference_edge bench failed: {error}", file=sys.stderr)
        sys.exit(1)
