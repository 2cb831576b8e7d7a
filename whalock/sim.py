"""ngspice runs for the command benches."""

import os
import pathlib
import re
import subprocess

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]


class SimulationError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set: run the bench through signoff")
    return value


def corner():
    return {
        "name": environment("SIGNOFF_CORNER"),
        "process": environment("SIGNOFF_PROCESS"),
        "vdd": float(environment("SIGNOFF_VDD")),
        "temp": float(environment("SIGNOFF_TEMP")),
        "seed": os.environ.get("SIGNOFF_SEED", ""),
    }


def work_dir():
    path = pathlib.Path(environment("SIGNOFF_DIR"))
    path.mkdir(parents=True, exist_ok=True)
    return path


# The model fit and then the loop runs set CI's wall time, so the other command benches and the
# simulators they start give way to them where signoff's runs and their own ngspice processes
# outnumber the cores.
BACKGROUND_NICE = 10


def background():
    """Lower this process, and every simulator it starts, below the fit and the loop runs."""
    return os.nice(BACKGROUND_NICE)


def preamble(title, levels=(), klu=True, bypass=False):
    """Title line, corner models, listed leaf cells and the SPICE levels above them.

    KLU roughly halves the transient time of the whole core; .noise needs the default solver.
    Device bypass saves about a quarter on the whole loop, but with it the operating point can
    converge on a false state with every gate near mid-rail (hundreds of mA), so benches leave it off.
    """
    lines = [
        f"* {title}",
        f".include {environment('SIGNOFF_HEADER')}",
        f".include {environment('SIGNOFF_NETLIST')}",
    ]
    lines += [f".include {ROOT / 'spice' / (level + '.spice')}" for level in levels]
    lines += [
        ".option method=trap" + (" klu" if klu else "") + (" bypass=1" if bypass else ""),
        ".control",
        "set num_threads=1",
        ".endc",
    ]
    return "\n".join(lines) + "\n"


# the pump side of icp, as in charge_pump (switch M1 and diode M2), for benches without the pump
ICP_LOAD = """vicp vdd icp_top 0
xpump_switch icp_source 0 icp_top vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2 m=1
xpump_diode icp icp icp_source vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=50 nf=10 m=1
"""


ERROR_PATTERNS = re.compile(
    r"(^Error|error:|could not find a valid modelname|singular matrix|"
    r"timestep too small|simulation\(s\) aborted|no such vector)",
    re.IGNORECASE | re.MULTILINE,
)


def run(deck, name, directory=None):
    """Run one deck in batch mode and fail on any ngspice error."""
    return run_timed(deck, name, directory)[0]


def run_timed(deck, name, directory=None):
    """As run, also giving the CPU seconds that ngspice took."""
    directory = pathlib.Path(directory or work_dir())
    deck_path = directory / f"{name}.sp"
    log_path = directory / f"{name}.log"
    deck_path.write_text(deck)
    with log_path.open("w") as log:
        process = subprocess.Popen(["ngspice", "-b", str(deck_path)], cwd=directory,
                                   stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    output = log_path.read_text()
    if process.returncode != 0 or ERROR_PATTERNS.search(output):
        tail = "\n".join(output.splitlines()[-30:])
        raise SimulationError(f"ngspice failed on {deck_path}:\n{tail}")
    seconds = usage.ru_utime + usage.ru_stime
    with log_path.open("a") as log:
        log.write(f"cpu_s_run = {seconds:.2f}\n")
    return output, seconds


def read_wrdata(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.exists():
        raise SimulationError(f"missing waveform file {path}")
    with path.open() as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    if data.shape[1] != len(names) or data.shape[0] < 2:
        raise SimulationError(f"garbled waveform file {path}")
    return {name: data[:, index] for index, name in enumerate(names)}


def meas(log, name):
    """A .meas or print result 'name = value' from an ngspice log; a missing one fails."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
    if not found:
        raise SimulationError(f"measurement {name} did not run")
    return float(found[-1])
