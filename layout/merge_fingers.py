#!/usr/bin/env python3
"""Merge the fingers of the extracted decision core."""

import argparse
import re
import sys
from pathlib import Path

SIZE = re.compile(r"^(\w+)=(\S+)$")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        sys.exit(f"unreadable size {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def merge(lines):
    groups = {}
    order = []
    kept = []
    dropped = 0
    for line in lines:
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X") or len(fields) < 6 or not fields[5].startswith("sg13_lv_"):
            kept.append(line)
            continue
        drain, gate, source, body, model = fields[1:6]
        sizes = {}
        for field in fields[6:]:
            match = SIZE.match(field)
            if not match:
                sys.exit(f"unreadable device line: {line}")
            sizes[match.group(1)] = match.group(2)

        # drop dummies with every terminal on one net
        if drain == gate == source == body:
            dropped += 1
            continue

        # fingers in parallel share gate, body, length and the pair of diffusions
        key = (model, gate, body, tuple(sorted((drain, source))), sizes["l"])
        if key not in groups:
            groups[key] = {"drain": drain, "source": source, "count": 0,
                           "w": 0.0, "as": 0.0, "ad": 0.0, "ps": 0.0, "pd": 0.0}
            order.append(key)
        group = groups[key]
        group["count"] += 1
        group["w"] += value(sizes["w"])
        for name in ("as", "ad", "ps", "pd"):
            group[name] += value(sizes[name])

    # name each transistor by its nets, so benches can probe it whatever the layout
    devices = []
    names = set()
    for key in order:
        model, gate, body, diffusions, length = key
        group = groups[key]
        name = "X" + "_".join((gate,) + diffusions)
        while name in names:
            name += "_"
        names.add(name)
        devices.append(f"{name} {group['drain']} {gate} {group['source']} {body} {model} "
                       f"w={group['w'] * 1e6:.4g}u l={length} ng={group['count']} "
                       f"as={group['as'] * 1e12:.5g}p ad={group['ad'] * 1e12:.5g}p "
                       f"ps={group['ps'] * 1e6:.5g}u pd={group['pd'] * 1e6:.5g}u")
    return kept, devices, dropped


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted")
    parser.add_argument("output")
    arguments = parser.parse_args()

    print(f"reading {arguments.extracted}")
    lines = Path(arguments.extracted).read_text().splitlines()
    if any(line.startswith("+") for line in lines):
        sys.exit("continuation lines are not handled")
    kept, devices, dropped = merge(lines)
    fingers = sum(1 for line in lines if re.match(r"^X\S*\s+(\S+\s+){4}sg13_lv_", line))
    if not devices:
        sys.exit("no transistors found")

    # put the merged devices right after the subcircuit line
    start = next(index for index, line in enumerate(kept) if line.lower().startswith(".subckt"))
    text = kept[:start + 1] + ["* transistors, parallel fingers merged by layout/merge_fingers.py"] + devices + kept[start + 1:]
    Path(arguments.output).write_text("\n".join(text) + "\n")
    print(f"wrote {arguments.output}: {fingers} fingers into {len(devices)} transistors, "
          f"{dropped} shorted dummies dropped")


if __name__ == "__main__":
    main()
