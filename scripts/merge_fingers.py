"""Merge the identical parallel fingers of an extracted netlist into one multiplied device each.

Usage: python3 scripts/merge_fingers.py EXTRACTED.spice > MERGED.spice

Magic writes one device per finger. Fingers of the same kit transistor with the same gate, bulk,
length, width and junctions, whose drain and source join the same two nets (in either order),
become one instance with m and mult set to their count, so ngspice multiplies the device and the
kit scales its mismatch as for that many fingers. Fingers whose junction areas or perimeters
differ stay apart, because BSIM4 takes the gate width off each finger's perimeter and so is not
linear in it. nf is not used, because several of the kit's bins give wrong currents or fail
their parameter check with nf above 1. Capacitors and every other line pass unchanged.
"""

import re
import sys

MOSFET = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
JUNCTION = ("ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def unfold(lines):
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.rstrip("\n"))
    return joined


def parse_device(line):
    fields = line.split()
    if len(fields) < 6 or not MOSFET.match(fields[5]):
        return None
    name, drain, gate, source, bulk, model = fields[:6]
    values = {}
    for item in fields[6:]:
        if "=" not in item:
            raise NetlistError(f"unexpected field {item!r} in {name}")
        key, value = item.split("=", 1)
        values[key.lower()] = number(value)
    for key in ("w", "l"):
        if key not in values:
            raise NetlistError(f"{name} has no {key}")
    for key in ("nf", "m", "mult"):
        if values.get(key, 1) != 1:
            raise NetlistError(f"{name} already has {key}")
    return {"drain": drain, "gate": gate, "source": source, "bulk": bulk, "model": model, **values}


def oriented(device):
    """The device with its drain on the first net of the pair in name order."""
    if device["drain"] <= device["source"]:
        return device
    flipped = dict(device, drain=device["source"], source=device["drain"])
    for item in JUNCTION:
        flipped[item] = device.get(SWAPPED[item], 0.0)
    return flipped


def merged_line(index, fingers):
    first, count = fingers[0], len(fingers)
    junction = " ".join(f"{item}={first.get(item, 0.0):.6g}" for item in JUNCTION)
    return (f"XM{index} {first['drain']} {first['gate']} {first['source']} {first['bulk']} {first['model']} "
            f"w={first['w']:.6g} l={first['l']:.6g} {junction} m={count} mult={count}")


def merge(lines):
    result, groups, inside, index = [], {}, False, 0
    for line in unfold(lines):
        stripped = line.strip()
        lowered = stripped.lower()
        if lowered.startswith(".subckt"):
            if inside:
                raise NetlistError("nested .subckt")
            inside = True
            result.append("* parallel fingers merged by scripts/merge_fingers.py")
        elif lowered.startswith(".ends"):
            if not inside:
                raise NetlistError(".ends without .subckt")
            for fingers in groups.values():
                result.append(merged_line(index, fingers))
                index += 1
            groups, inside = {}, False
        else:
            device = parse_device(stripped) if inside and stripped[:1] in "Xx" else None
            if device is not None:
                device = oriented(device)
                key = (device["model"], device["gate"], device["bulk"], device["drain"], device["source"],
                       *(round(device.get(item, 0.0), 6) for item in ("l", "w", *JUNCTION)))
                groups.setdefault(key, []).append(device)
                continue
        result.append(line)
    if inside:
        raise NetlistError("no .ends")
    if not any(line.strip().lower().startswith(".subckt") for line in result):
        raise NetlistError("no subcircuit")
    return result


def main():
    if len(sys.argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        with open(sys.argv[1]) as netlist:
            merged = merge(netlist.readlines())
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    sys.stdout.write("\n".join(merged) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
