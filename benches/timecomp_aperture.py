#!/usr/bin/env python3
"""Time comparator aperture and resolution on the decision core."""

import pathlib
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from siltrimsar import conversion, trim  # noqa: E402
from siltrimsar.command import environment, load_bench, spiceinit  # noqa: E402

# Codes near the middle and at the top of the trim: code 31 has the shortest
# stage delay, so the least time from the strobe to the capture. At code 0
# the G3 band is a few uV wide, below what the offset fit resolves.
CODES = (16, 31)
# decision times against the strobe (ns), densest where the latch can go metastable
STEPS = (-0.6, -0.4, -0.25, -0.15, -0.1, -0.06, -0.03, -0.015, 0.0, 0.015, 0.03, 0.06, 0.1, 0.15, 0.25, 0.4, 0.6)
GROUPS = {1: trim.G1_PERIODS, 2: trim.G2_PERIODS, 3: trim.G3_PERIODS}
# an output is at its rail within 10% of the supply
RAIL = 0.1
START = time.monotonic()


def say(text):
    print(f"timecomp {time.monotonic() - START:6.1f} s: {text}", flush=True)


def group_of(period):
    for group, periods in GROUPS.items():
        if period in periods:
            return group
    return None


def strobes_and_lags(core, code, law, offset, scale):
    """Each group's strobe and the decisions' lag over the law at a code, from two conversions."""
    strobes, lags = {}, {}

    def first(period):
        return (-1) ** period * scale / 1024 - offset

    for period, level, read in core.convert(code, first):
        if group_of(period):
            strobes.setdefault(group_of(period), []).append(read.strobe)
    strobes = {group: sum(values) / len(values) for group, values in strobes.items()}

    def aimed(period):
        group = group_of(period)
        if group is None:
            return first(period)
        return (-1) ** period * min(law.level_at(strobes[group]), scale) - offset

    for period, level, read in core.convert(code, aimed):
        group = group_of(period)
        if group and read.decided is not None:
            lags.setdefault(group, []).append(read.decided - law(level + offset))
    return strobes, {group: sum(values) / len(values) for group, values in lags.items()}


def sweep(bench, core, code, law, offset, strobes, lags, scale):
    """Reads with each group's decisions stepped across its strobe, both sides in turn."""
    wanted = {group: [(side, step) for step in STEPS for side in (1, -1)] for group in GROUPS}
    taken = {group: [] for group in GROUPS}

    def level_of(period):
        group = group_of(period)
        if group is None or not wanted[group]:
            return (-1) ** period * min(law.level_at(strobes.get(3, 10.0)), scale) - offset
        side, step = wanted[group][0]
        return side * min(law.level_at(strobes[group] - lags[group] + step), scale) - offset

    def take(period, level, read):
        group = group_of(period)
        if group is None or not wanted[group]:
            return
        side, step = wanted[group].pop(0)
        resolution = core.resolutions[-1]
        taken[group].append((side, step, read, resolution))
        bench.show(level, read, f"G{group} {step:+.3f} ns, level")
        if resolution.settled is not None:
            say(f"    resolved {resolution.settled - resolution.strobe:.3f} ns after the strobe, "
                f"{resolution.margin:.3f} ns before the capture")

    while any(wanted.values()):
        core.convert(code, level_of, take)
    return taken


def report(code, group, reads):
    """Apertures, latest resolution and margin to the capture of one group at one code."""
    name = f"g{group}_code{code}"
    apertures = []
    for side, label in ((1, "outp"), (-1, "outn")):
        lags = ([], [])
        for read_side, _, read, _ in reads:
            if read_side != side or read.decided is None or read.side != side:
                continue
            lags[0 if read.digit == side else 1].append(read.decided - read.strobe)
        # A strobe before the comparator's floor reads nothing, which is shown and not an aperture.
        if not lags[0] or not lags[1]:
            say(f"{name} {label}: no aperture, {len(lags[0])} decisions read and {len(lags[1])} missed")
            continue
        apertures.append(trim.aperture(*lags))
        print(f"{name}_aperture_{label}_ps = {apertures[-1] * 1e3:.1f}")
    resolutions = [resolution for _, _, _, resolution in reads]
    decided = [resolution for resolution in resolutions if resolution.settled is not None]
    off_rail = max(r.off_rail for r in resolutions)
    gap = min(r.capture - r.strobe for r in resolutions)
    edge = max((r.edge for r in resolutions if r.edge is not None), default=0.0)
    print(f"{name}_output_rise_ns = {edge:.4f}")
    print(f"{name}_strobe_to_capture_ns = {gap:.4f}")
    print(f"{name}_off_rail = {off_rail:.4f}")
    if not decided:
        say(f"code {code} G{group}: no read set a time comparator, so nothing resolves")
        return 0.0, 0.0, float("inf"), off_rail, edge
    latest = max(r.settled - r.strobe for r in decided)
    output = max(r.midway - r.strobe for r in decided)
    margin = min(r.margin for r in decided)
    print(f"{name}_latest_resolution_ns = {latest:.4f}")
    print(f"{name}_clock_to_output_ns = {output:.4f}")
    print(f"{name}_margin_ns = {margin:.4f}")
    say(f"code {code} G{group}: {len(decided)} of {len(reads)} reads decided, strobe to capture {gap:.3f} ns, "
        f"latest resolution {latest:.3f} ns after the strobe, least margin {margin:.3f} ns before the capture")
    return latest, output, margin, off_rail, edge


def main():
    env = environment("timecomp", temperature=True)
    spiceinit(env)
    say(f"corner {env['corner']}, seed {env['seed'] or 'none'}, vdd {env['vdd']} V, {env['temp']} C")
    bench = load_bench(ROOT / "benches" / "model.py", say)
    scale = env["vref"]
    core = conversion.Core(env, say)
    law, offset, rms, _ = bench.fit_centred(core, scale)
    say(f"law: floor {law.floor:.3f} ns, tau {law.tau:.3f} ns, offset {offset * 1e6:+.1f} uV, "
        f"residual {rms * 1e3:.1f} ps rms")

    figures = []
    for code in CODES:
        strobes, lags = strobes_and_lags(core, code, law, offset, scale)
        say(f"code {code}: strobes " + ", ".join(f"G{g} {strobes[g]:.3f} ns" for g in sorted(strobes))
            + "; lags " + ", ".join(f"G{g} {lags[g] * 1e3:+.0f} ps" for g in sorted(lags)))
        taken = sweep(bench, core, code, law, offset, strobes, lags, scale)
        for group in GROUPS:
            figures.append(report(code, group, taken[group]))

    unresolved = sum(1 for resolution in core.resolutions if resolution.off_rail > RAIL)
    print(f"latest_resolution_ns = {max(f[0] for f in figures):.4f}")
    print(f"clock_to_output_ns = {max(f[1] for f in figures):.4f}")
    print(f"resolution_margin_ns = {min(f[2] for f in figures):.4f}")
    print(f"off_rail = {max(f[3] for f in figures):.4f}")
    print(f"output_rise_ns = {max(f[4] for f in figures):.4f}")
    print(f"unresolved_reads = {unresolved}")
    say(f"done, {len(core.reads)} periods read, {core.restarts} restarts")


if __name__ == "__main__":
    main()
