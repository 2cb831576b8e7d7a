"""Figures read from the OpenROAD flow's reports."""

import pathlib
import re

import pytest

from benches import flow
from whalock import flow_report

CASES = pathlib.Path(__file__).parent / "cases" / "flow"
HOLD_REPORT = (CASES / "hold_report.log").read_text()
ROUTE_LOG = (CASES / "route.log").read_text()

# check_setup -verbose on the routed logic with the detector delays left out
SETUP_WARNINGS = """Warning: There are 4 input ports missing set_input_delay.
  early
  fast
  inwin
  pairwin
Warning: There are 4 unconstrained endpoints.
  early_q$_DFF_NN0_/D
  fast_q$_DFF_NN0_/D
  inwin_q$_DFF_NN0_/D
  pairwin_q$_DFF_NN0_/D
"""


def path(slack, verdict="MET"):
    return f"""Startpoint: registers.n[1]$_DFFE_PN0P_ (rising edge-triggered flip-flop clocked by ref_clk)
Endpoint: n[1] (output port clocked by ref_clk)
Path Group: ref_clk
Path Type: max

    Cap    Slew   Delay    Time   Description
-----------------------------------------------------------------------------
                  0.000   0.000   clock ref_clk (rise edge)
                  0.000   0.000   clock source latency
   0.012   0.150  0.091   0.091 ^ ref_clk (in)
                          8.213   data arrival time

                 20.000  20.000   clock ref_clk (rise edge)
                 -5.000  15.000   output external delay
                         15.000   data required time
-----------------------------------------------------------------------------
                         15.000   data required time
                         -8.213   data arrival time
-----------------------------------------------------------------------------
                         {slack:>7}   slack ({verdict})

"""


def report_paths(text):
    head, *paths = re.split(r"(?m)^(?=Startpoint:)", text)
    return head, paths


# worst slack

def test_worst_slack_of_the_routed_logic():
    # removal on rst_n at 0.367 ns, then the hold of trim[4] at its port at 0.078 ns
    assert flow_report.worst_slack(HOLD_REPORT) == pytest.approx(0.078)


def test_worst_slack_of_the_routed_logic_in_the_other_order():
    head, paths = report_paths(HOLD_REPORT)
    assert len(paths) == 2
    assert flow_report.worst_slack(head + paths[1] + paths[0]) == pytest.approx(0.078)


def test_worst_slack_known_answer():
    assert flow_report.worst_slack(path("6.787")) == pytest.approx(6.787)


@pytest.mark.parametrize("order", [("1.922", "0.417"), ("0.417", "1.922")])
def test_worst_slack_takes_the_smallest_in_either_order(order):
    assert flow_report.worst_slack(path(order[0]) + path(order[1])) == pytest.approx(0.417)


@pytest.mark.parametrize("first, second", [(("-0.231", "VIOLATED"), ("0.417", "MET")),
                                           (("0.417", "MET"), ("-0.231", "VIOLATED"))])
def test_violated_slack_is_negative_in_either_order(first, second):
    assert flow_report.worst_slack(path(*first) + path(*second)) == pytest.approx(-0.231)


@pytest.mark.parametrize("text", [
    "",
    "No paths found.\n",
    HOLD_REPORT.replace("0.078   slack (MET)", "0.07B   slack (MET)"),
    path("1.9x2"),
    path("0.417").replace("slack (MET)", "slack"),
    path("-0.100", "MET"),
    path("0.100", "VIOLATED"),
    path("-0.000", "VIOLATED"),
    path("0.417") + path("0.300").split("-----")[0],
])
def test_garbled_or_missing_timing_report_fails(text):
    with pytest.raises(flow_report.ReportError):
        flow_report.worst_slack(text)


# detailed routing

def routing_log(*counts):
    lines = ["[INFO DRT-0194] Start detail routing."]
    for iteration, count in enumerate(counts):
        lines += [f"[INFO DRT-0195] Start {iteration}th optimization iteration.",
                  f"    Completing 100% with {count + 3} violations.",
                  f"[INFO DRT-0199]   Number of violations = {count}."]
    return "\n".join(lines + ["[INFO DRT-0198] Complete detail routing."]) + "\n"


def test_route_violations_of_the_routed_logic():
    # 222, 170 and 90 in the first passes, then none
    assert flow_report.route_violations(ROUTE_LOG) == 0
    assert flow_report.route_violations(ROUTE_LOG.split("Start 3rd")[0]) == 90


def test_route_violations_are_the_last_pass():
    assert flow_report.route_violations(routing_log(35, 4, 0)) == 0
    assert flow_report.route_violations(routing_log(0, 2, 7)) == 7


@pytest.mark.parametrize("text", [
    "",
    routing_log(),
    "[INFO DRT-0199]   Number of violations = many.\n",
    ROUTE_LOG.replace("Number of violations = 0.", "Number of violations = -.")
])
def test_garbled_or_missing_routing_log_fails(text):
    with pytest.raises(flow_report.ReportError):
        flow_report.route_violations(text)


# parasitic annotation

def annotation(unannotated, partial, unloaded):
    lines = [f"Found {len(unannotated)} unannotated drivers."] + [f" {pin}" for pin in unannotated]
    lines += [f"Found {len(partial)} partially unannotated drivers."] + [f" {pin}" for pin in partial]
    lines += [f"unloaded driver {pin}" for pin in unloaded]
    return "\n".join(lines) + "\n"


def test_routed_logic_has_only_unloaded_drivers_without_parasitics():
    assert flow_report.unannotated_drivers(HOLD_REPORT) == []


def test_loaded_drivers_without_parasitics_are_reported():
    text = annotation(["_0012_/Y", "clkload0/Y"], ["_0040_/X"], ["clkload0/Y"])
    assert flow_report.unannotated_drivers(text) == ["_0012_/Y", "_0040_/X"]


def test_a_real_driver_dropped_from_the_spef_is_reported():
    text = HOLD_REPORT.replace("unloaded driver clkload3/Y\n", "")
    assert flow_report.unannotated_drivers(text) == ["clkload3/Y"]


@pytest.mark.parametrize("text", [
    "",
    "Found 0 unannotated drivers.\n",
    "Found 0 partially unannotated drivers.\n",
    annotation([], [], []) + annotation([], [], []),
    "Found 2 unannotated drivers.\n _0012_/Y\nFound 0 partially unannotated drivers.\n",
    HOLD_REPORT.replace("Found 18 unannotated", "Found 1B unannotated"),
])
def test_garbled_or_missing_annotation_report_fails(text):
    with pytest.raises(flow_report.ReportError):
        flow_report.unannotated_drivers(text)


# constraint checks

def test_setup_problems():
    problems = flow_report.setup_problems(SETUP_WARNINGS)
    assert problems == ["Warning: There are 4 input ports missing set_input_delay.",
                        "Warning: There are 4 unconstrained endpoints."]
    assert flow_report.setup_problems(HOLD_REPORT) == []
    assert len(flow_report.setup_problems("Warning: There is 1 combinational loop in the design.\n")) == 1


# the bench's own inputs

@pytest.mark.parametrize("home", [None, "", "/nonexistent/flow"])
def test_bench_fails_without_the_flow(monkeypatch, home):
    if home is None:
        monkeypatch.delenv("FLOW_HOME", raising=False)
    else:
        monkeypatch.setenv("FLOW_HOME", home)
    with pytest.raises(flow.FlowError):
        flow.flow_home()
