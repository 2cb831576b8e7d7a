"""Flow bench: the logic through the kit's stock OpenROAD flow, timed at its slow and fast libraries."""

import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import time

from whalock import flow_report, sim

ROOT = pathlib.Path(__file__).resolve().parents[1]
WORK = ROOT / "build" / "flow"
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "whalock_logic.sdc"
TIMING = ROOT / "flow" / "timing.tcl"
DESIGN = pathlib.Path("sky130hd", "whalock_logic", "base")
CORES = int(os.environ.get("WHALOCK_FLOW_CORES", "2"))

# library list, and the check whose worst slack is its figure
CHECKS = {"setup_slack_ns": ("SLOW_LIB_FILES", "max"), "hold_slack_ns": ("FAST_LIB_FILES", "min")}


class FlowError(RuntimeError):
    pass


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (pathlib.Path(home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow")
    return pathlib.Path(home)


def make(*goals, log=None):
    command = ["make", "-f", str(flow_home() / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={WORK}", f"NUM_CORES={min(CORES, os.cpu_count() or 1)}", *goals]
    # Yosys's ABC can hang with a long TMPDIR where TERM is unset, as in CI.
    environment = os.environ | {"TMPDIR": "/tmp"}
    if log is None:
        return subprocess.run(command, cwd=WORK, env=environment, capture_output=True, text=True)
    with open(log, "w") as output:
        return subprocess.run(command, cwd=WORK, env=environment, stdout=output, stderr=subprocess.STDOUT)


def variable(name):
    """A variable as the flow sees it, so that the libraries are named once, in config.mk."""
    done = make(f"print-{name}")
    values = [line.split(":", 1)[1].split() for line in done.stdout.splitlines()
              if line.startswith(f"{name}:")]
    if done.returncode != 0 or len(values) != 1 or not values[0]:
        raise FlowError(f"the flow does not set {name}:\n{done.stdout}{done.stderr}")
    return values[0]


def run_flow():
    """Every step from synthesis to the final report, from an empty folder."""
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    log = WORK / "flow.log"
    report = WORK / "logs" / DESIGN / "6_report.log"
    if make(str(report), log=log).returncode != 0:
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-40:])
        raise FlowError(f"the flow stopped (log {log}):\n{tail}")


def timing(library, check):
    """Worst slack at one library alone, on the final database and its extracted SPEF."""
    results = WORK / "results" / DESIGN
    log = WORK / f"timing_{check}.log"
    environment = os.environ | {
        "TIMING_ODB": str(results / "6_final.odb"), "TIMING_SPEF": str(results / "6_final.spef"),
        "TIMING_SDC": str(SDC), "TIMING_LIB": " ".join(library), "TIMING_CHECK": check,
    }
    with open(log, "w") as output:
        done = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(TIMING)],
                              cwd=WORK, env=environment, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or re.search(r"(?m)^(Error|\[ERROR)", text):
        raise FlowError(f"OpenSTA failed on the final database (log {log})")
    if problems := flow_report.setup_problems(text):
        raise FlowError(f"constraints incomplete ({log}): {problems[0]}")
    if unannotated := flow_report.unannotated_drivers(text):
        raise FlowError(f"{len(unannotated)} loaded drivers without parasitics ({log}), {unannotated[0]} first")
    return flow_report.worst_slack(text)


def main():
    sim.background()
    start = time.monotonic()
    WORK.mkdir(parents=True, exist_ok=True)
    libraries = {name: variable(key) for name, (key, _) in CHECKS.items()}
    run_flow()
    figures = {name: timing(libraries[name], check) for name, (_, check) in CHECKS.items()}
    route_log = WORK / "logs" / DESIGN / "5_2_route.log"
    violations = flow_report.route_violations(route_log.read_text(errors="replace"))

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    print(f"route_violations = {violations}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"wall_s = {time.monotonic() - start:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, flow_report.ReportError, OSError, subprocess.SubprocessError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
