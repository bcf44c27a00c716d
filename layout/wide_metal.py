#!/usr/bin/env python3
"""Space beside wide metal in the decision core."""

import argparse
import sys

try:
    import klayout.db as db
except ImportError:
    sys.exit("the klayout module is missing; run this with PYTHON_EXE")

# layer, width above which the rule applies, space, shortest run (um)
RULES = [
    ("Metal1", (8, 0), 0.3, 0.22, 0.0),
    ("Metal2", (10, 0), 0.39, 0.24, 1.0),
    ("Metal3", (30, 0), 0.39, 0.24, 1.0),
    ("Metal4", (50, 0), 0.39, 0.24, 1.0),
    ("Metal5", (67, 0), 0.39, 0.24, 1.0),
    ("Metal2 wide", (10, 0), 10.0, 0.6, 10.0),
    ("Metal3 wide", (30, 0), 10.0, 0.6, 10.0),
    ("Metal4 wide", (50, 0), 10.0, 0.6, 10.0),
    ("Metal5 wide", (67, 0), 10.0, 0.6, 10.0),
    ("TopMetal2", (134, 0), 5.0, 5.0, 50.0),
]


def check(layout, top, name, layer, width, space, run):
    dbu = layout.dbu
    index = layout.find_layer(*layer)
    if index is None:
        print(f"{name}: no shapes")
        return 0
    metal = db.Region(top.begin_shapes_rec(index)).merged()

    # keep the parts wider than the rule's width
    half = round(width / 2 / dbu) + 1
    wide = metal.sized(-half).sized(half) & metal

    # measure facing edges by projection, over the rule's run, and keep the
    # pairs with an edge on a wide part
    spaces = metal.space_check(round(space / dbu), False, db.Metrics.Projection,
                               None, round(run / dbu) if run else None, None)
    near = wide.sized(2)
    pairs = db.EdgePairs()
    for pair in spaces.each():
        for edge in (pair.first, pair.second):
            middle = db.Point((edge.p1.x + edge.p2.x) // 2, (edge.p1.y + edge.p2.y) // 2)
            if near.interacting(db.Region(db.Box(middle, middle).enlarged(1))).count():
                pairs.insert(pair)
                break
    count = pairs.count()
    print(f"{name}: {wide.count()} wide shapes, {count} spaces under {space} um")
    for pair in list(pairs.each())[:5]:
        box = pair.bbox()
        print(f"  at ({box.left * dbu:.2f}, {box.bottom * dbu:.2f})")
    return count


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default="build/gds/decision_core.gds")
    arguments = parser.parse_args()

    print(f"reading {arguments.gds}")
    layout = db.Layout()
    layout.read(arguments.gds)
    top = layout.top_cell()
    if top is None or top.name != "decision_core":
        sys.exit("no top cell decision_core")

    total = sum(check(layout, top, *rule) for rule in RULES)
    if total:
        sys.exit(f"{total} spaces beside wide metal are under the rule")
    print("every space beside wide metal meets the rule")


if __name__ == "__main__":
    main()
