"""The logic co-simulated in ngspice through d_cosim."""

import shutil

import numpy as np

from whalock import cosim, sim
from whalock.measure import crossings

VDD = 1.8
PERIOD = 20e-9
FIRST_EDGE = 5e-9


def level_at(waves, name, time):
    return np.interp(time, waves["time"], waves[f"v({name})"]) > VDD / 2


def rising_edges(waves, name):
    return crossings(waves["time"], waves[f"v({name})"], VDD / 2, "rise")


def falling_edges(waves, name):
    return crossings(waves["time"], waves[f"v({name})"], VDD / 2, "fall")


def pulses(spans, edge=100e-12):
    """PWL text of high pulses over the (start, stop) spans."""
    points = ["0 0"]
    for start, stop in spans:
        points += [f"{start:.4g} 0", f"{start + edge:.4g} {VDD}",
                   f"{stop:.4g} {VDD}", f"{stop + edge:.4g} 0"]
    return "PWL(" + " ".join(points) + ")"


def test_enable_through_register_port(tmp_path):
    for tool in ("iverilog", "ngspice"):
        assert shutil.which(tool), f"{tool} is not installed"
    program = cosim.compile_logic(tmp_path / "whalock_logic.vvp")

    # ref_clk rises at 5 ns + k x 20 ns. DIVIDE = 13 is
    # written on the edge at 65 ns and CONTROL = 1 (enable) on the one at 105 ns.
    edge = 100e-12
    writes = pulses([(52e-9, 72e-9), (92e-9, 112e-9)])
    divide = pulses([(50e-9, 90e-9)])
    outputs = cosim.output_ports()
    deck = "\n".join([
        "* whalock logic co-simulation",
        cosim.logic_subckt(program, VDD),
        f"vsupply vdd 0 {VDD}",
        f"vclock ref_clk 0 PULSE(0 {VDD} {FIRST_EDGE:.4g} {edge} {edge} {PERIOD / 2 - edge:.4g} {PERIOD:.4g})",
        # rst_n starts high and falls at 1 ns, because the flops reset only on an edge of rst_n.
        f"vreset rst_n 0 PWL(0 {VDD} 1n {VDD} 1.1n 0 40n 0 40.1n {VDD})",
        f"vwrite reg_we 0 {writes}",
        f"vaddress reg_addr0 0 {divide}",
        f"vdata0 reg_wdata0 0 {VDD}",
        f"vdata2 reg_wdata2 0 {divide}",
        f"vdata3 reg_wdata3 0 {divide}",
        "xlogic ref_clk rst_n 0 0 0 0 reg_we reg_addr0 0 0",
        "+ reg_wdata0 0 reg_wdata2 reg_wdata3 0 0 0 0",
        f"+ {' '.join(outputs)} vdd 0 whalock_logic_cosim",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "tran 20p 300n 0 20p",
        "wrdata waves.txt " + " ".join(f"v({node})" for node in ["ref_clk"] + outputs),
        ".endc",
        ".end",
    ]) + "\n"
    sim.run(deck, "cosim", directory=tmp_path)
    waves = sim.read_wrdata(tmp_path / "waves.txt")

    # reset values: parked, off, N = 12, band 8, trim 16, gain 3
    after_reset = 4e-9
    assert level_at(waves, "park", after_reset)
    assert not level_at(waves, "bias_en", after_reset)
    assert not level_at(waves, "out_en", after_reset)
    assert [level_at(waves, f"n{index}", after_reset) for index in range(4)] == [0, 0, 1, 1]
    assert [level_at(waves, f"band{index}", after_reset) for index in range(4)] == [0, 0, 0, 1]
    assert [level_at(waves, f"trim{index}", after_reset) for index in range(5)] == [0, 0, 0, 0, 1]
    assert [level_at(waves, f"gain{index}", after_reset) for index in range(4)] == [1, 1, 0, 0]

    # DIVIDE written through the port
    assert [level_at(waves, f"n{index}", 80e-9) for index in range(4)] == [1, 0, 1, 1]

    # enable: START on the edge after the write, park released two and a half cycles later
    clock = rising_edges(waves, "ref_clk")
    bias = rising_edges(waves, "bias_en")
    assert len(bias) == 1, "bias_en did not rise once"
    start_edge = clock[np.searchsorted(clock, 112e-9)]
    assert 0 < bias[0] - start_edge < 1e-9
    state = [level_at(waves, f"state{index}", 200e-9) for index in range(4)]
    assert state != [0, 0, 0, 0], "state stayed OFF"
    assert state == [1, 0, 0, 0]
    # clk_out stays gated through the search
    assert not level_at(waves, "out_en", 200e-9)
    release = falling_edges(waves, "park")
    assert len(release) == 1
    assert abs(release[0] - bias[0] - 2.5 * PERIOD) < 0.2e-9


def test_port_order():
    ports = cosim.subckt_ports()
    assert ports[:6] == ["ref_clk", "rst_n", "fast", "inwin", "early", "pairwin"]
    assert ports[ports.index("park") + 1] == "out_en"
    first_gain = ports.index("trim4") + 1
    assert ports[first_gain:first_gain + 5] == ["gain0", "gain1", "gain2", "gain3", "n0"]
    assert ports[ports.index("band_fail") + 1:-2] == ["state0", "state1", "state2", "state3"]
    assert ports[-2:] == ["vdd", "vss"]
    assert "reg_rdata0" not in ports


def test_spice_top_level_passes_the_new_pins():
    text = (cosim.ROOT / "spice" / "whalock.spice").read_text()
    logic_line = text[text.index("xlogic"):text.index("whalock_logic_cosim", text.index("xlogic"))]
    assert len(logic_line.replace("+", " ").split()) - 1 == len(cosim.subckt_ports())
    core = text[text.index("xcore"):text.index("whalock_core", text.index("xcore"))]
    nodes = core.replace("+", " ").split()[1:]
    assert nodes[:7] == ["ref_in", "clk_out", "ref_clk", "fast", "inwin", "early", "pairwin"]
    assert nodes[-5:] == ["preset", "park", "out_en", "vdd", "vss"]
    assert nodes[nodes.index("t4") + 1:nodes.index("t4") + 6] == ["g0", "g1", "g2", "g3", "n0"]
    assert len(nodes) == 32
    assert "xbuf_out  out_en_l  vss vss vdd vdd out_en  sky130_fd_sc_hd__buf_2" in text
    for bit in range(4):
        assert f"xbuf_g{bit}   gain_l{bit}   vss vss vdd vdd g{bit}      sky130_fd_sc_hd__buf_2" in text
    logic_nodes = logic_line.replace("+", " ").split()[1:]
    assert logic_nodes[logic_nodes.index("trim_l4") + 1:logic_nodes.index("n_l0")] == [
        "gain_l0", "gain_l1", "gain_l2", "gain_l3"]
