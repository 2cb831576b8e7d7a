"""Figures from the OpenROAD flow's logs and OpenSTA reports."""

import re


class ReportError(ValueError):
    pass


SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$")
VIOLATIONS = re.compile(r"Number of violations = (\d+)\.?\s*$")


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
    """Loaded drivers that the SPEF left wholly or partly without parasitics.

    The timing script lists the drivers whose net reaches no load ("unloaded driver PIN"),
    which no extraction annotates, and only those are set aside.
    """
    lines = text.splitlines()
    unannotated = []
    for kind in ("unannotated", "partially unannotated"):
        heads = [index for index, line in enumerate(lines)
                 if re.fullmatch(rf"Found (\d+) {kind} drivers\.\s*", line)]
        if len(heads) != 1:
            raise ReportError(f"the timing log has no report of {kind} drivers")
        count = int(re.match(r"Found (\d+)", lines[heads[0]])[1])
        pins = lines[heads[0] + 1:heads[0] + 1 + count]
        if len(pins) != count or not all(re.fullmatch(r" \S+\s*", pin) for pin in pins):
            raise ReportError(f"the timing log lists fewer than {count} {kind} drivers")
        unannotated += [pin.strip() for pin in pins]
    unloaded = set(re.findall(r"(?m)^unloaded driver (\S+)\s*$", text))
    return [pin for pin in unannotated if pin not in unloaded]


def setup_problems(text):
    """The counts that check_setup warns of (unconstrained endpoints, ports without a delay, loops)."""
    return re.findall(r"(?m)^Warning: There (?:is|are) \d+ .*$", text)
