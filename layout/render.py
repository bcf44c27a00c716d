#!/usr/bin/env python3
"""Plot of the decision core layout."""

import argparse
import sys

try:
    import klayout.lay as lay
except ImportError:
    sys.exit("the klayout module is missing; run this with PYTHON_EXE")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default="build/gds/decision_core.gds")
    parser.add_argument("png", nargs="?", default="doc/decision_core_layout.png")
    arguments = parser.parse_args()

    # draw every level without labels on a white background
    print(f"reading {arguments.gds}")
    view = lay.LayoutView()
    view.load_layout(arguments.gds, True)
    view.set_config("text-visible", "false")
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(arguments.png, 400, 760)
    print(f"wrote {arguments.png}")


if __name__ == "__main__":
    main()
