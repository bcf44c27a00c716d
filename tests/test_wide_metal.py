"""Space beside wide metal, on drawn cases of known answer."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python")

DRAW = """
import sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("decision_core")
layers = {{1: layout.layer(8, 0), 3: layout.layer(30, 0)}}
for layer, x0, y0, x1, y1 in {boxes}:
    top.shapes(layers[layer]).insert(db.Box(x0, y0, x1, y1))
layout.write(sys.argv[1])
"""


def run(tmp_path, boxes):
    gds = tmp_path / "case.gds"
    subprocess.run([PYTHON, "-c", DRAW.format(boxes=boxes), str(gds)], check=True)
    return subprocess.run([PYTHON, str(ROOT / "layout" / "wide_metal.py"), str(gds)],
                          capture_output=True, text=True)


def test_wide_metal1_too_close(tmp_path):
    # a 1 um wide Metal1 bar 0.2 um from a narrow one
    done = run(tmp_path, [(1, 0, 0, 1000, 5000), (1, 1200, 0, 1360, 5000)])
    assert done.returncode != 0
    assert "Metal1: 1 wide shapes, 1 spaces under 0.22 um" in done.stdout


def test_wide_metal1_clear(tmp_path):
    # the same bars 0.23 um apart
    done = run(tmp_path, [(1, 0, 0, 1000, 5000), (1, 1230, 0, 1390, 5000)])
    assert done.returncode == 0, done.stdout + done.stderr


def test_narrow_metal1_not_judged(tmp_path):
    # two 0.28 um bars 0.18 um apart are outside the rule
    done = run(tmp_path, [(1, 0, 0, 280, 5000), (1, 460, 0, 740, 5000)])
    assert done.returncode == 0, done.stdout + done.stderr


def test_metal3_short_run_not_judged(tmp_path):
    # a wide Metal3 bar faces a 0.5 um stub 0.2 um away, under the 1 um run
    short = run(tmp_path, [(3, 0, 0, 1000, 5000), (3, 1200, 0, 1400, 500)])
    assert short.returncode == 0, short.stdout + short.stderr
    long = run(tmp_path, [(3, 0, 0, 1000, 5000), (3, 1200, 0, 1400, 2000)])
    assert long.returncode != 0


def test_missing_file_fails(tmp_path):
    done = subprocess.run([PYTHON, str(ROOT / "layout" / "wide_metal.py"), str(tmp_path / "none.gds")],
                          capture_output=True, text=True)
    assert done.returncode != 0
