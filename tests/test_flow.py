"""Figures read from the OpenROAD flow's reports."""

import pytest

from whalock import flow_report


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


def routing_log(*counts):
    lines = ["[INFO DRT-0194] Start detail routing."]
    for iteration, count in enumerate(counts):
        lines += [f"[INFO DRT-0195] Start {iteration}th optimization iteration.",
                  f"    Completing 100% with {count + 3} violations.",
                  f"[INFO DRT-0199]   Number of violations = {count}."]
    return "\n".join(lines + ["[INFO DRT-0198] Complete detail routing."]) + "\n"


def test_route_violations_are_the_last_pass():
    assert flow_report.route_violations(routing_log(35, 4, 0)) == 0
    assert flow_report.route_violations(routing_log(0, 2, 7)) == 7


@pytest.mark.parametrize("text", ["", routing_log(), "[INFO DRT-0199]   Number of violations = many.\n"])
def test_garbled_or_missing_routing_log_fails(text):
    with pytest.raises(flow_report.ReportError):
        flow_report.route_violations(text)


def test_unannotated_drivers():
    text = "Found 0 unannotated drivers.\nFound 2 partially unannotated drivers.\n"
    assert flow_report.unannotated_drivers(text) == 2
    with pytest.raises(flow_report.ReportError):
        flow_report.unannotated_drivers("Found 0 unannotated drivers.\n")


def test_setup_problems():
    text = ("Warning: There are 3 unconstrained endpoints.\n  lock\n  state[0]\n"
            "Warning: There is 1 input port missing set_input_delay.\n")
    assert len(flow_report.setup_problems(text)) == 2
    assert flow_report.setup_problems("") == []
