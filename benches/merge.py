#!/usr/bin/env python3
"""Ring timing of the merged extraction against the extraction's own fingers."""

import os
import pathlib
import re
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from siltrimsar import command  # noqa: E402

# signoff's extraction of the drawn core, as make extract leaves it
FINGERS = ROOT / "build" / "extracted" / "decision_core.spice"
CODE = 21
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


def main():
    env = command.environment("merge")
    if not os.environ.get("SPICE_USERINIT_DIR"):
        command.spiceinit(env)
    try:
        merged = run(env, "merged", env["netlist"], "decision_core")
        fingers = run(env, "fingers", fingers_netlist(env), "decision_core_fingers")
    except RuntimeError as problem:
        sys.exit(f"merge: {problem}")

    print(f"period_merged_ns = {merged[0]:.4f}")
    print(f"period_fingers_ns = {fingers[0]:.4f}")
    print(f"strobe_merged_ns = {merged[1]:.4f}")
    print(f"strobe_fingers_ns = {fingers[1]:.4f}")
    print(f"period_error_pct = {abs(merged[0] / fingers[0] - 1) * 100:.3f}")
    print(f"strobe_error_pct = {abs(merged[1] / fingers[1] - 1) * 100:.3f}")


if __name__ == "__main__":
    main()
