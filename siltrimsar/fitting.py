"""Model fit inside a bench's run."""

import fcntl
import hashlib
import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

from siltrimsar import procedure

ROOT = pathlib.Path(__file__).resolve().parents[1]
CODES = procedure.HIGHEST - procedure.LOWEST + 1


class FitError(RuntimeError):
    pass


def model_fit(run, say=print):
    """The model fitted to this run's blocks, with the procedure's code.

    A fit depends only on the corner, the seed, the netlist and the fit's
    own code, so each one is made once in a sign-off run, in a folder beside
    the benches' folders, and every bench at that corner and seed reads it.
    A bench that finds the fit under way waits for it. A failed fit is kept
    as failed, so that every bench that needs it fails with its message.
    """
    run = pathlib.Path(run)
    key = fit_key()
    folder = run.parent.parent / "fits" / key
    folder.mkdir(parents=True, exist_ok=True)
    link = run / "model"
    if link.is_symlink() or link.is_file():
        link.unlink()
    elif link.exists():
        shutil.rmtree(link)
    link.symlink_to(folder.resolve(), target_is_directory=True)

    with open(folder / "lock", "w") as lock:
        say(f"waiting for the model fit {key} in {folder}")
        fcntl.flock(lock, fcntl.LOCK_EX)
        failure = folder / "failed.txt"
        if failure.exists():
            raise FitError(failure.read_text().strip())
        if (folder / "fit.json").exists():
            fitted = read_fit(folder / "fit.json")
            fitted["seconds"] = 0.0
            say(f"model fit {key} read from {folder}, made by an earlier bench of this corner and seed")
            return fitted

        # fit here, and keep a failure for the benches that follow
        say(f"fitting the model in {folder}")
        started = time.monotonic()
        with open(folder / "model.log", "w") as log:
            done = subprocess.run([sys.executable, str(ROOT / "benches" / "model.py"), "--fit-only"],
                                  env=dict(os.environ, SIGNOFF_DIR=str(folder)), cwd=ROOT,
                                  stdout=log, stderr=subprocess.STDOUT)
        try:
            if done.returncode != 0:
                said = (folder / "model.log").read_text(errors="replace")
                tail = said.strip().splitlines()[-1:] or ["no output"]
                raise FitError(f"the model fit failed: {tail[0]}")
            fitted = read_fit(folder / "fit.json")
        except FitError as problem:
            (folder / "fit.json").unlink(missing_ok=True)
            failure.write_text(f"{problem} (see {folder / 'model.log'})\n")
            raise FitError(failure.read_text().strip()) from None
    fitted["seconds"] = time.monotonic() - started
    say(f"model fit done in {fitted['seconds']:.0f} s")
    return fitted


def fit_key():
    """Digest of what a fit depends on: corner, seed, header, netlist and the fit's code."""
    digest = hashlib.sha256()
    for name in sorted(os.environ):
        if name.startswith("SIGNOFF_") and name not in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            digest.update(f"{name}={os.environ[name]}\n".encode())
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if variable not in os.environ:
            raise FitError(f"{variable} is not set; run this bench through signoff")
        for text in deck_texts(pathlib.Path(os.environ[variable])):
            digest.update(text.encode())
    for source in sorted([ROOT / "benches" / "model.py", *(ROOT / "siltrimsar").glob("*.py")]):
        digest.update(source.read_bytes())
    return digest.hexdigest()[:16]


def deck_texts(path, seen=None):
    """A deck file's lines without comments, then each file that it includes, depth first."""
    seen = set() if seen is None else seen
    path = path.resolve()
    if path in seen:
        return []
    seen.add(path)
    try:
        lines = path.read_text(errors="replace").splitlines()
    except OSError as problem:
        raise FitError(f"{path} is unreadable: {problem}") from None
    kept = [line for line in lines if not line.lstrip().startswith("*")]
    texts = ["\n".join(kept)]
    for line in kept:
        found = re.match(r"\s*\.inc(?:lude)?\s+(\"[^\"]+\"|\S+)", line, re.IGNORECASE)
        if found:
            included = pathlib.Path(found[1].strip('"'))
            if not included.is_absolute():
                included = path.parent / included
            texts += deck_texts(included, seen)
    return texts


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
