"""Figures from the OpenROAD flow's logs and OpenSTA reports."""

import re


class ReportError(ValueError):
    pass


SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$")
VIOLATIONS = re.compile(r"Number of violations = (\d+)\.?\s*$")
UNANNOTATED = re.compile(r"^Found (\d+) (?:partially )?unannotated drivers\.\s*$", re.MULTILINE)


def worst_slack(text):
    """Smallest slack of the paths in a report_checks report."""
    if "No paths found" in text:
        raise ReportError("the timing report found no paths")
    lines = [line for line in text.splitlines() if "slack (" in line]
    if not lines:
        raise ReportError("the timing report holds no slack")
    if len(lines) != text.count("Startpoint:"):
        raise ReportError(f"{len(lines)} slacks for {text.count('Startpoint:')} paths in the timing report")

    slacks = []
    for line in lines:
        match = SLACK.match(line)
        if not match:
            raise ReportError(f"unreadable slack line: {line.strip()}")
        negative = match[1].startswith("-")
        if negative != (match[2] == "VIOLATED") or (negative and float(match[1]) == 0):
            raise ReportError(f"slack and verdict disagree at the printed digits: {line.strip()}")
        slacks.append(float(match[1]))
    return min(slacks)


def route_violations(text):
    """Violations left after the last pass of detailed routing, from its log."""
    lines = [line for line in text.splitlines() if "Number of violations" in line]
    if not lines:
        raise ReportError("the detailed routing log gives no violation count")
    match = VIOLATIONS.search(lines[-1])
    if not match:
        raise ReportError(f"unreadable violation count: {lines[-1].strip()}")
    return int(match[1])


def unannotated_drivers(text):
    """Drivers that the SPEF left wholly or partly without parasitics."""
    counts = UNANNOTATED.findall(text)
    if len(counts) != 2:
        raise ReportError("the timing log has no parasitic annotation report")
    return sum(int(count) for count in counts)


def setup_problems(text):
    """The counts that check_setup warns of (unconstrained endpoints, ports without a delay, loops)."""
    return re.findall(r"(?m)^Warning: There (?:is|are) \d+ .*$", text)
