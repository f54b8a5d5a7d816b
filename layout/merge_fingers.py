"""Merge parallel fingers of an extracted netlist"""

import re
import sys
from collections import defaultdict

AREAS = (("as", "ad"), ("ps", "pd"))


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match[1]) * scale.get(match[2], 1.0)


def read(path):
    """Return the subcircuit line, the devices and the other lines."""
    lines = []
    with open(path) as handle:
        for line in handle:
            line = line.rstrip("\n")
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line)
    header, devices, others = None, [], []
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            header = line
        elif words[0][0] in "Xx" and len(words) > 6:
            values = dict(word.lower().split("=", 1) for word in words[6:])
            devices.append((words[1:5], words[5], values))
        elif words[0][0] in "Cc" and number(words[3]) == 0:
            continue
        elif words[0].lower() != ".ends":
            others.append(line)
    if header is None:
        raise SystemExit(f"merge_fingers: {path} holds no subcircuit")
    return header, devices, others


def main():
    source, target = sys.argv[1:3]
    header, devices, others = read(source)
    print(f"merge_fingers: {len(devices)} devices in {source}")

    # Group fingers that share every net and size, drain and source in either order
    groups = defaultdict(list)
    dropped = 0
    for nets, model, values in devices:
        if len(set(nets)) == 1:
            dropped += 1
            continue
        drain, gate, source_net, bulk = nets
        swap = source_net < drain
        if swap:
            drain, source_net = source_net, drain
        sizes = {key: number(values[key]) for key in ("w", "l")}
        areas = {}
        for first, second in AREAS:
            one, other = number(values.get(first, "0")), number(values.get(second, "0"))
            areas[first], areas[second] = (other, one) if swap else (one, other)
        count = int(number(values.get("m", "1")))
        key = (model, drain, gate, source_net, bulk, sizes["w"], sizes["l"])
        groups[key].append((count, areas))

    # Write one device per group, with m and mult so mismatch scales as the schematic's
    lines = [f"* msb_core, extracted by Magic, parallel fingers merged", header]
    for n, (key, members) in enumerate(sorted(groups.items())):
        model, drain, gate, source_net, bulk, width, length = key
        count = sum(member[0] for member in members)
        totals = {name: sum(member[1][name] * member[0] for member in members) for name in ("as", "ad", "ps", "pd")}
        sizes = " ".join(f"{name}={totals[name] / count:.6g}" for name in ("as", "ad", "ps", "pd"))
        copies = f" m={count} mult={count}" if count > 1 else ""
        lines.append(f"X{n} {drain} {gate} {source_net} {bulk} {model} w={width:.6g} l={length:.6g} {sizes}{copies}")
    lines += others
    lines.append(".ends")
    with open(target, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"merge_fingers: wrote {len(groups)} devices to {target}, dropped {dropped} dummies with every terminal on one net")


if __name__ == "__main__":
    main()
