"""Checks of the drawn ring: Magic's DRC counts, netgen's verdicts and the assembly's wire capacitance."""

import argparse
import pathlib
import re
import sys

RING_NETS = ("r0", "r1", "r2", "r3", "r4", "d0", "vbp", "vbn")
UNITS = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}


class LayoutError(ValueError):
    pass


def drc_counts(log, cells):
    """DRC error count of each cell from the "DRC cell N" lines that layout/ring.tcl prints."""
    counts = {}
    for line in log.splitlines():
        match = re.fullmatch(r"DRC (\S+) (\S+)", line.strip())
        if match and match.group(1) in cells:
            if not match.group(2).isdigit():
                raise LayoutError(f"DRC count of {match.group(1)} is not a number: {match.group(2)!r}")
            counts[match.group(1)] = int(match.group(2))
    missing = [cell for cell in cells if cell not in counts]
    if missing:
        raise LayoutError(f"no DRC result for {', '.join(missing)}")
    return counts


def lvs_matched(report):
    """True when netgen's report ends in a unique match with no property errors."""
    results = re.findall(r"^Final result: (.*)$", report, flags=re.MULTILINE)
    if not results:
        raise LayoutError("netgen report has no final result")
    return results[-1].strip() == "Circuits match uniquely." and "Property errors were found" not in report


def value(text):
    """A SPICE number such as 1.5f or 2e-16."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]?)", text)
    if not match or match.group(2).lower() not in UNITS:
        raise LayoutError(f"not a capacitance: {text!r}")
    return float(match.group(1)) * UNITS[match.group(2).lower()]


def wire_caps(netlist, subckt, nets):
    """Total capacitance on each net from the capacitors of one subcircuit, in farads.

    A capacitor between two of the nets counts on both.
    """
    body, inside = [], False
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == subckt:
            inside = True
        elif words[0].lower() == ".ends" and inside:
            break
        elif inside:
            body.append(words)
    if not inside:
        raise LayoutError(f"no subcircuit {subckt}")
    totals = {net: 0.0 for net in nets}
    seen = set()
    for words in body:
        if not words[0].upper().startswith("C"):
            continue
        if len(words) < 4:
            raise LayoutError(f"capacitor line too short: {' '.join(words)}")
        farads = value(words[3])
        for net in {words[1], words[2]}:
            if net in totals:
                totals[net] += farads
                seen.add(net)
    missing = [net for net in nets if net not in seen]
    if missing:
        raise LayoutError(f"no capacitance on {', '.join(missing)}")
    return totals


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", type=pathlib.Path, default=pathlib.Path("build/layout"))
    parser.add_argument("--cells", nargs="+", required=True, help="cells that must be DRC clean")
    parser.add_argument("--lvs", nargs="+", required=True, help="cells whose netgen report must match")
    parser.add_argument("--top", default="whalock_ring")
    args = parser.parse_args(argv)

    failed = False
    counts = drc_counts((args.dir / "magic.log").read_text(), args.cells)
    for cell, count in counts.items():
        print(f"{cell}.drc_errors = {count}")
        failed |= count != 0
    for cell in args.lvs:
        path = args.dir / f"{cell}.lvs.out"
        if not path.exists():
            raise LayoutError(f"no netgen report {path}")
        matched = lvs_matched(path.read_text())
        print(f"{cell}.lvs_match = {int(matched)}")
        failed |= not matched
    caps = wire_caps((args.dir / f"{args.top}.cap.spice").read_text(), args.top, RING_NETS)
    for net, farads in caps.items():
        print(f"{net}_wire_ff = {farads * 1e15:.2f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
