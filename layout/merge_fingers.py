#!/usr/bin/env python3
"""Merge the fingers of the extracted decision core.

Fingers in parallel that share every parameter but their areas are written
as one transistor with the kit's multiplier m set to the finger count, at
the finger's own width and with the areas of one mean finger. The kit's
card then evaluates one finger and multiplies it, as it evaluates each of
the separate fingers. Writing the summed width with ng set to the count
would not do: the card divides the outer fringe capacitance by ng, so such
a transistor carries the fringe of one finger where its fingers carry one
each.
"""

import argparse
import re
import sys
from pathlib import Path

PARAMETER = re.compile(r"^(\w+)=(\S+)$")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
# averaged over the fingers, weighted by each line's multiplier; the
# multiplier is summed and every other parameter is kept as extracted
AREAS = ("as", "ad", "ps", "pd")
SUMMED = ("m",) + AREAS
OTHER_SIDE = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}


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
        parameters = {}
        for field in fields[6:]:
            match = PARAMETER.match(field)
            if not match:
                sys.exit(f"unreadable device line: {line}")
            parameters[match.group(1)] = match.group(2)
        missing = [name for name in ("w", "l") + AREAS if name not in parameters]
        if missing:
            sys.exit(f"device line without {', '.join(missing)}: {line}")

        # drop dummies with every terminal on one net
        if drain == gate == source == body:
            dropped += 1
            continue

        # Fingers in parallel share gate, body, the pair of diffusions and
        # every parameter that is not summed (width, length, pre_layout and
        # any other).
        others = tuple((name, text) for name, text in parameters.items() if name not in SUMMED)
        key = (model, gate, body, tuple(sorted((drain, source))), others)
        if key not in groups:
            groups[key] = {"drain": drain, "source": source, "m": 0, **{name: 0.0 for name in AREAS}}
            order.append(key)
        group = groups[key]
        count = value(parameters.get("m", "1"))
        if count != int(count) or count < 1:
            sys.exit(f"multiplier that is not a whole count: {line}")
        group["m"] += int(count)

        # a finger drawn the other way round brings its source area to the drain
        flipped = drain != group["drain"]
        for name in AREAS:
            group[OTHER_SIDE[name] if flipped else name] += count * value(parameters[name])

    # name each transistor by its nets, so benches can probe it whatever the layout
    devices = []
    names = set()
    for key in order:
        model, gate, body, diffusions, others = key
        group = groups[key]
        name = "X" + "_".join((gate,) + diffusions)
        while name in names:
            name += "_"
        names.add(name)
        kept_parameters = " ".join(f"{parameter}={text}" for parameter, text in others)
        mean = {area: group[area] / group["m"] for area in AREAS}
        devices.append(f"{name} {group['drain']} {gate} {group['source']} {body} {model} {kept_parameters} "
                       f"m={group['m']} as={mean['as'] * 1e12:.6g}p ad={mean['ad'] * 1e12:.6g}p "
                       f"ps={mean['ps'] * 1e6:.6g}u pd={mean['pd'] * 1e6:.6g}u")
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
