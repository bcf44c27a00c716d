"""Model fit inside a bench's run."""

import json
import math
import os
import pathlib
import subprocess
import sys
import time

from siltrimsar import procedure

ROOT = pathlib.Path(__file__).resolve().parents[1]
CODES = procedure.HIGHEST - procedure.LOWEST + 1


class FitError(RuntimeError):
    pass


def model_fit(run, say=print):
    """Fit the model to this run's blocks and run the procedure on it, in a folder of its own."""
    folder = pathlib.Path(run) / "model"
    folder.mkdir(exist_ok=True)
    say(f"fitting the model in {folder}")
    started = time.monotonic()
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "model.py"), "--fit-only"],
                          env=dict(os.environ, SIGNOFF_DIR=str(folder)), cwd=ROOT,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "model.log").write_text(done.stdout)
    if done.returncode != 0:
        tail = done.stdout.strip().splitlines()[-1:] or ["no output"]
        raise FitError(f"the model fit failed: {tail[0]}")
    fitted = read_fit(folder / "fit.json")
    fitted["seconds"] = time.monotonic() - started
    say(f"model fit done in {fitted['seconds']:.0f} s")
    return fitted


def read_fit(path):
    """The fit's code, thresholds and flag fractions, with the fractions keyed by code."""
    try:
        fitted = json.loads(pathlib.Path(path).read_text())
    except (OSError, ValueError) as problem:
        raise FitError(f"{path} is unreadable: {problem}") from None
    if not isinstance(fitted, dict):
        raise FitError(f"{path} holds no fit")

    # check the code and the thresholds
    code = fitted.get("code")
    if not isinstance(code, int) or isinstance(code, bool) or not procedure.LOWEST <= code <= procedure.HIGHEST:
        raise FitError(f"{path} holds no code in {procedure.LOWEST} to {procedure.HIGHEST}")
    thresholds = fitted.get("thresholds")
    if not isinstance(thresholds, list) or len(thresholds) != CODES or not all(number(value) for value in thresholds):
        raise FitError(f"{path} holds no {CODES} thresholds")

    # key the fractions by code, which JSON writes as text
    fractions = {}
    for key, value in (fitted.get("fractions") or {}).items():
        try:
            other = int(key)
        except (TypeError, ValueError):
            raise FitError(f"{path}: fraction key {key!r} is no code") from None
        if not procedure.LOWEST <= other <= procedure.HIGHEST or not number(value) or not 0 <= value <= 1:
            raise FitError(f"{path}: fraction {value!r} at code {key!r} is out of range")
        fractions[other] = float(value)
    if code not in fractions or procedure.LOWEST not in fractions:
        raise FitError(f"{path} holds no flag fractions at codes {procedure.LOWEST} and {code}")
    fitted["fractions"] = fractions
    return fitted


def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
