#!/usr/bin/env python3
"""Stock-flow figures of the routed logic."""

import argparse
import json
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
DESIGN = pathlib.Path("ihp-sg13g2/siltrimsar/base")
CORNERS = ("slow", "fast")
# The corner table is rounded to 1 ps, the flow's own metric is not.
AGREEMENT_NS = 0.002
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ReportError(Exception):
    pass


def read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text()


def drc_violations(path):
    """Violations in the detailed router's DRC report, which is empty when clean."""
    count = 0
    for number, line in enumerate(read(path).splitlines(), 1):
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not line.startswith("\t"):
            raise ReportError(f"{path}:{number}: not a DRC report line: {line!r}")
    return count


ANTENNA_LINE = re.compile(
    r"(Net: \S+"
    r"|  Pin: +\S+ \(\S+\)"
    r"|    Layer: \S+"
    rf"|      (Partial|Cumulative) area ratio: +{NUMBER}"
    rf"|      Required ratio: +{NUMBER} \([A-Za-z ]+\) ?(\(VIOLATED\))?)$")


def antenna_nets(path):
    """Nets with an antenna violation in the checker's report, which is empty when clean."""
    violated = set()
    net = None
    for number, line in enumerate(read(path).splitlines(), 1):
        if not line.strip():
            continue
        if not ANTENNA_LINE.match(line):
            raise ReportError(f"{path}:{number}: not an antenna report line: {line!r}")
        if line.startswith("Net: "):
            net = line.split()[1]
        elif line.endswith("(VIOLATED)"):
            if net is None:
                raise ReportError(f"{path}:{number}: violation outside a net")
            violated.add(net)
    return len(violated)


def corner_slack(path):
    """Worst setup and hold slack (ns) over the corners of the flow's corner table."""
    rows = {}
    for number, line in enumerate(read(path).splitlines(), 1):
        fields = line.split()
        if not fields or fields[0] not in CORNERS:
            continue
        try:
            setup, hold = (float(value) for value in fields[1:])
        except ValueError:
            raise ReportError(f"{path}:{number}: unreadable corner row: {line!r}") from None
        if fields[0] in rows:
            raise ReportError(f"{path}:{number}: corner {fields[0]} listed twice")
        rows[fields[0]] = (setup, hold)
    missing = [corner for corner in CORNERS if corner not in rows]
    if missing:
        raise ReportError(f"{path}: no row for {', '.join(missing)}")
    return min(setup for setup, _ in rows.values()), min(hold for _, hold in rows.values())


def flow_slack(path):
    """The flow's own worst setup and hold slack (ns) from its final metrics."""
    try:
        metrics = json.loads(read(path))
        return float(metrics["finish__timing__setup__ws"]), float(metrics["finish__timing__hold__ws"])
    except (ValueError, KeyError, TypeError) as error:
        raise ReportError(f"{path}: no final slack metrics ({error})") from None


def logic_power(path):
    """Total power (uW) and the stated activity from the typical power report."""
    activity = None
    total = None
    for line in read(path).splitlines():
        if line.startswith("activity:"):
            activity = line.split(":", 1)[1].strip()
        elif line.startswith("Total"):
            match = re.fullmatch(rf"Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+{NUMBER}%", line.strip())
            if not match:
                raise ReportError(f"{path}: unreadable total: {line!r}")
            total = float(match.group(4)) * 1e6
    if not activity:
        raise ReportError(f"{path}: the activity is not stated")
    if total is None:
        raise ReportError(f"{path}: no total power")
    return total, activity


def figures(work):
    reports = work / "reports" / DESIGN
    drc = drc_violations(reports / "5_route_drc.rpt")
    antennas = antenna_nets(reports / "drt_antennas.log")
    setup, hold = corner_slack(reports / "6_corner_slack.rpt")
    flow_setup, flow_hold = flow_slack(work / "logs" / DESIGN / "6_report.json")
    if abs(setup - flow_setup) > AGREEMENT_NS or abs(hold - flow_hold) > AGREEMENT_NS:
        raise ReportError(f"the corner table ({setup}, {hold} ns) disagrees with the flow's "
                          f"own worst slack ({flow_setup}, {flow_hold} ns)")
    power, activity = logic_power(reports / "6_power_typ.rpt")
    return {"drc": drc, "antennas": antennas, "setup": setup, "hold": hold,
            "power": power, "activity": activity}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=str(ROOT / "build" / "flow"), help="the flow's WORK_HOME")
    arguments = parser.parse_args()
    work = pathlib.Path(arguments.work)

    print(f"reading the flow's reports under {work}")
    try:
        found = figures(work)
    except ReportError as error:
        print(f"flow bench failed: {error}; run make flow first", file=sys.stderr)
        return 1

    print(f"detailed routing leaves {found['drc']} DRC violations and {found['antennas']} antenna nets")
    print(f"route_violations = {found['drc'] + found['antennas']}")
    print("slack is the worst of the slow and fast corners with the 5% derate")
    print(f"setup_slack_ns = {found['setup']:.3f}")
    print(f"hold_slack_ns = {found['hold']:.3f}")
    print(f"logic power at typ_1p20V_25C with this activity: {found['activity']}")
    print(f"logic_power_uw = {found['power']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
