import pytest

from whalock import pex
from whalock.pex import PexError

# three fingers of one pfet (one written source-first), a finger of another width, and a MIM
RAW = """* NGSPICE file created from cell_flat.ext - technology: sky130A

.subckt cell_flat out vdd in vss
X0 vdd in out vdd sky130_fd_pr__pfet_01v8 ad=1.0 pd=4 as=0.5 ps=2 w=2 l=0.15
X1 out in vdd vdd sky130_fd_pr__pfet_01v8 ad=0.25 pd=1 as=2.0 ps=8 w=2 l=0.15
X2 vdd in out vdd sky130_fd_pr__pfet_01v8 ad=1.0 pd=4 as=0.5 ps=2 w=2 l=0.15
X3 out in vdd vdd sky130_fd_pr__pfet_01v8 ad=0.5 pd=2 as=0.5 ps=2 w=1 l=0.15
X4 out vss sky130_fd_pr__cap_mim_m3_1 l=2 w=2
C0 out in 0.5f
C1 out vss 1.25f $ **FLOATING
.ends
"""


def devices(text):
    out = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("XM"):
            params = dict(w.split("=") for w in words[6:])
            out[(tuple(words[1:5]), params["w"])] = {k: float(v) for k, v in params.items()}
    return out


def test_parallel_fingers_merge_with_their_totals():
    text, before, after = pex.reduce(RAW, ["in", "out", "vdd", "vss"], "cell", "cell_flat")
    assert (before, after) == (4, 2)
    devs = devices(text)
    # nets sorted: drain "out", source "vdd"; out-side area 0.5 + 0.25 + 0.5, vdd-side 1 + 2 + 1
    merged = devs[(("out", "in", "vdd", "vdd"), "2")]
    assert merged["m"] == 3
    assert merged["ad"] == pytest.approx(1.25 / 3, rel=1e-5)
    assert merged["as"] == pytest.approx(4.0 / 3, rel=1e-5)
    assert merged["pd"] == pytest.approx(5.0 / 3, rel=1e-5)
    assert merged["ps"] == pytest.approx(16.0 / 3, rel=1e-5)
    # a finger of another width stays alone
    assert devs[(("out", "in", "vdd", "vdd"), "1")]["m"] == 1


def test_ports_follow_the_schematic_and_other_elements_stay():
    text, _, _ = pex.reduce(RAW, ["in", "out", "vdd", "vss"], "cell", "cell_flat")
    lines = text.splitlines()
    assert lines[0] == ".subckt cell in out vdd vss"
    assert lines[-1] == ".ends cell"
    assert "X4 out vss sky130_fd_pr__cap_mim_m3_1 l=2 w=2" in lines
    assert "C0 in out 0.5f" in lines
    assert "C1 out vss 1.25f" in lines


def test_the_same_drawing_in_another_order_gives_the_same_netlist():
    body = RAW.splitlines()[3:-1]
    reordered = "\n".join(RAW.splitlines()[:3] + body[::-1] + [".ends"]) + "\n"
    # Magic numbers the capacitors in its own order and writes either net first
    reordered = (reordered.replace("C0 out in 0.5f", "C9 in out 0.5f")
                 .replace("C1 out vss 1.25f", "C0 vss out 1.25f"))
    first, _, _ = pex.reduce(RAW, ["in", "out", "vdd", "vss"], "cell", "cell_flat")
    again, _, _ = pex.reduce(reordered, ["in", "out", "vdd", "vss"], "cell", "cell_flat")
    assert again == first
    # a changed value is not lost in the order
    changed, _, _ = pex.reduce(reordered.replace("1.25f", "1.5f"), ["in", "out", "vdd", "vss"], "cell", "cell_flat")
    assert changed != first and "C1 out vss 1.5f" in changed.splitlines()


def test_an_existing_multiplier_counts():
    raw = RAW.replace("X2 vdd in out vdd sky130_fd_pr__pfet_01v8 ad=1.0 pd=4 as=0.5 ps=2 w=2 l=0.15",
                      "X2 vdd in out vdd sky130_fd_pr__pfet_01v8 ad=1.0 pd=4 as=0.5 ps=2 w=2 l=0.15 m=2")
    text, _, _ = pex.reduce(raw, ["in", "out", "vdd", "vss"], "cell", "cell_flat")
    merged = devices(text)[(("out", "in", "vdd", "vdd"), "2")]
    assert merged["m"] == 4
    assert merged["ad"] == pytest.approx(1.75 / 4, rel=1e-5)


def test_port_sets_that_differ_fail():
    with pytest.raises(PexError, match="ports"):
        pex.reduce(RAW, ["in", "out", "vdd", "gnd"], "cell", "cell_flat")


def test_missing_or_unfinished_subcircuit_fails():
    with pytest.raises(PexError, match="no complete subcircuit"):
        pex.reduce(RAW, ["in", "out", "vdd", "vss"], "cell")
    with pytest.raises(PexError, match="no complete subcircuit"):
        pex.reduce(RAW.replace(".ends", ""), ["in", "out", "vdd", "vss"], "cell", "cell_flat")


def test_garbled_lines_fail():
    with pytest.raises(PexError, match="not a number"):
        pex.reduce(RAW.replace("w=1 l=0.15", "w=one l=0.15"), ["in", "out", "vdd", "vss"], "cell", "cell_flat")
    with pytest.raises(PexError, match="not understood"):
        pex.reduce(RAW.replace("C0 out in 0.5f", "R0 out in 5"), ["in", "out", "vdd", "vss"], "cell", "cell_flat")
    with pytest.raises(PexError, match="without w"):
        pex.reduce(RAW.replace("w=1 l=0.15", "l=0.15"), ["in", "out", "vdd", "vss"], "cell", "cell_flat")


def test_command_writes_the_netlist(tmp_path):
    raw = tmp_path / "cell.raw.spice"
    raw.write_text(RAW)
    sch = tmp_path / "cell.spice"
    sch.write_text(".subckt cell in out vdd vss\n.ends\n")
    out = tmp_path / "cell.pex.spice"
    assert pex.main([str(raw), str(sch), str(out)]) == 0
    assert ".subckt cell in out vdd vss" in out.read_text()
    assert pex.main([str(raw), str(tmp_path / "missing.spice"), str(out)]) == 1


def test_mismatch_scales_with_the_finger_count():
    text, _, _ = pex.reduce(RAW, ["in", "out", "vdd", "vss"], "cell", "cell_flat")
    devs = devices(text)
    assert devs[(("out", "in", "vdd", "vdd"), "2")]["mult"] == 3
    assert devs[(("out", "in", "vdd", "vdd"), "1")]["mult"] == 1
