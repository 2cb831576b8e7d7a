"""The simulated netlist of a drawn cell: Magic's flat capacitance extraction with parallel devices merged.

Magic writes every finger of a transistor as a device of its own, so the drawn ring holds
about four times the schematic's devices, and each transistor run costs about twice as much.
Fingers that share all four nets, the model, w and l are one device with m = n here; their
drain and source areas and perimeters are summed and shared out evenly, so that m = n gives
back the drawn totals, and mult = n gives the mismatch of n fingers' mean. Every capacitor is
kept as extracted. The ports follow the schematic's
order, which Magic does not keep.

Magic writes the devices and capacitors in a different order on every run, and ngspice's answer
moves with the order of a netlist, so they are written here in one sorted order: transistors by
model, nets and size, then other devices and capacitors by nets and value, with the capacitors
numbered in that order. The same drawing then gives the same netlist, whatever Magic's order.

    python -m whalock.pex RAW.spice SCHEMATIC.spice OUT.spice
"""

import argparse
import pathlib
import sys

GEOMETRY = ("ad", "as", "pd", "ps")


class PexError(ValueError):
    pass


def subckt_ports(netlist, name):
    """Port list of one subcircuit of a SPICE file."""
    for line in netlist.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return [w for w in words[2:] if "=" not in w]
    raise PexError(f"no subcircuit {name} in the netlist")


def parse_device(words):
    """Nets, model and parameters of a kit transistor line 'Xn d g s b model k=v ...'."""
    if len(words) < 6:
        raise PexError(f"short device line: {' '.join(words)}")
    params = {}
    for word in words[6:]:
        if "=" not in word:
            raise PexError(f"parameter without a value: {word!r} in {' '.join(words)}")
        key, val = word.split("=", 1)
        try:
            params[key.lower()] = float(val)
        except ValueError:
            raise PexError(f"not a number: {word!r} in {' '.join(words)}") from None
    for key in ("w", "l"):
        if key not in params:
            raise PexError(f"device without {key}: {' '.join(words)}")
    return words[1:5], words[5], params


def merge(devices):
    """Parallel devices as (nets, model, params) with m; areas and perimeters kept in total.

    Devices are parallel when drain and source (either way round), gate, body, model, w and l agree.
    """
    groups = {}
    for nets, model, params in devices:
        d, g, s, b = nets
        key = (tuple(sorted((d, s))), g, b, model, params["w"], params["l"])
        count = params.get("m", 1.0)
        if count != int(count) or count < 1:
            raise PexError(f"device multiplier is not a whole number: {count}")
        # geometry of the terminal that comes first in the key's order
        swap = d != key[0][0]
        geo = {k: params.get(k, 0.0) * count for k in GEOMETRY}
        if swap:
            geo = {"ad": geo["as"], "as": geo["ad"], "pd": geo["ps"], "ps": geo["pd"]}
        if key in groups:
            group = groups[key]
            group["m"] += int(count)
            for k in GEOMETRY:
                group[k] += geo[k]
        else:
            groups[key] = dict(geo, m=int(count))
    merged = []
    for (ds, g, b, model, w, l), group in groups.items():
        m = group["m"]
        params = {"w": w, "l": l, **{k: group[k] / m for k in GEOMETRY}, "m": m}
        merged.append(([ds[0], g, ds[1], b], model, params))
    return merged


def canonical(others):
    """Capacitors and other devices in one order whatever Magic's: other devices (named as extracted)
    by their nets and parameters, then capacitors by their two nets (in sorted order) and value,
    renumbered C0, C1, ..."""
    capacitors, devices = [], []
    for words in others:
        if words[0].lower().startswith("c"):
            if len(words) < 4:
                raise PexError(f"short capacitor line: {' '.join(words)}")
            capacitors.append(sorted(words[1:3]) + words[3:])
        else:
            devices.append(words)
    devices.sort(key=lambda words: (words[1:], words[0]))
    capacitors.sort()
    return devices + [[f"C{index}"] + words for index, words in enumerate(capacitors)]


def reduce(raw, schematic_ports, name, raw_name=None):
    """The subcircuit `raw_name` (default `name`) of Magic's flat netlist as `name`, with parallel
    transistors merged and the schematic's port order."""
    raw_name = raw_name or name
    lines, inside, done = [], False, False
    devices, others, ports = [], [], None
    for line in raw.splitlines():
        words = line.split("$", 1)[0].split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if len(words) > 1 and words[1] == raw_name:
                inside, ports = True, words[2:]
            continue
        if head == ".ends":
            if inside:
                inside, done = False, True
            continue
        if not inside:
            continue
        if head.startswith("x") and "fet" in words[5 if len(words) > 5 else -1]:
            devices.append(parse_device(words))
        elif head.startswith(("x", "c")):
            others.append(words)
        else:
            raise PexError(f"line not understood in {name}: {line.strip()}")
    if not done:
        raise PexError(f"no complete subcircuit {raw_name} in the extraction")
    if sorted(ports) != sorted(schematic_ports):
        raise PexError(f"{name}: extracted ports {ports} differ from the schematic's {schematic_ports}")
    merged = sorted(merge(devices), key=lambda dev: (dev[1], dev[0], dev[2]["w"], dev[2]["l"]))
    lines.append(f".subckt {name} {' '.join(schematic_ports)}")
    for i, (nets, model, params) in enumerate(merged):
        # mult = m: the kit scales each device's mismatch by 1/sqrt(l w mult), so that the merged
        # device varies as the mean of its fingers, as the schematic's one device of nf fingers does
        text = " ".join(f"{k}={params[k]:.6g}" for k in ("ad", "pd", "as", "ps", "w", "l", "m"))
        text += f" mult={params['m']}"
        lines.append(f"XM{i} {' '.join(nets)} {model} {text}")
    for words in canonical(others):
        lines.append(" ".join(words))
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n", len(devices), len(merged)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("raw")
    parser.add_argument("schematic")
    parser.add_argument("out")
    parser.add_argument("--cell", help="subcircuit name (default: the output file's stem up to the first dot)")
    parser.add_argument("--raw-cell", help="its name in the extraction (default: the cell's name with _flat)")
    args = parser.parse_args(argv)
    out = pathlib.Path(args.out)
    name = args.cell or out.name.split(".")[0]
    try:
        ports = subckt_ports(pathlib.Path(args.schematic).read_text(), name)
        text, before, after = reduce(pathlib.Path(args.raw).read_text(), ports, name,
                                     args.raw_cell or f"{name}_flat")
    except (OSError, PexError) as err:
        print(f"pex: {err}", file=sys.stderr)
        return 1
    out.write_text(f"* {name}: Magic's flat capacitance extraction with parallel transistors merged,\n"
                   f"* written by whalock.pex from {args.raw} ({before} devices, {after} after merging)\n" + text)
    print(f"PEX {name} {before} devices, {after} after merging")
    return 0


if __name__ == "__main__":
    sys.exit(main())
