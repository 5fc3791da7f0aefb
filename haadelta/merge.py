"""Parallel-finger merging of an extracted netlist"""
import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_(?:lv|hv)_[np]mos)\s+(.*)$", re.IGNORECASE)
AREAS = ("as", "ad", "ps", "pd")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class NetlistError(ValueError):
    """A netlist that is not one subcircuit of kit devices and capacitors."""


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise NetlistError(f"{text!r} is not a number")
    return float(match[1]) * SCALE[match[2]]


def parameters(text):
    pairs = re.findall(r"(\w+)=(\S+)", text)
    if not pairs or " ".join(f"{key}={value}" for key, value in pairs) != " ".join(text.split()):
        raise NetlistError(f"cannot read the parameters {text!r}")
    return OrderedDict((key.lower(), value) for key, value in pairs)


def merge(lines):
    """Return the lines with parallel fingers joined into one device with m, and shorted dummies left out."""
    kept, groups = [], OrderedDict()
    subcircuits = 0
    for line in lines:
        if line.lower().startswith(".subckt"):
            subcircuits += 1
        match = MOS.match(line)
        if not match:
            kept.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        values = parameters(rest)

        # leave out a dummy whose drain, gate and source are one net
        if drain == gate == source:
            continue

        # join fingers of one size between the same nets, either way round
        key = (model.lower(), gate, bulk, frozenset((drain, source)), values.get("w"), values.get("l"))
        if key not in groups:
            groups[key] = [name, drain, gate, source, bulk, model, values, []]
            kept.append(key)
        # take a finger drawn the other way round with its junctions swapped
        if drain != groups[key][1]:
            values = OrderedDict(values)
            for first, second in (("as", "ad"), ("ps", "pd")):
                values[first], values[second] = values.get(second, "0"), values.get(first, "0")
        fingers = int(number(values.get("m", "1")))
        groups[key][7].append((fingers, values))
    if subcircuits != 1:
        raise NetlistError(f"{subcircuits} subcircuits, not one")

    merged = []
    for item in kept:
        if isinstance(item, str):
            merged.append(item)
            continue
        name, drain, gate, source, bulk, model, values, parts = groups[item]
        count = sum(fingers for fingers, _ in parts)
        values = OrderedDict(values)
        for area in AREAS:
            if area in values:
                total = sum(fingers * number(part.get(area, "0")) for fingers, part in parts)
                values[area] = f"{total / count:.6g}"
        values["m"] = str(count)
        merged.append(f"{name} {drain} {gate} {source} {bulk} {model} " + " ".join(f"{key}={value}" for key, value in values.items()))
    return merged


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m haadelta.merge", description=__doc__)
    parser.add_argument("source", type=Path, help="netlist of one extracted subcircuit")
    parser.add_argument("target", type=Path, help="merged netlist to write")
    options = parser.parse_args(arguments)
    try:
        lines = options.source.read_text().splitlines()
        merged = merge(lines)
    except (OSError, NetlistError) as error:
        print(f"haadelta.merge: error: {options.source}: {error}", file=sys.stderr)
        return 1
    before = sum(bool(MOS.match(line)) for line in lines)
    after = sum(bool(MOS.match(line)) for line in merged)
    options.target.parent.mkdir(parents=True, exist_ok=True)
    options.target.write_text(f"* {options.source.name} with its parallel fingers merged by haadelta.merge\n" + "\n".join(merged) + "\n")
    print(f"merged {before} devices of {options.source} into {after} in {options.target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
