#!/usr/bin/env python3
"""Merges the parallel fingers of the core's tail and bias devices in Magic's extraction.

    merge_fingers.py EXTRACTED MERGED [--gates bp]

Magic writes every finger as its own transistor, which makes the extracted core several times
slower to simulate than its schematic. Fingers that share every terminal, the model and the
length are written as one device with their widths, junction areas and perimeters added and ng
set to their count, as the schematic writes them. Only devices whose gate is one of the named
nets are merged, so that the input pairs and bleeders keep one mismatch draw a finger.
"""

import argparse
import re
import sys

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$", re.IGNORECASE)
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class MergeError(Exception):
    pass


def number(text):
    found = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not found:
        raise MergeError(f"cannot read the value {text!r}")
    return float(found.group(1)) * SCALE[found.group(2)]


def parameters(text):
    pairs = {}
    for item in text.split():
        if "=" not in item:
            raise MergeError(f"cannot read the parameter {item!r}")
        key, value = item.split("=", 1)
        pairs[key.lower()] = value
    return pairs


def merge(lines, gates):
    groups, order, kept = {}, [], []
    for line in lines:
        found = MOS.match(line.strip())
        if not found or found.group(3) not in gates:
            kept.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = found.groups()
        values = parameters(rest)
        if "l" not in values or "w" not in values:
            raise MergeError(f"{name} has no w or l")
        if values.get("ng", "1") not in ("1", "1.0"):
            raise MergeError(f"{name} already has {values['ng']} fingers")
        key = (model.lower(), gate, bulk, tuple(sorted((drain, source))), values["l"],
               tuple(sorted((k, v) for k, v in values.items() if k not in SUMMED + ("l",))))
        if key not in groups:
            groups[key] = {"name": name, "terminals": (drain, gate, source, bulk), "count": 0,
                           "sums": dict.fromkeys(SUMMED, 0.0), "values": values}
            order.append(key)
        group = groups[key]
        group["count"] += 1
        if drain != group["terminals"][0]:
            values = dict(values)
            for first, second in (("ad", "as"), ("pd", "ps")):
                if first in values and second in values:
                    values[first], values[second] = values[second], values[first]
        for parameter in SUMMED:
            if parameter in values:
                group["sums"][parameter] += number(values[parameter])
    merged = []
    for key in order:
        group = groups[key]
        drain, gate, source, bulk = group["terminals"]
        fixed = " ".join(f"{k}={v}" for k, v in group["values"].items() if k not in SUMMED + ("l",))
        summed = " ".join(f"{k}={group['sums'][k]:.6g}" for k in SUMMED if k in group["values"])
        merged.append(f"{group['name']} {drain} {gate} {source} {bulk} {key[0]} {summed} l={key[4]} ng={group['count']} {fixed}".rstrip() + "\n")
    if not merged:
        raise MergeError(f"no device has its gate on {', '.join(sorted(gates))}")
    end = max(index for index, line in enumerate(kept) if line.strip().lower().startswith(".ends"))
    return kept[:end] + merged + kept[end:], sum(group["count"] for group in groups.values()), len(merged)


def main(argv=None):
    parser = argparse.ArgumentParser(description="merge parallel fingers in an extracted netlist")
    parser.add_argument("extracted")
    parser.add_argument("merged")
    parser.add_argument("--gates", default="bp")
    arguments = parser.parse_args(argv)
    try:
        with open(arguments.extracted) as handle:
            lines = handle.readlines()
        if any(line.startswith("+") for line in lines):
            raise MergeError("continuation lines are not read")
        result, fingers, devices = merge(lines, set(arguments.gates.split(",")))
    except (OSError, MergeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    with open(arguments.merged, "w") as handle:
        handle.writelines(result)
    print(f"{fingers} fingers on {arguments.gates} written as {devices} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
