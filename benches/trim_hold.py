#!/usr/bin/env python3
"""Trim hold on the decision core.

A tester trims each part once, at one temperature and supply. This bench
holds a code given in TRIM_HOLD_CODE (make trim-hold passes the code that the
procedure chooses at the typical corner) and reads the G3 band at this run's
temperature and supply, as the trim bench reads it: the 00 band bisected at
code 0 and at the held code in the G3 periods of conversion runs. The model
is fitted to this run's blocks, so its threshold at the held code is its
prediction at this temperature and supply.
"""

import os
import pathlib
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from siltrimsar import conversion, fitting, procedure, trim  # noqa: E402
from siltrimsar.command import environment, load_bench, spiceinit  # noqa: E402

# the specification's window for the G3 threshold, in FS of the last stage
WINDOW = (3 / 16, 3 / 8)
START = time.monotonic()


def say(text):
    print(f"trim_hold {time.monotonic() - START:6.1f} s: {text}", flush=True)


def held_code():
    text = os.environ.get("TRIM_HOLD_CODE", "")
    try:
        code = int(text)
    except ValueError:
        sys.exit(f"trim_hold: TRIM_HOLD_CODE is {text!r}, not a trim code; run this through make trim-hold")
    if not procedure.LOWEST <= code <= procedure.HIGHEST:
        sys.exit(f"trim_hold: TRIM_HOLD_CODE {code} lies outside {procedure.LOWEST} to {procedure.HIGHEST}")
    return code


def main():
    code = held_code()
    env = environment("trim_hold", temperature=True)
    spiceinit(env)
    say(f"corner {env['corner']}, vdd {env['vdd']} V, vref {env['vref']} V, {env['temp']} C, code {code} held")
    bench = load_bench(ROOT / "benches" / "trim.py", say)

    fitted = fitting.model_fit(env["run"], say)
    modelled = fitted["thresholds"]
    say(f"here the procedure would choose code {fitted['code']}; the model puts code {code} at "
        f"{modelled[code]:.4f} FS")

    attenuation, _ = bench.alpha(env)
    full_scale = attenuation * env["vref"] / 512
    core = conversion.Core(env, say)
    untrimmed = bench.band(core, 0, -fitted["offset_v"] / full_scale, modelled[0], full_scale)
    held = bench.band(core, code, untrimmed.centre, modelled[code], full_scale)

    inside = WINDOW[0] <= held.half_width <= WINDOW[1]
    print(f"temp_c = {env['temp']:.1f}")
    print(f"vdd_v = {env['vdd']:.3f}")
    print(f"hold_code = {code}")
    print(f"own_code = {fitted['code']}")
    print(f"model_hold_threshold_fs = {modelled[code]:.4f}")
    print(f"hold_threshold_fs = {held.half_width:.4f}")
    print(f"hold_in_window = {int(inside)}")
    print(f"threshold_resolution_fs = {max(held.bracket, untrimmed.bracket):.4f}")
    say(f"code {code} held: {held.half_width:.4f} FS on the core, {modelled[code]:.4f} in the model, "
        f"{'inside' if inside else 'outside'} 3/16 to 3/8; {core.runs} conversion runs, {core.restarts} restarts")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, trim.SearchError, ValueError) as problem:
        sys.exit(f"trim_hold: {problem}")
