#!/usr/bin/env python3
"""Figures of the codes bench from the waveforms that its deck wrote."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from siltrimsar import codes_plan, measure  # noqa: E402
import flow  # noqa: E402

# the specification states power at the typical corner alone
POWER_CORNER = "typ"

COLUMNS = ["clk", "drdy", "tflag", "ckc"] + [f"dout{i}" for i in reversed(range(10))]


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


def main():
    run = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    print(f"reading {run / 'codes.txt'}")
    time, wave = read_waveforms(run / "codes.txt")

    plan = codes_plan.sequence()
    period, acquisition = codes_plan.PERIOD_NS, codes_plan.ACQUISITION_NS
    done_edges = measure.crossings(time, wave["drdy"], vdd / 2, rising=True)
    ckc_edges = measure.crossings(time, wave["ckc"], vdd / 2, rising=True)

    results = []
    for n, (group, x) in enumerate(plan):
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
        print(f"conversion {n:2d} {group:7s} input {x:9.3f} LSB  code {code:4d}  flag {flag}  "
              f"ready {int(ready)}  end margin {margin:7.1f} ns  comparisons {cycles}")

    measured = results
    not_ready = [r for r in measured if not r["ready"]]
    if not_ready:
        print(f"{len(not_ready)} conversions had DRDY low when read")

    def pick(group):
        return [r for r in results if r["group"] == group]

    offset_rows = pick("offset")
    offset = measure.offset([r["x"] for r in offset_rows], [r["code"] for r in offset_rows])
    static_rows = pick("static")
    error = measure.worst_error([r["x"] for r in static_rows], [r["code"] for r in static_rows], offset)
    flag_rows = pick("flag")
    flag_error = measure.worst_error([r["x"] for r in flag_rows], [r["code"] for r in flag_rows], offset)
    edge_rows = pick("edge")
    edge_error = measure.worst_error([r["x"] for r in edge_rows], [r["code"] for r in edge_rows], offset)
    # a conversion read without DRDY counts as a full-scale error
    if not_ready:
        error = 1024.0

    print(f"offset_lsb = {offset:.4f}")
    print(f"error_lsb = {abs(error):.4f}")
    print(f"signed_error_lsb = {error:.4f}")
    print(f"flag_input_error_lsb = {abs(flag_error):.4f}")
    print(f"edge_input_error_lsb = {abs(edge_error):.4f}")
    print(f"end_margin_ns = {min(r['margin'] for r in measured):.2f}")
    print(f"comparisons = {sum(r['cycles'] for r in measured) / len(measured):.3f}")
    print(f"static_comparisons = {sum(r['cycles'] for r in static_rows) / len(static_rows):.3f}")

    # add the routed logic's share at typ
    if os.environ.get("SIGNOFF_CORNER") == POWER_CORNER:
        analog = read_power(run / "power.txt")
        report = flow.ROOT / "build" / "flow" / "reports" / flow.DESIGN / "6_power_typ.rpt"
        logic, activity = flow.logic_power(report)
        print(f"logic share from {report}, at the flow's stated activity: {activity}")
        print(f"logic_power_uw = {logic:.2f}")
        print(f"power_uw = {analog + logic:.2f}")


if __name__ == "__main__":
    main()
