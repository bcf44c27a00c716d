#!/usr/bin/env python3
"""The merged extraction against the extraction's own fingers.

The ring's period and strobe delay come from one transient of each netlist.
The comparator's G3 band comes from each netlist as the trim bench reads it:
the DAC's alpha for the last stage's full scale, then both edges of the 00
band bisected in the G3 periods of conversion runs, and the mean decision
time of inputs 1/4 of FS from the band's centre. The two netlists are read
side by side, each by this file in a process and run folder of its own.
"""

import argparse
import os
import pathlib
import re
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from siltrimsar import command, conversion  # noqa: E402

# signoff's extraction of the drawn core, as make extract leaves it
FINGERS = ROOT / "build" / "extracted" / "decision_core.spice"
CODE = 21
# a code in the middle of the trim range for the comparator's band, with
# the band's first guesses: no offset and the trim's target half-width
BAND_CODE = 17
BAND_CENTRE, BAND_HALF_WIDTH = 0.0, 0.25
# G3 select, the strobe that the threshold rows read
SELECT = 2
FIRST_PERIOD, LAST_PERIOD = 2, 11
STROBE_PERIODS = (9, 10, 11)
STOP_NS = 600
START = time.monotonic()


def say(text):
    print(f"merge {time.monotonic() - START:6.1f} s: {text}", flush=True)


def deck(env, netlist, subcircuit):
    half = env["vdd"] / 2
    levels = [f"Vt{i} t{i}_s 0 {env['vdd'] * ((CODE >> i) & 1):.4g}" for i in range(5)]
    levels += [f"Vs{i} s{i}_s 0 {env['vdd'] * ((SELECT >> i) & 1):.4g}" for i in range(2)]
    buffers = [f"XBt{i} trim{i} t{i}_s vddl 0 sg13g2_buf_1" for i in range(5)]
    buffers += [f"XBs{i} sel{i} s{i}_s vddl 0 sg13g2_buf_1" for i in range(2)]
    measures = [f"meas tran ck{k} when v(xc.ckc)={half:.4g} rise={k}"
                for k in range(FIRST_PERIOD, LAST_PERIOD + 2)]
    measures += [f"meas tran st{k} when v(xc.strobe)={half:.4g} rise=1 td=ck{k}" for k in STROBE_PERIODS]
    newline = "\n"
    return f"""Decision core ring timing, code {CODE}, G3 select
.include {env['header']}
.include {netlist}
.include {env['stdcells']}

Xc vdd_half vdd_half en trim0 trim1 trim2 trim3 trim4 sel0 sel1 tcp tcn ck_int vdd 0 {subcircuit}

Vdd vdd 0 {{vdd}}
Vddl vddl 0 {{vdd}}
Vhalf vdd_half 0 {{0.5*vdd}}

* enable, trim and select through standard-cell buffers
Ven en_s 0 pulse(0 {{vdd}} 10n 100p 100p 1 2)
XBen en en_s vddl 0 sg13g2_buf_1
{newline.join(levels)}
{newline.join(buffers)}

* loads: logic inputs
XLtcp tcp_o tcp vddl 0 sg13g2_buf_1
XLtcn tcn_o tcn vddl 0 sg13g2_buf_1
XLcki cki_o ck_int vddl 0 sg13g2_buf_1

.control
set num_threads=1
save v(xc.ckc) v(xc.strobe)
tran 20p {STOP_NS}n 0 0.1n
{newline.join(measures)}
.endc
.end
"""


def run(env, name, netlist, subcircuit):
    """Run one deck and return its ring period and G3 strobe delay (ns)."""
    path = env["run"] / f"{name}.sp"
    path.write_text(deck(env, netlist, subcircuit))
    log = env["run"] / f"{name}.log"
    say(f"running {path.name}")
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=env["run"], stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    problems = [line.strip() for line in text.splitlines() if command.failed(line)]
    if done.returncode != 0 or problems:
        raise RuntimeError(f"the {name} run failed ({'; '.join(problems[:3]) or f'status {done.returncode}'}), see {log}")

    # a failed measure prints no value, and every one is needed
    times = {}
    for key in [f"ck{k}" for k in range(FIRST_PERIOD, LAST_PERIOD + 2)] + [f"st{k}" for k in STROBE_PERIODS]:
        found = re.findall(rf"^{key}\s*=\s*(\S+)", text, re.MULTILINE)
        if not found:
            raise RuntimeError(f"the {name} run measured no {key}, see {log}")
        times[key] = float(found[-1]) * 1e9
    period = (times[f"ck{LAST_PERIOD + 1}"] - times[f"ck{FIRST_PERIOD}"]) / (LAST_PERIOD + 1 - FIRST_PERIOD)
    strobe = sum(times[f"st{k}"] - times[f"ck{k}"] for k in STROBE_PERIODS) / len(STROBE_PERIODS)
    if not 0 < strobe < period:
        raise RuntimeError(f"the {name} run put the strobe {strobe:.3f} ns after ckc in a {period:.3f} ns period")
    say(f"{name}: period {period:.3f} ns, ckc to strobe {strobe:.3f} ns")
    return period, strobe


def fingers_netlist(env):
    """The extraction with its subcircuit renamed, so that it stands beside the merged one."""
    if not FINGERS.exists():
        raise RuntimeError(f"{FINGERS} is missing; make extract writes it")
    text = FINGERS.read_text()
    renamed, count = re.subn(r"^\.subckt decision_core\b", ".subckt decision_core_fingers", text,
                             flags=re.MULTILINE | re.IGNORECASE)
    if count != 1:
        raise RuntimeError(f"{FINGERS} holds {count} decision_core subcircuits, expected one")
    path = env["run"] / "decision_core_fingers.spice"
    path.write_text(renamed)
    return path


def tail_device(cells):
    """The instance path of a transistor of the comparator's input pair, in the merged core or its fingers."""
    merged = conversion.MISMATCH_DEVICE
    included = re.findall(r'^\.include\s+"?([^"\s]+)"?\s*$', cells.read_text(), re.MULTILINE)
    if str(FINGERS) not in included:
        return merged
    for line in FINGERS.read_text().splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[5] == "sg13_lv_nmos" and fields[2] == "inp" and \
                sorted((fields[1], fields[3])) == ["xcmp_dip", "xcmp_tail"]:
            return f"n.xc.{fields[0].lower()}.nsg13_lv_nmos"
    raise RuntimeError(f"{FINGERS} holds no finger of the comparator's input transistor")


def band(netlist, name):
    """The G3 band and quarter decision time at BAND_CODE on one netlist, printed as name_key = value."""
    env = command.environment("merge")
    env["netlist"] = str(netlist)
    env["run"] = env["run"] / name
    env["run"].mkdir(exist_ok=True)
    command.spiceinit(env)
    # the comparator's tail, whose mismatch draw both decks print, by its finger's name where unmerged
    conversion.MISMATCH_DEVICE = tail_device(pathlib.Path(netlist))
    bench = command.load_bench(ROOT / "benches" / "trim.py", lambda text: say(f"{name}: {text}"))
    attenuation, _ = bench.alpha(env)
    full_scale = attenuation * env["vref"] / 512
    core = conversion.Core(env, bench.say)
    found = bench.band(core, BAND_CODE, BAND_CENTRE, BAND_HALF_WIDTH, full_scale)
    strobe, decision = bench.quarter_times(core, BAND_CODE, found.centre, full_scale)
    print(f"{name}_alpha = {attenuation:.5f}")
    print(f"{name}_lower_fs = {found.lower_edge:.4f}")
    print(f"{name}_upper_fs = {found.upper_edge:.4f}")
    print(f"{name}_half_width_fs = {found.half_width:.4f}")
    print(f"{name}_bracket_fs = {found.bracket:.4f}")
    print(f"{name}_strobe_ns = {strobe:.3f}")
    print(f"{name}_decision_quarter_ns = {decision:.3f}")


def fingers_cells(env):
    """The bench's cells with the extraction's fingers in place of the merged core."""
    text = pathlib.Path(env["netlist"]).read_text()
    merged = re.findall(r'^\.include\s+"?([^"\s]*decision_core_merged\.spice)"?\s*$', text, re.MULTILINE)
    if len(merged) != 1:
        raise RuntimeError(f"{env['netlist']} includes the merged core {len(merged)} times, expected once")
    path = env["run"] / "cells_fingers.spice"
    path.write_text(text.replace(merged[0], str(FINGERS)))
    return path


def start_bands(env):
    """Both netlists' bands, each from this file in a process of its own, started side by side."""
    started = {}
    for name, netlist in (("merged", env["netlist"]), ("fingers", fingers_cells(env))):
        log = env["run"] / f"band_{name}.log"
        say(f"reading the G3 band of the {name} netlist at code {BAND_CODE}, see {log.name}")
        out = open(log, "w")
        started[name] = (subprocess.Popen([sys.executable, __file__, "--band", str(netlist), name],
                                          stdout=out, stderr=subprocess.STDOUT), log, out)
    return started


def finish_bands(started):
    figures = {}
    for name, (process, log, out) in started.items():
        status = process.wait()
        out.close()
        text = log.read_text(errors="replace")
        found = dict(re.findall(rf"^{name}_(\w+) = (\S+)$", text, re.MULTILINE))
        if status != 0 or "half_width_fs" not in found or "decision_quarter_ns" not in found:
            tail = "; ".join(text.strip().splitlines()[-3:])
            raise RuntimeError(f"the {name} band run failed (status {status}: {tail}), see {log}")
        figures[name] = {key: float(text) for key, text in found.items()}
        say(f"{name}: band {figures[name]['lower_fs']:+.4f} to {figures[name]['upper_fs']:+.4f} FS, "
            f"half-width {figures[name]['half_width_fs']:.4f}, decision at 1/4 of FS "
            f"{figures[name]['decision_quarter_ns']:.3f} ns")
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--band", nargs=2, metavar=("NETLIST", "NAME"),
                        help="read one netlist's G3 band in the run folder's NAME folder")
    arguments = parser.parse_args()
    if arguments.band:
        try:
            band(*arguments.band)
        except (RuntimeError, ValueError) as problem:
            sys.exit(f"merge: {problem}")
        return

    env = command.environment("merge")
    if not os.environ.get("SPICE_USERINIT_DIR"):
        command.spiceinit(env)
    started = {}
    try:
        fingers_file = fingers_netlist(env)
        started = start_bands(env)
        merged = run(env, "merged", env["netlist"], "decision_core")
        fingers = run(env, "fingers", fingers_file, "decision_core_fingers")
        read = finish_bands(started)
    except RuntimeError as problem:
        for process, _, _ in started.values():
            process.kill()
        sys.exit(f"merge: {problem}")

    print(f"period_merged_ns = {merged[0]:.4f}")
    print(f"period_fingers_ns = {fingers[0]:.4f}")
    print(f"strobe_merged_ns = {merged[1]:.4f}")
    print(f"strobe_fingers_ns = {fingers[1]:.4f}")
    print(f"period_error_pct = {abs(merged[0] / fingers[0] - 1) * 100:.3f}")
    print(f"strobe_error_pct = {abs(merged[1] / fingers[1] - 1) * 100:.3f}")
    for key in ("alpha", "lower_fs", "upper_fs", "half_width_fs", "bracket_fs", "decision_quarter_ns"):
        for name in ("merged", "fingers"):
            print(f"{key}_{name} = {read[name][key]:.5g}")
    widths = read["merged"]["half_width_fs"], read["fingers"]["half_width_fs"]
    times = read["merged"]["decision_quarter_ns"], read["fingers"]["decision_quarter_ns"]
    print(f"half_width_error_pct = {abs(widths[0] / widths[1] - 1) * 100:.3f}")
    print(f"decision_quarter_error_pct = {abs(times[0] / times[1] - 1) * 100:.3f}")


if __name__ == "__main__":
    main()
