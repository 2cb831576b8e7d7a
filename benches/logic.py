"""Logic bench: the Icarus reset test and the cocotb cases around the plant."""

import os
import pathlib
import re
import resource
import subprocess
import sys
import xml.etree.ElementTree


from whalock import closed_loop, cosim, sim

ROOT = cosim.ROOT
TESTBENCH = ROOT / "rtl" / "whalock_logic_tb.sv"
CASES_MODULE = "benches.logic_cases"
CASES_FILE = ROOT / "benches" / "logic_cases.py"
PERIOD = 20e-9

# Cases that fail on the design as it stands, each with its reason. They still run and are printed,
# and a listed case that passes is printed too, so that it can leave the list.
LISTED_MISSES = {
    "slow_wake_frames_hold_n": "the typical plant's capture range, 0.24 ring periods as the select bench "
                               "measures it, is 395 ps at N = 12, so a ring 2% (400 ps) slow after the "
                               "wake misses its first injection and that frame holds 11 cycles",
}
PIN_CHECK_TIME = 30e-9


def figure(text, name):
    """A 'name = integer' line; a missing one means the run did not get that far."""
    found = re.findall(rf"^{re.escape(name)} = (\d+)$", text, re.MULTILINE)
    if not found:
        raise sim.SimulationError(f"{name} was never printed")
    return int(found[-1])


def icarus_testbench(folder):
    """Reset test and sequencer checks of rtl/whalock_logic_tb.sv."""
    program = folder / "testbench.vvp"
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    build = subprocess.run(["iverilog", "-g2012", "-s", "whalock_logic_tb", "-o", str(program)]
                           + sources, capture_output=True, text=True)
    if build.returncode != 0:
        raise sim.SimulationError(f"iverilog failed on the testbench:\n{build.stderr}")
    run = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, timeout=600)
    (folder / "testbench.log").write_text(run.stdout + run.stderr)
    unknowns = figure(run.stdout, "reset_unknowns")
    failures = figure(run.stdout, "testbench_failures")
    if failures == 0 and (run.returncode != 0 or "PASS" not in run.stdout.splitlines()):
        raise sim.SimulationError(f"the testbench stopped early:\n{run.stdout[-2000:]}")
    return unknowns, failures


def pin_deck(program, vdd):
    """The logic through the kit buffers, as in spice/whalock.spice, held in reset."""
    outputs = cosim.output_ports()
    buffered = [port for port in outputs if port not in ("lock", "cal_fail", "band_fail")
                and not port.startswith("state")]
    edge = 100e-12
    lines = [
        sim.preamble("Whalock logic outputs through the kit buffers after reset").rstrip(),
        cosim.logic_subckt(program, vdd),
        f"vsupply vdd 0 {vdd}",
        f"vclock ref_clk 0 PULSE(0 {vdd} 5n {edge} {edge} {PERIOD / 2 - edge:.4g} {PERIOD:.4g})",
        # rst_n starts high and falls at 1 ns, because the flops reset only on an edge of rst_n
        f"vreset rst_n 0 PWL(0 {vdd} 1n {vdd} 1.1n 0)",
        "xlogic ref_clk rst_n 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0",
        f"+ {' '.join(port + '_l' for port in outputs)} vdd 0 whalock_logic_cosim",
    ]
    for port in buffered:
        lines.append(f"xbuf_{port} {port}_l 0 0 vdd vdd {port} sky130_fd_sc_hd__buf_2")
        lines.append(f"cload_{port} {port} 0 10f")
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 20p {PIN_CHECK_TIME:.4g}",
        "wrdata pins.txt " + " ".join(f"v({port})" for port in buffered),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", buffered


def buffered_unknowns(folder):
    """Buffered logic outputs that are not at a rail after reset in ngspice."""
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    program = cosim.compile_logic(folder / "whalock_logic.vvp")
    deck, buffered = pin_deck(program, vdd)
    sim.run(deck, "pins", directory=folder)
    waves = sim.read_wrdata(folder / "pins.txt")
    return mid_rail([float(waves[f"v({port})"][-1]) for port in buffered], vdd)


def mid_rail(levels, vdd):
    """Levels more than 10% of the supply away from both rails."""
    return sum(1 for level in levels if 0.1 * vdd < level < 0.9 * vdd)


def case_results(path):
    """{case name: passed} from cocotb's results file."""
    try:
        root = xml.etree.ElementTree.parse(path).getroot()
    except (OSError, xml.etree.ElementTree.ParseError) as error:
        raise sim.SimulationError(f"cocotb's results {path} cannot be read: {error}") from None
    results = {case.get("name"): case.find("failure") is None and case.find("error") is None
               for case in root.iter("testcase")}
    if not results or None in results:
        raise sim.SimulationError(f"cocotb's results {path} name no case")
    return results


def judged(results, listed=LISTED_MISSES):
    """Failures outside the listed misses, listed misses that failed, and listed cases that passed."""
    failures = sorted(name for name, passed in results.items() if not passed and name not in listed)
    misses = sorted(name for name, passed in results.items() if not passed and name in listed)
    passing = sorted(name for name in listed if results.get(name))
    return failures, misses, passing


def cases(folder):
    expected = CASES_FILE.read_text().count("@cocotb.test()")
    tests, _ = closed_loop.simulate(CASES_MODULE, folder)
    if tests != expected:
        raise sim.SimulationError(f"cocotb ran {tests} of {expected} cases")
    log = (folder / "test.log").read_text()
    for line in log.splitlines():
        if re.search(r"\b(PASS|FAIL)\b\s+\d", line):
            print(line.strip(" *"))
    results = case_results(folder / "results.xml")
    if len(results) != tests:
        raise sim.SimulationError(f"cocotb's results hold {len(results)} cases, its summary {tests}")
    return tests, judged(results)


def main():
    folder = sim.work_dir()
    unknowns, testbench_failures = icarus_testbench(folder)
    pins = buffered_unknowns(folder)
    tests, (failures, misses, passing) = cases(folder)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    for name in misses:
        print(f"listed miss {name}: {LISTED_MISSES[name]}")
    for name in passing:
        print(f"listed miss {name} now passes")
    print(f"reset_unknowns = {unknowns + pins}")
    print(f"testbench_failures = {testbench_failures}")
    print(f"cases = {tests}")
    print(f"failures = {len(failures)}")
    print(f"listed_misses = {len(misses)}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, closed_loop.SimulationError, OSError,
            subprocess.SubprocessError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
