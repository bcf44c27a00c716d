#!/usr/bin/env python3
"""Codes bench on the whole converter."""

import os
import pathlib
import re
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from siltrimsar import codes_plan, command, fitting, measure  # noqa: E402
import codes_deck  # noqa: E402
import flow  # noqa: E402

# the specification states power at the typical corner alone
POWER_CORNER = "typ"
# The redundancy inputs run at typ, and every corner converts the edge inputs
# for the end-margin row; mismatch samples need the offset and static inputs.
FLAG_CORNER = "typ"
# runs side by side in each codes run, for a shorter run
RUNS = 2

COLUMNS = ["clk", "drdy", "tflag", "ckc", "trim"] + [f"dout{i}" for i in reversed(range(10))]
LOGIC = ROOT / "build" / "rtl" / "siltrimsar_ctrl.vvp"
# a missing include or parameter also voids a codes run
FAILURES = command.FAILURES + ("unable to open", "undefined parameter")
START = time.monotonic()


def say(text):
    print(f"codes {time.monotonic() - START:7.1f} s: {text}", flush=True)


def spiceinit(env):
    # Under signoff, ngspice starts from the same file as the configuration's
    # decks, and a file in the run folder would be read in its place.
    if not os.environ.get("SPICE_USERINIT_DIR"):
        command.spiceinit(env)


def failed(line):
    return command.failed(line, FAILURES)


# transistor runs


def link_logic(folder):
    # ngspice lowers the case of sim_args, so the compiled logic is linked
    # into each run folder and named from there
    if not LOGIC.exists():
        raise RuntimeError(f"{LOGIC} is missing; make rtl builds it")
    link = folder / LOGIC.name
    link.unlink(missing_ok=True)
    link.symlink_to(LOGIC)


def start(env, folder, code, plan):
    """Write one run's deck in its folder and start ngspice on it."""
    folder.mkdir(parents=True, exist_ok=True)
    link_logic(folder)
    text = codes_deck.deck(code, env["header"], env["netlist"], env["stdcells"], f"./{LOGIC.name}", plan)
    (folder / "codes.sp").write_text(text.replace("$ROOT", str(ROOT)))
    for stale in ("codes.txt", "power.txt"):
        (folder / stale).unlink(missing_ok=True)
    log = open(folder / "codes.log", "w")
    return subprocess.Popen(["ngspice", "-b", "codes.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT), log


def problems_in(folder, status):
    said = (folder / "codes.log").read_text(errors="replace")
    problems = [line.strip() for line in said.splitlines() if failed(line)]
    if status != 0 and not problems:
        problems = [f"status {status}"]
    return said, problems


def simulate(env, code, runs):
    """Run the conversions in their runs side by side; a run that fails fails the bench.

    Returns each run's folder and log text.
    """
    folders = [env["run"] / f"part{index}" for index in range(len(runs))]
    started = [start(env, folder, code, plan) for folder, plan in zip(folders, runs)]
    say(f"running {len(runs)} runs of {', '.join(str(len(plan)) for plan in runs)} conversions side by side")
    texts = []
    for folder, (process, log) in zip(folders, started):
        status = process.wait()
        log.close()
        said, problems = problems_in(folder, status)
        if problems:
            for process, _ in started:
                process.kill()
            raise RuntimeError(f"the codes run in {folder.name} failed ({'; '.join(problems[:3])}), "
                               f"see {folder / 'codes.log'}")
        texts.append(said)
    say("ngspice done, see " + ", ".join(str(folder / "codes.log") for folder in folders))
    return folders, texts


def printed(text, name):
    """The last value that ngspice printed under a name."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", text, re.MULTILINE)
    if not found:
        raise ValueError(f"the run printed no {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise ValueError(f"the run printed {name} = {found[-1]}") from None


# waveforms and figures


def read_waveforms(path):
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(f) for f in fields]
        except ValueError:
            if number == 1:
                continue
            raise ValueError(f"{path}:{number}: unreadable line")
        if len(values) != 2 * len(COLUMNS):
            raise ValueError(f"{path}:{number}: {len(values)} fields, expected {2 * len(COLUMNS)}")
        rows.append(values)
    if not rows:
        raise ValueError(f"{path}: no samples")
    time = [r[0] * 1e9 for r in rows]
    return time, {name: [r[2 * i + 1] for r in rows] for i, name in enumerate(COLUMNS)}


def read_power(path):
    """Analog supply plus reference power (uW) that the deck printed."""
    text = path.read_text() if path.exists() else ""
    fields = text.split("=")
    if len(fields) != 2 or fields[0].strip() != "analog_power_uw":
        raise ValueError(f"{path}: no analog_power_uw line")
    return float(fields[1])


def conversions(time, wave, vdd, plan, lead=0, first=0):
    """Word, flag, readiness, end margin and comparison count of each conversion after the lead-in ones.

    Conversions are numbered from first, and the lead-in ones not at all.
    """
    period, acquisition = codes_plan.PERIOD_NS, codes_plan.ACQUISITION_NS
    done_edges = measure.crossings(time, wave["drdy"], vdd / 2, rising=True)
    ckc_edges = measure.crossings(time, wave["ckc"], vdd / 2, rising=True)
    results = []
    for n, (group, x) in enumerate(plan):
        if n < lead:
            continue
        sample_edge = n * period + acquisition
        next_rise = (n + 1) * period
        read_at = next_rise + acquisition - 50.0
        if read_at > time[-1]:
            raise ValueError(f"record ends before conversion {n} can be read")
        code = measure.word([measure.value_at(time, wave[f"dout{i}"], read_at) for i in reversed(range(10))], vdd)
        ready = measure.value_at(time, wave["drdy"], read_at) > vdd / 2
        flag = 1 if measure.value_at(time, wave["tflag"], read_at) > vdd / 2 else 0
        margin = measure.end_margin(sample_edge, next_rise, done_edges)
        # the first ckc period is the start-up period
        cycles = sum(1 for t in ckc_edges if sample_edge < t < next_rise) - 1
        results.append(dict(group=group, x=x, code=code, ready=ready, flag=flag, margin=margin, cycles=cycles))
        print(f"conversion {first + n - lead:2d} {group:7s} input {x:9.3f} LSB  code {code:4d}  flag {flag}  "
              f"ready {int(ready)}  end margin {margin:7.1f} ns  comparisons {cycles}")
    return results


def trim_switch(time, wave, vdd, plan):
    """Time of the switch to the trimmed code, and how long before the next sample edge it came.

    The switch must follow the DRDY of the last offset conversion and come
    exactly once, so every offset conversion ran at the untrimmed code and
    every later one at the trimmed code.
    """
    last = codes_deck.arm_ns(plan)
    next_sample = last + codes_plan.PERIOD_NS
    switches = measure.crossings(time, wave["trim"], vdd / 2, rising=True)
    if len(switches) != 1:
        raise ValueError(f"the trim pins switched {len(switches)} times, not once")
    ends = [t for t in measure.crossings(time, wave["drdy"], vdd / 2, rising=True) if last < t < next_sample]
    if not ends:
        raise ValueError(f"the last offset conversion, sampled at {last:.0f} ns, never raised DRDY")
    if not ends[0] <= switches[0] < next_sample:
        raise ValueError(f"the trim pins switched at {switches[0]:.1f} ns, outside {ends[0]:.1f} "
                         f"to {next_sample:.0f} ns, from the last offset DRDY to the next sample edge")
    return switches[0], next_sample - switches[0]


def figures(results, correction):
    """Figures of the code rows, with the offset taken at the untrimmed code corrected by h0 - h."""
    def pick(group):
        return [r for r in results if r["group"] == group]

    def worst(rows, offset):
        return measure.worst_error([r["x"] for r in rows], [r["code"] for r in rows], offset)

    offset_rows, static_rows = pick("offset"), pick("static")
    if not offset_rows or not static_rows:
        raise ValueError("the conversions hold no offset or no static inputs")
    raw = measure.offset([r["x"] for r in offset_rows], [r["code"] for r in offset_rows])
    offset = raw + correction
    error = worst(static_rows, offset)

    # a conversion read without DRDY counts as a full-scale error
    not_ready = [r for r in results if not r["ready"]]
    if not_ready:
        print(f"{len(not_ready)} conversions had DRDY low when read")
        error = 1024.0

    found = {"offset_lsb": offset, "offset_raw_lsb": raw, "error_lsb": abs(error), "signed_error_lsb": error}
    for group in ("flag", "edge"):
        rows = pick(group)
        if rows:
            found[f"{group}_input_error_lsb"] = abs(worst(rows, offset))
        else:
            print(f"the plan holds no {group} inputs, so {group}_input_error_lsb is not given")
    found["end_margin_ns"] = min(r["margin"] for r in results)
    found["comparisons"] = sum(r["cycles"] for r in results) / len(results)
    found["static_comparisons"] = sum(r["cycles"] for r in static_rows) / len(static_rows)
    return found


def main():
    env = command.environment("codes")
    spiceinit(env)
    say(f"corner {env['corner']}, seed {env['seed'] or 'none'}, vdd {env['vdd']} V, vref {env['vref']} V")

    # procedure on the model, and the offset correction from its fractions
    fitted = fitting.model_fit(env["run"], say)
    code, fractions = fitted["code"], fitted["fractions"]
    untrimmed = codes_plan.UNTRIMMED_CODE
    if untrimmed not in fractions:
        raise ValueError(f"the procedure read no flags at the untrimmed code {untrimmed}")
    correction = measure.offset_correction(fractions[untrimmed], fractions[code])
    say(f"the procedure chose code {code}; flag fractions {fractions[untrimmed]:.4f} at code {untrimmed} "
        f"and {fractions[code]:.4f} at code {code}, so the offset moves by {correction:+.4f} LSB")

    # transistors, in runs side by side
    plan = codes_plan.sequence(flags=env["corner"] == FLAG_CORNER and not env["seed"], edges=not env["seed"])
    parts = codes_plan.parts(plan, RUNS)
    runs = [([("lead", lead[1])] if lead else []) + part for lead, part in parts]
    folders, texts = simulate(env, code, runs)
    results, watts, delvtos = [], [], set()
    for index, (folder, run) in enumerate(zip(folders, runs)):
        time, wave = read_waveforms(folder / "codes.txt")
        lead = 1 if run[0][0] == "lead" else 0
        if index == 0:
            switched, settle = trim_switch(time, wave, env["vdd"], run)
            say(f"trim pins switched to code {code} at {switched:.1f} ns, {settle:.1f} ns before the next sample edge")
        results += conversions(time, wave, env["vdd"], run, lead=lead, first=len(results))
        statics = sum(1 for group, _ in run[lead:] if group == "static")
        if statics:
            watts.append((read_power(folder / "power.txt"), statics))
        delvtos.add(printed(texts[index], "core_delvto_mv"))
    if len(delvtos) != 1:
        raise ValueError(f"the runs drew different chips (core delvto {sorted(delvtos)} mV)")
    delvto = delvtos.pop()
    found = figures(results, correction)
    # each static conversion's window is one period, so the mean weighs runs by their count
    analog = sum(power * count for power, count in watts) / sum(count for _, count in watts)

    print(f"trim_code = {code}")
    print(f"h0_lsb = {measure.flag_threshold(fractions[untrimmed]):.4f}")
    print(f"h_lsb = {measure.flag_threshold(fractions[code]):.4f}")
    print(f"trim_settle_ns = {settle:.1f}")
    print(f"core_delvto_mv = {delvto:.4f}")
    for name in ("offset_raw_lsb", "offset_lsb", "error_lsb", "signed_error_lsb", "flag_input_error_lsb",
                 "edge_input_error_lsb"):
        if name in found:
            print(f"{name} = {found[name]:.4f}")
    print(f"end_margin_ns = {found['end_margin_ns']:.2f}")
    print(f"comparisons = {found['comparisons']:.3f}")
    print(f"static_comparisons = {found['static_comparisons']:.3f}")
    print(f"analog_power_uw = {analog:.2f}")

    # add the routed logic's share at typ
    if env["corner"] == POWER_CORNER:
        report = flow.ROOT / "build" / "flow" / "reports" / flow.DESIGN / "6_power_typ.rpt"
        logic, activity = flow.logic_power(report)
        print(f"logic share from {report}, at the flow's stated activity: {activity}")
        print(f"logic_power_uw = {logic:.2f}")
        print(f"power_uw = {analog + logic:.2f}")
    say("done")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError, flow.ReportError) as problem:
        sys.exit(f"codes: {problem}")
