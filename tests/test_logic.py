"""Sequencer testbench under Icarus."""

import shutil
import subprocess

import pytest

from benches import logic as logic_bench
from benches import logic_cases
from whalock import closed_loop, cosim, model, sim

TESTBENCH = cosim.ROOT / "rtl" / "whalock_logic_tb.sv"


def require(tool):
    assert shutil.which(tool), f"{tool} is not installed"


def test_rtl_compiles_without_warnings(tmp_path):
    require("iverilog")
    sources = sorted(path for path in (cosim.ROOT / "rtl").glob("*.sv")
                     if not path.name.endswith("_tb.sv"))
    result = subprocess.run(
        ["iverilog", "-g2012", "-o", str(tmp_path / "logic.vvp")] + [str(path) for path in sources],
        capture_output=True, text=True,
    )
    assert result.returncode == 0, result.stderr
    assert result.stderr.strip() == "", result.stderr


def test_sequencer(tmp_path):
    require("iverilog")
    require("vvp")
    sources = sorted((cosim.ROOT / "rtl").glob("*.sv"))
    assert TESTBENCH in sources
    program = tmp_path / "testbench.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-s", "whalock_logic_tb", "-o", str(program)]
        + [str(path) for path in sources],
        check=True,
    )
    result = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True,
                            timeout=600)
    print(result.stdout)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "FAIL" not in result.stdout
    assert "PASS" in result.stdout.splitlines()


def test_reset_test_sees_an_output_without_reset(tmp_path):
    require("iverilog")
    require("vvp")
    for path in (cosim.ROOT / "rtl").glob("*.sv"):
        text = path.read_text()
        if path.name == "whalock_logic.sv":
            assert "      out_en      <= 1'b0;\n" in text
            text = text.replace("      out_en      <= 1'b0;\n", "", 1)
        (tmp_path / path.name).write_text(text)
    program = tmp_path / "testbench.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "whalock_logic_tb", "-o", str(program)]
                   + sorted(str(path) for path in tmp_path.glob("*.sv")), check=True)
    result = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, timeout=600)
    assert logic_bench.figure(result.stdout, "reset_unknowns") >= 1
    assert result.returncode != 0


def test_figure_lines():
    text = "cold lock after 205 reference cycles\nreset_unknowns = 3\nreset_unknowns = 0\n"
    assert logic_bench.figure(text, "reset_unknowns") == 0
    with pytest.raises(sim.SimulationError):
        logic_bench.figure(text, "testbench_failures")
    with pytest.raises(sim.SimulationError):
        logic_bench.figure("reset_unknowns = x\n", "reset_unknowns")


def test_mid_rail_levels():
    assert logic_bench.mid_rail([0.0, 1.8, 0.9, 0.17, 1.63, 0.2], 1.8) == 2
    assert logic_bench.mid_rail([0.9, 0.0], 1.8) == logic_bench.mid_rail([0.0, 0.9], 1.8) == 1
    assert logic_bench.mid_rail([], 1.8) == 0


def test_cold_lock_around_the_model():
    require("iverilog")
    parameters = model.Parameters.typical()
    result = closed_loop.cold_lock(parameters, 12, max_cycles=400)
    assert result["lock_cycle"] is not None and 250 < result["lock_cycle"] <= logic_cases.LOCK_BUDGET
    assert not result["cal_fail"] and not result["band_fail"]
    assert result["band"] == logic_cases.chosen_band(parameters, 12)
    # g = 0.41 at x1 needs a smaller multiplier
    assert result["gain"] < closed_loop.GAIN_RESET
    locked = model.lock_vctrl(parameters, result["band"], 12 * 50e6)
    low, high = logic_cases.G_WINDOW
    assert low <= parameters.g(result["band"], locked, code=result["gain"]) <= high


def test_cold_lock_reports_no_lock():
    require("iverilog")
    result = closed_loop.cold_lock(model.Parameters.typical(), 12, max_cycles=100)
    assert result["lock_cycle"] is None


def test_missing_cocotb_module_fails(tmp_path):
    require("iverilog")
    with pytest.raises(closed_loop.SimulationError):
        closed_loop.simulate("benches.no_such_cases", tmp_path)


def test_wake_restores_the_gain_code():
    require("iverilog")
    parameters = model.Parameters.typical()
    band = logic_cases.chosen_band(parameters, 12)
    fast = model.lock_vctrl(parameters, band, 12 * 50e6 * 1.02)
    errors = {}
    for code in (0, 8):
        result = closed_loop.wake(parameters, 12, band, 17, fast, standby=False, cycles=12, gain_code=code)
        errors[code] = [abs(error) for error in result["error_s"] if error == error]
    # five times the pump current settles the 2% start well ahead
    assert errors[8][4] < 0.5 * errors[0][4]


def output_frame(state, out_en, park=False, count=12):
    return closed_loop.Frame(cycle=0, state=state, lock=False, cal_fail=False, band_fail=False,
                             controls={"out_en": out_en, "park": park}, decisions={"count": count})


def test_output_frames_open_only_in_track():
    gated = [output_frame(state, False, count=3) for state in ("START", "BAND", "WAKE")]
    logic_cases.check_output_frames(gated + [output_frame("TRACK", True)], 12)
    for wrong in (output_frame("PULL", True), output_frame("WAKE", True, park=True),
                  output_frame("TRACK", True, park=True)):
        with pytest.raises(AssertionError):
            logic_cases.check_output_frames([output_frame("TRACK", True), wrong], 12)
        with pytest.raises(AssertionError):
            logic_cases.check_output_frames([wrong, output_frame("TRACK", True)], 12)


def test_output_frames_hold_n_cycles():
    for count in (11, 24, 6):
        with pytest.raises(AssertionError):
            logic_cases.check_output_frames([output_frame("TRACK", True, count=count)], 12)
    with pytest.raises(KeyError):
        logic_cases.check_output_frames([closed_loop.Frame(0, "TRACK", True, False, False,
                                                           {"out_en": True, "park": False}, {})], 12)


def test_listed_misses_leave_the_failures_and_are_told_apart(tmp_path):
    from benches import logic
    results = tmp_path / "results.xml"
    results.write_text(
        '<testsuites><testsuite name="cases">'
        '<testcase name="first"></testcase>'
        '<testcase name="second"><failure message="x"/></testcase>'
        '<testcase name="third"><failure message="y"/></testcase>'
        '<testcase name="fourth"><error message="z"/></testcase>'
        '</testsuite></testsuites>')
    found = logic.case_results(results)
    assert found == {"first": True, "second": False, "third": False, "fourth": False}
    assert logic.judged(found, {"third": "known"}) == (["fourth", "second"], ["third"], [])
    assert logic.judged(found, {"first": "known", "second": "known"}) == (["fourth", "third"], ["second"], ["first"])


def test_unreadable_case_results_fail(tmp_path):
    import pytest
    from benches import logic
    from whalock import sim
    garbled = tmp_path / "results.xml"
    garbled.write_text("<testsuites><testsuite")
    for path in (garbled, tmp_path / "missing.xml"):
        with pytest.raises(sim.SimulationError):
            logic.case_results(path)
    empty = tmp_path / "empty.xml"
    empty.write_text("<testsuites></testsuites>")
    with pytest.raises(sim.SimulationError):
        logic.case_results(empty)
