#!/usr/bin/env python3
"""Merges the fingers of Magic's extraction into the units of the schematic.

    merge_fingers.py EXTRACTED MERGED --schematic SCHEMATIC

Magic writes every finger as its own transistor, which makes the extracted core several times
slower to simulate than its schematic. Fingers that share every terminal, the model and the
length are shared out among the schematic's instances on the same terminals, in the order of
both netlists, and each instance's fingers are written as one device with their widths,
junction areas and perimeters added and ng set to their count. Each unit then keeps one
mismatch draw, as in the schematic. Dummies, whose terminals are all on one net, are merged
into one device a net.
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
    for item in text.split(";")[0].split():
        if "=" not in item:
            raise MergeError(f"cannot read the parameter {item!r}")
        key, value = item.split("=", 1)
        pairs[key.lower()] = value
    return pairs


def place(model, drain, gate, source, bulk, length):
    """The terminals and length that a finger and its schematic unit share."""
    return (model.lower(), gate, bulk, tuple(sorted((drain, source))), round(number(length) * 1e9, 3))


def units(lines):
    """Finger counts of the schematic's MOS instances, by their place, in the netlist's order."""
    found = {}
    for line in lines:
        match = MOS.match(line.strip())
        if not match:
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        values = parameters(rest)
        if "l" not in values:
            raise MergeError(f"the schematic's {name} has no l")
        fingers = int(number(values.get("ng", "1")))
        found.setdefault(place(model, drain, gate, source, bulk, values["l"]), []).append(fingers)
    if not found:
        raise MergeError("the schematic has no MOS device")
    return found


def merge(lines, schematic):
    groups, order, kept = {}, [], []
    for line in lines:
        found = MOS.match(line.strip())
        if not found:
            kept.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = found.groups()
        values = parameters(rest)
        if "l" not in values or "w" not in values:
            raise MergeError(f"{name} has no w or l")
        if values.get("ng", "1") not in ("1", "1.0"):
            raise MergeError(f"{name} already has {values['ng']} fingers")
        fixed = tuple(sorted((k, v) for k, v in values.items() if k not in SUMMED + ("l",)))
        key = place(model, drain, gate, source, bulk, values["l"]) + (fixed,)
        if key not in groups:
            groups[key] = {"terminals": (drain, gate, source, bulk), "model": model, "length": values["l"],
                           "fixed": values, "fingers": []}
            order.append(key)
        group = groups[key]
        if drain != group["terminals"][0]:
            values = dict(values)
            for first, second in (("ad", "as"), ("pd", "ps")):
                if first in values and second in values:
                    values[first], values[second] = values[second], values[first]
        group["fingers"].append((name, values))
    if not order:
        raise MergeError("the extraction has no MOS device")

    merged, dummies = [], 0
    for key in order:
        group = groups[key]
        drain, gate, source, bulk = group["terminals"]
        counts = schematic.get(key[:5])
        if counts is None:
            if len({drain, gate, source, bulk}) != 1:
                raise MergeError(f"no schematic device sits on {drain} {gate} {source} {bulk} with l={group['length']}")
            counts = [len(group["fingers"])]
            dummies += 1
        if sum(counts) != len(group["fingers"]):
            raise MergeError(f"the extraction has {len(group['fingers'])} fingers on {drain} {gate} {source} {bulk}, "
                             f"the schematic {sum(counts)}")
        start = 0
        for count in counts:
            unit = group["fingers"][start:start + count]
            start += count
            sums = dict.fromkeys(SUMMED, 0.0)
            for _, values in unit:
                for parameter in SUMMED:
                    if parameter in values:
                        sums[parameter] += number(values[parameter])
            fixed = " ".join(f"{k}={v}" for k, v in group["fixed"].items() if k not in SUMMED + ("l",))
            summed = " ".join(f"{k}={sums[k]:.6g}" for k in SUMMED if k in group["fixed"])
            merged.append(f"{unit[0][0]} {drain} {gate} {source} {bulk} {group['model']} {summed} "
                          f"l={group['length']} ng={count} {fixed}".rstrip() + "\n")
    end = max(index for index, line in enumerate(kept) if line.strip().lower().startswith(".ends"))
    fingers = sum(len(group["fingers"]) for group in groups.values())
    return kept[:end] + merged + kept[end:], fingers, len(merged), dummies


def main(argv=None):
    parser = argparse.ArgumentParser(description="merge the fingers of an extracted netlist into the schematic's units")
    parser.add_argument("extracted")
    parser.add_argument("merged")
    parser.add_argument("--schematic", required=True)
    arguments = parser.parse_args(argv)
    try:
        with open(arguments.schematic) as handle:
            schematic = units(handle.readlines())
        with open(arguments.extracted) as handle:
            lines = handle.readlines()
        if any(line.startswith("+") for line in lines):
            raise MergeError("continuation lines are not read")
        result, fingers, devices, dummies = merge(lines, schematic)
    except (OSError, MergeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    with open(arguments.merged, "w") as handle:
        handle.writelines(result)
    print(f"{fingers} fingers written as {devices} devices, {dummies} of them dummies")
    return 0


if __name__ == "__main__":
    sys.exit(main())
