#!/usr/bin/env python3
"""Decision core timing summary."""

import math
import pathlib
import re
import statistics
import sys

CORNERS = ["typ", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]
SAMPLES = 10
FIGURES = [
    "td_full_pos_ns", "td_full_neg_ns", "td_full_ns",
    "td_quarter_pos_ns", "td_quarter_neg_ns", "td_quarter_ns",
    "tap1_code0_ns", "tap1_code31_ns", "tap1_margin_ns",
    "tap2_code0_ns", "tap2_code31_ns", "tap2_margin_ns",
    "tap3_code0_ns", "tap3_code31_ns", "tap3_margin_ns",
    "period_code0_ns", "period_code31_ns",
]
SAMPLE_COLUMNS = ["td_full_ns", "td_quarter_ns", "tap1_margin_ns", "tap2_margin_ns",
                  "tap3_margin_ns", "period_code0_ns", "period_code31_ns"]
MARGINS = ["tap1_margin_ns", "tap2_margin_ns", "tap3_margin_ns"]

FIGURE_LINE = re.compile(r"^(\w+) = (.*)$")
FAILURE_LINE = re.compile(r"^error:|failed!$|timestep too small|simulation\(s\) aborted", re.IGNORECASE)


class RunFailed(ValueError):
    pass


def read_figures(log):
    """Figures that one run of the deck printed, or RunFailed with the cause."""
    log = pathlib.Path(log)
    if not log.is_file():
        raise RunFailed(f"{log}: no log")
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        text = line.strip()
        if FAILURE_LINE.search(text):
            raise RunFailed(f"{log}: {text}")
        match = FIGURE_LINE.match(text)
        if not match or match.group(1) not in FIGURES:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise RunFailed(f"{log}: unreadable figure line '{text}'") from None
        if not math.isfinite(number):
            raise RunFailed(f"{log}: {name} is {value}")
        if name in figures:
            raise RunFailed(f"{log}: {name} printed twice")
        figures[name] = number
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise RunFailed(f"{log}: no {', '.join(missing)}")
    return figures


def spread_percent(values):
    """Sample standard deviation over the mean, in percent."""
    if len(values) < 2:
        raise ValueError("a spread needs two values or more")
    mean = statistics.fmean(values)
    if mean <= 0:
        raise ValueError("a spread needs a positive mean")
    return 100 * statistics.stdev(values) / mean


def least(results, figure):
    """Run name and value of the smallest figure over runs that finished."""
    finished = [(figures[figure], name) for name, figures in results.items() if figures is not None]
    if not finished:
        raise ValueError(f"no run gave {figure}")
    value, name = min(finished)
    return name, value


def collect(folder, runs):
    results, failures = {}, {}
    for run in runs:
        log = pathlib.Path(folder) / "spec" / "core_timing" / run / "run.log"
        try:
            results[run] = read_figures(log)
        except RunFailed as error:
            results[run] = None
            failures[run] = str(error)
        print(f"{run}: {'failed' if results[run] is None else 'read'}")
    return results, failures


def cell(figures, name):
    return "failed" if figures is None else f"{figures[name]:.3f}"


def table(results, corner_runs, sample_runs, failures):
    lines = ["Decision core timing, extracted core, in ns", ""]
    width = max(len(name) for name in FIGURES) + 2
    lines.append("".join(["figure".ljust(width)] + [run.rjust(11) for run in corner_runs]))
    for name in FIGURES:
        lines.append("".join([name.ljust(width)] + [cell(results[run], name).rjust(11) for run in corner_runs]))

    lines += ["", "Mismatch samples at typ", ""]
    lines.append("".join(["sample".ljust(8)] + [name.rjust(18) for name in SAMPLE_COLUMNS]))
    for number, run in enumerate(sample_runs, 1):
        lines.append("".join([str(number).ljust(8)] + [cell(results[run], name).rjust(18) for name in SAMPLE_COLUMNS]))

    lines.append("")
    periods = [results[run]["period_code0_ns"] for run in sample_runs if results[run] is not None]
    if len(periods) == len(sample_runs):
        mean = statistics.fmean(periods)
        lines.append(f"period_code0_ns over {len(periods)} samples: mean {mean:.3f} ns, "
                     f"sigma {spread_percent(periods):.2f} % of the mean")
    else:
        lines.append(f"period_code0_ns sigma not computed: {len(sample_runs) - len(periods)} "
                     f"of {len(sample_runs)} samples failed")

    for name in MARGINS:
        try:
            run, value = least(results, name)
            lines.append(f"least {name} over the runs that finished: {value:.3f} ({run})")
        except ValueError as error:
            lines.append(str(error))

    if failures:
        lines += ["", "Failed runs"]
        lines += [f"{run}: {cause}" for run, cause in failures.items()]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 4:
        print("usage: core_timing_summary.py CORNER_FOLDER SAMPLE_FOLDER OUTPUT", file=sys.stderr)
        return 2
    corner_folder, sample_folder, output = argv[1:]

    # read every run
    corner_runs = CORNERS
    sample_runs = [f"typ_sample_{number}" for number in range(1, SAMPLES + 1)]
    results, failures = collect(corner_folder, corner_runs)
    sample_results, sample_failures = collect(sample_folder, sample_runs)
    results.update(sample_results)
    failures.update(sample_failures)

    # write the table
    text = table(results, corner_runs, sample_runs, failures)
    output = pathlib.Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    print(text, end="")
    print(f"wrote {output}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
