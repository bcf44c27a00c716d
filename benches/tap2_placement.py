#!/usr/bin/env python3
"""G2 strobe placement between tap1 and tap3."""

import argparse
import dataclasses
import json
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from siltrimsar import model  # noqa: E402

FRACTIONS = (0.0, 0.25, 0.5, 0.6, 0.75, 0.9, 1.0)
UNIFORM_COUNT = 8192
# a group over-ranges once its threshold reaches half its last stage's full scale
OVER_RANGE = 0.5


def study(corner, code, fractions=FRACTIONS, count=UNIFORM_COUNT):
    """Mean cycles, group thresholds and over-ranging groups at a code, for tap2 at each fraction."""
    rows = []
    for fraction in fractions:
        placed = dataclasses.replace(corner, taps=corner.taps.placed(fraction))
        converter = model.Converter(placed)
        thresholds = converter.thresholds(code)
        over = [group for group, value in enumerate(thresholds, start=1) if value >= OVER_RANGE]
        rows.append((fraction, converter.mean_cycles(code, count), thresholds, over))
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("fits", nargs="+", help="fit.json files that the model bench wrote")
    parser.add_argument("--fractions", default=",".join(f"{value:g}" for value in FRACTIONS),
                        help="places of tap2 from tap1 (0) to tap3 (1), comma separated")
    parser.add_argument("--count", type=int, default=UNIFORM_COUNT, help="levels of the uniform input")
    arguments = parser.parse_args()
    try:
        fractions = [float(value) for value in arguments.fractions.split(",")]
    except ValueError:
        sys.exit(f"tap2_placement: --fractions {arguments.fractions!r} is not a list of numbers")

    for path in arguments.fits:
        try:
            fit = json.loads(pathlib.Path(path).read_text())
            corner, code = model.corner_from_fit(fit["model"]), fit["code"]
        except (OSError, ValueError, KeyError, TypeError) as problem:
            sys.exit(f"tap2_placement: {path} holds no model fit: {problem}")
        print(f"{path}: corner {fit.get('corner', '?')}, code {code}", flush=True)
        print(f"{'f':>5} {'mean_cycles':>11} {'G1 (FS)':>8} {'G2 (FS)':>8} {'G3 (FS)':>8}  over-range")
        for fraction, cycles, thresholds, over in study(corner, code, fractions, arguments.count):
            shown = " ".join(f"{value:8.4f}" for value in thresholds)
            flagged = ", ".join(f"G{group}" for group in over) or "none"
            print(f"{fraction:5.2f} {cycles:11.4f} {shown}  {flagged}", flush=True)


if __name__ == "__main__":
    main()
