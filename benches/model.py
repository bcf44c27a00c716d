#!/usr/bin/env python3
"""Model bench on the converter's blocks."""

import dataclasses
import json
import pathlib
import re
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from siltrimsar import characterise, conversion, fitting, model, procedure, trim  # noqa: E402
from siltrimsar.characterise import ReadError  # noqa: E402
from siltrimsar.command import environment, failed, spiceinit  # noqa: E402
from siltrimsar.conversion import OPTIONS  # noqa: E402

# core runs
TAP_CODES = (0, 8, 16, 24, 31)
SWEEP_CODE = 16
SWEEP_OCTAVES = 14
RECENTRE = 8
# octaves read again about the offset, from scale/64 down
RESWEEP_FROM = 6
WARM_LEVEL = 1 / 1024
WARM_UP = 8
NEAREST = 1 / 4096
# the aperture's edges are bisected to 2% of the edge level, about 0.02 tau
# of decision time
EDGE_RESOLUTION = 0.02
# rounds of reading the apertures at the model's chosen code
EDGE_ROUNDS = 3
# Apertures (ns) of the first model. Every corner and sample read 64 to 147
# ps, and a first model without aperture chose one code below the one kept.
APERTURE_START = (0.1, 0.1)

# conversion periods of G1, G2 and G3
GROUP_PERIODS = (trim.G1_PERIODS, trim.G2_PERIODS, trim.G3_PERIODS)

# model runs
RAMP_HITS = 32
SINE_SAMPLES = 4096
UNIFORM_COUNT = 8192
TRIM_COUNT = 4096
START = time.monotonic()


def say(text):
    print(f"model {time.monotonic() - START:6.1f} s: {text}", flush=True)


def group_of(period):
    """Group whose stage a conversion period decides, None for the start-up period."""
    for group, periods in enumerate(GROUP_PERIODS, start=1):
        if period in periods:
            return group
    return None


def latch_nodes(netlist):
    """Names of the latch nodes inside the core: flat in the extraction, nested in the schematic."""
    body = "\n".join(characterise.subcircuit(netlist, "decision_core"))
    if re.search(r"\bxcmp_xp\b", body) and re.search(r"\bxcmp_xn\b", body):
        return "xc.xcmp_xp", "xc.xcmp_xn"
    characterise.subcircuit(netlist, "comparator")
    return "xc.xcmp.xp", "xc.xcmp.xn"


def batch(env, name, deck, names):
    """Run one deck in batch mode and read its figures."""
    path = env["run"] / f"{name}.sp"
    path.write_text(deck)
    log = env["run"] / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=env["run"], stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text()
    problems = [line for line in text.splitlines() if failed(line) and "empty netlist" not in line]
    if done.returncode != 0 or problems:
        raise RuntimeError(f"the {name} run failed ({'; '.join(problems[:3]) or f'status {done.returncode}'}), "
                           f"see {log}")
    try:
        return characterise.figures(text, names)
    except ReadError as problem:
        raise RuntimeError(f"the {name} run: {problem}, see {log}") from None


# DAC: group 1 step and unit capacitance


def dac_deck(env, geometries):
    others = [f"dp{i}" for i in range(2, 10)] + [f"dn{i}" for i in range(1, 10)]
    controls = "\n".join(f"V{name} {name} 0 0" for name in others)
    lone = "\n".join(f"XU{index} unit{index} 0 cap_cmim w={unit.width:.6g} l={unit.length:.6g}\n"
                     f"IU{index} 0 unit{index} dc 0 ac 1\n"
                     f"RU{index} unit{index} 0 1e12"
                     for index, unit in enumerate(geometries))
    reads = "\n".join(f"let admittance = imag(1/v(unit{index}))\n"
                      f"let unit{index}_ff = real(admittance)/(2*3.141592653589793*1e6)*1e15\n"
                      f"echo \"unit{index}_ff = $&unit{index}_ff\""
                      for index in range(len(geometries)))
    saved = " ".join(f"v(unit{index})" for index in range(len(geometries)))
    return f"""DAC group 1 step and unit capacitance
.include {env['header']}
{OPTIONS}
.include {env['netlist']}
.include {env['stdcells']}

* decision core first, so that a seed draws the same core as in the core deck
Xc top_n top_p 0 0 0 0 0 0 0 0 tcp tcn ck_int vdd 0 decision_core

Vdd vdd 0 {{vdd}}
Vref vref 0 {{vref}}

* inputs at mid-supply through 200 ohm
Vin in 0 {{vdd/2}}
Rinp in vinp 200
Rinn in vinn 200

* acquisition until 20 ns, then group 1 steps at 60 ns
Vsmp smp_s 0 PWL(0 {{vdd}} 20n {{vdd}} 20.2n 0)
XBs smp smp_s vdd 0 sg13g2_buf_1
Vdp1 dp1_s 0 PWL(0 0 60n 0 60.2n {{vdd}})
XBd dp1 dp1_s vdd 0 sg13g2_buf_1
{controls}

Xs vinp vinn smp vcm top_p top_n drv_en bpp1 bpp2 bpp3 bpp4 bpp5 bpp6 bpp7 bpp8 bpp9 bppd
+ bpn1 bpn2 bpn3 bpn4 bpn5 bpn6 bpn7 bpn8 bpn9 bpnd vdd 0 sampler
Xd top_p top_n bpp1 bpp2 bpp3 bpp4 bpp5 bpp6 bpp7 bpp8 bpp9 bppd
+ bpn1 bpn2 bpn3 bpn4 bpn5 bpn6 bpn7 bpn8 bpn9 bpnd
+ dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dp9 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 drv_en vcm vref vdd 0 cdac

* one lone unit of each size in the array, last so that it draws after the rest
{lone}

* Start Newton at the divider level, as the trim bench's alpha deck does.
.nodeset v(vcm)={{0.5*vref}} v(top_p)={{0.5*vref}} v(top_n)={{0.5*vref}}

.control
save v(top_p) v(top_n) {saved}
tran 0.2n 110n 0 0.5n
let diff = v(top_n) - v(top_p)
meas tran before find diff at=58n
meas tran after find diff at=105n
meas tran later find diff at=110n
let step_mv = (before - after)*1e3
let drift_mv = abs(later - after)*1e3
echo "step_mv = $&step_mv"
echo "drift_mv = $&drift_mv"
ac lin 1 1meg 1meg
{reads}
.endc
.end
"""


def dac(env):
    netlist = characterise.expand(env["netlist"])
    units = characterise.dac_units(netlist)
    geometries = sorted({unit for side in units.values() for group in side for unit in group},
                        key=lambda unit: (unit.width, unit.length))
    names = ["step_mv", "drift_mv"] + [f"unit{index}_ff" for index in range(len(geometries))]
    found = batch(env, "dac", dac_deck(env, geometries), names)
    if found["drift_mv"] > 1e-3 * abs(found["step_mv"]):
        raise RuntimeError(f"the group 1 step has not settled by 105 ns ({found['drift_mv']:.4f} mV drift)")
    capacitance = {unit: found[f"unit{index}_ff"] * 1e-15 for index, unit in enumerate(geometries)}
    for unit, value in capacitance.items():
        if not 0 < value < 1e-12:
            raise RuntimeError(f"a lone {unit.width * 1e6:g} by {unit.length * 1e6:g} um unit measured {value} F")
    nominal = {side: [[(capacitance[unit], unit.area) for unit in group] for group in units[side]]
               for side in model.SIDES}
    first = {side: sum(c for c, _ in nominal[side][1]) for side in model.SIDES}
    arrays = {side: sum(c for group in nominal[side] for c, _ in group) for side in model.SIDES}
    extra = characterise.parasitic(found["step_mv"] * 1e-3, env["vref"], first, arrays)
    return nominal, extra, found["step_mv"]


# comparator noise


def noise_deck(env, latch):
    positive, negative = latch
    return f"""Comparator input-referred noise in the decision core
.include {env['header']}
.include {env['netlist']}
.include {env['stdcells']}

* decision core first, ring off
Xc inp inn 0 0 0 0 0 0 0 0 tcp tcn ck_int vdd 0 decision_core
Vdd vdd 0 {{vdd}}

* Hold ckc high against the ring's ckc driver, which pulls low while en
* is low, so the comparator sits in evaluation.
Vck xc.ckc 0 {{vdd}}

* inputs at the top-plate level, no source resistance
Vinp inp 0 dc {{0.5*vref}} ac 1
Vinn inn 0 dc {{0.5*vref}}

* Hold both latch nodes at the supply to freeze the integration phase, and
* read the input pair's differential current through the holding sources.
Vfp {positive} vdd 0
Vfn {negative} vdd 0
Hp sense 0 vfp 1
Hn sensen 0 vfn 1

.control
op
let tail_ua = -(i(vfp) + i(vfn))*1e6
echo "tail_ua = $&tail_ua"

* integration window of about 1 ns, so the noise band ends at 500 MHz
noise v(sense, sensen) vinp dec 20 100k 500meg
setplot noise2
let noise_uv = inoise_total*1e6
echo "noise_uv = $&noise_uv"
.endc
.end
"""


def noise(env, latch):
    found = batch(env, "noise", noise_deck(env, latch), ["tail_ua", "noise_uv"])
    if not 1 < abs(found["tail_ua"]) < 200:
        raise RuntimeError(f"the comparator tail carries {found['tail_ua']:.3f} uA in the noise run, "
                           "so its bias is not up")
    if not found["noise_uv"] > 0:
        raise RuntimeError(f"the noise run gave {found['noise_uv']} uV")
    return found["noise_uv"] * 1e-6, found["tail_ua"]


# decision core in a conversion's periods


def sweep(core, scale):
    """Decision times at SWEEP_CODE over log-spaced levels of both signs, then small ones about the offset.

    The ring runs WARM_UP periods in G3 after one conversion's G1 and G2
    periods, so that the slow drift of the decision time after enable has
    settled before the law is read. A sample's own offset can reach several
    mV, and then every small level about zero decides on one side, which
    leaves the offset to a long extrapolation. So the law is fitted once the
    levels about zero are read, and the same run goes on with the octaves
    from RESWEEP_FROM down about the offset found, if it exceeds a few of
    the smallest levels. Returns the fit and the reads that it used, with
    their levels from the offset.
    """
    levels = [sign * scale * 2.0 ** -octave for octave in range(SWEEP_OCTAVES + 1) for sign in (1, -1)]
    small = [sign * scale * 2.0 ** -octave for octave in range(RESWEEP_FROM, SWEEP_OCTAVES + 1) for sign in (1, -1)]
    first = trim.G3_PERIODS[0] + WARM_UP
    state = {}

    def level_of(period):
        # a run started again after a stop reads every level again
        if period == 1:
            state.update(reads=[], centre=None)
        if period < first:
            return (-1) ** period * WARM_LEVEL * scale
        index = period - first
        if index < len(levels):
            return levels[index]
        if state["centre"] is None:
            law, offset, rms = fit(state["reads"], scale)
            state["centre"] = -offset if abs(offset) > RECENTRE * scale * 2.0 ** -SWEEP_OCTAVES else 0.0
            say(f"offset {offset * 1e6:+.1f} uV, reading the small levels again about {state['centre'] * 1e6:+.1f} uV")
        return state["centre"] + small[index - len(levels)]

    def take(period, level, read):
        if period >= first:
            state["reads"].append((level, read))
            show(level, read)

    # the octaves above RESWEEP_FROM as first read, the rest as read again
    core.convert(SWEEP_CODE, level_of, take, periods=first + len(levels) + len(small) - 1)
    centre = state["centre"]
    kept = state["reads"][:len(levels) - len(small)] + state["reads"][len(levels):]
    reads = [(level - centre, read) for level, read in kept]
    law, residual, rms = fit(reads, scale, centre)
    return law, residual - centre, rms, reads


def show(level, read, label="level"):
    shown = "unresolved" if read.decided is None else f"{read.decided:.3f} ns"
    crossed = ", read on the losing side" if read.crossed else ""
    say(f"{label} {level * 1e3:+10.5f} mV: side {read.side:+d}, digit {read.digit:+d}, decided {shown}, "
        f"strobe {read.strobe:.3f} ns{crossed}")


def fit(reads, scale, centre=0.0):
    """Floor at full scale, the slower sign, and the log law below it; levels are read from centre."""
    full = [read.decided for level, read in reads if abs(level + centre) >= 0.999 * scale]
    if len(full) != 2 or None in full:
        raise RuntimeError("the full-scale inputs of both signs did not both decide")
    decided = [(level, read.decided) for level, read in reads if read.decided is not None]
    return characterise.fit_decision_time([level for level, _ in decided], [t for _, t in decided], max(full))


def edges(core, code, scale, offset, guess):
    """Apertures of both time comparators from the G3 band's edges at a code, with that code's reads.

    The band, expected guess (V) either side of the offset, is bisected in
    conversion runs whose G3 periods read the two sides in turn, as the
    trim bench reads it. Each side's aperture lies midway between the
    latest decision, after its strobe, that was still read and the earliest
    that was not. The runs' reads in each group's periods also give the
    code's taps and lags.
    """
    lags = {side: ([], []) for side in (1, -1)}
    grouped = ([], [], [])

    def run(level_of, take):
        def taken(period, level, read):
            grouped[group_of(period) - 1].append((level, read))
            if period not in trim.G3_PERIODS:
                return
            side = 1 if level > -offset else -1
            show(level, read, "edge level")
            if read.side != side:
                raise RuntimeError(f"the level {level * 1e3:+.5f} mV was decided on the other side, "
                                   "so the offset fit is off")
            lags[side][0 if read.digit == side else 1].append(read.decided - read.strobe)
            take(period, level, read.digit)
        core.convert(code, level_of, taken)

    band = trim.search(run, -offset, guess, resolution=EDGE_RESOLUTION * guess, span=scale)
    apertures = []
    for side, name in ((1, "outp"), (-1, "outn")):
        apertures.append(trim.aperture(*lags[side]))
        edge = band.edges[side]
        say(f"code {code}: {name} edge {abs(edge.edge + offset) * 1e3:.4f} mV within {edge.width * 1e6:.1f} uV, "
            f"read until {apertures[-1] * 1e3:+.1f} ps after the strobe")
    return tuple(apertures), grouped


def taps(core, scale, law, offset, apertures):
    """Strobe delays and decisions at each code, read in one conversion's periods.

    Each code starts the ring afresh and runs one conversion: the start-up
    period, G1 in periods 2 to 5, G2 in 6 to 8 and G3 in 9 to 11. Each tap
    and its group's decisions come from that group's own periods, because
    strobes and decisions drift by tens of ps over the first periods after
    enable. Each level alternates in side and is chosen to decide near its
    strobe, as at a band edge.
    """
    # Levels stay NEAREST of full scale or more from the offset, where an
    # offset error of tens of uV moves both sides' decision times by little.
    def near(strobe, side):
        size = min(max(law.level_at(strobe + apertures[side < 0]), NEAREST * scale), scale)
        return side * size - offset

    found = {}
    for code in TAP_CODES:
        strobes = {}

        # aim at the group's own strobe, or at the latest earlier group's
        # before the group's first period
        def level_of(period):
            side = 1 if period % 2 else -1
            group = group_of(period)
            known = [strobes[other] for other in range(group or 0, 0, -1) if other in strobes]
            if not known:
                return side * WARM_LEVEL * scale - offset
            return near(sum(known[0]) / len(known[0]), side)

        def take(period, level, read):
            strobes.setdefault(group_of(period), []).append(read.strobe)

        runs = core.convert(code, level_of, take)
        found[code] = tuple([(level, read) for period, level, read in runs if period in periods]
                            for periods in GROUP_PERIODS)
        reads = [read for group in found[code] for _, read in group]
        crossed = sum(1 for read in reads if read.crossed)
        say(f"code {code:2d}: strobes " + " ".join(f"{read.strobe:.3f}" for read in reads)
            + ", decisions " + " ".join("unresolved" if read.decided is None else f"{read.decided:.3f}"
                                        for read in reads)
            + (f", {crossed} read on the losing side" if crossed else ""))
    return found


def timing(found, law, offset, base):
    """Taps and the comparator's lag over the law at each code."""
    codes = tuple(sorted(found))
    columns = {f"{name}{group}": [] for name in ("tap", "lag") for group in (1, 2, 3)}
    for code in codes:
        for group, reads in enumerate(found[code], start=1):
            decided = [(level, read) for level, read in reads if read.decided is not None]
            if {read.side for _, read in decided} != {1, -1}:
                raise RuntimeError(f"the G{group} periods at code {code} decided on one side only")
            lag = sum(read.decided - law(level + offset) for level, read in decided) / len(decided)
            columns[f"tap{group}"].append(sum(read.strobe for _, read in reads) / len(reads))
            columns[f"lag{group}"].append(lag)
        say(f"code {code:2d}: tap1 {columns['tap1'][-1]:.3f} ns, tap2 {columns['tap2'][-1]:.3f} ns, "
            f"tap3 {columns['tap3'][-1]:.3f} ns, decisions " + ", ".join(
                f"{columns[f'lag{group}'][-1] * 1e3:+.0f} ps" for group in (1, 2, 3))
            + " from the law in the G1, G2 and G3 periods")
    return model.Taps(codes, base=base, **{name: tuple(values) for name, values in columns.items()})


def fit_here():
    """Fit the model to this run's blocks, run the procedure on it and write fit.json."""
    env = environment("model", temperature=True)
    spiceinit(env)
    say(f"corner {env['corner']}, seed {env['seed'] or 'none'}, vdd {env['vdd']} V, vref {env['vref']} V, "
        f"{env['temp']} C")
    latch = latch_nodes(characterise.expand(env["netlist"]))

    # DAC: alpha, groups and units
    units, extra, step_mv = dac(env)
    say(f"group 1 step {step_mv:.3f} mV, top-plate parasitic {extra * 1e15:.1f} fF a side")
    for side in model.SIDES:
        groups = [sum(c for c, _ in group) * 1e15 for group in units[side]]
        say(f"side {side}: groups 1 to 9 of " + ", ".join(f"{value:.1f}" for value in groups[1:])
            + f" fF, dummy {groups[0]:.2f} fF")

    # comparator noise
    noise_rms, tail_ua = noise(env, latch)
    say(f"comparator noise {noise_rms * 1e6:.1f} uV rms with a {tail_ua:.2f} uA tail, an estimate from .noise")

    # taps and decision times on the core
    scale = model.attenuation(units, extra) * env["vref"]
    core = conversion.Core(env, say)
    law, offset, rms, reads = sweep(core, scale)
    say(f"fit at code {SWEEP_CODE}: floor {law.floor:.3f} ns, tau {law.tau:.3f} ns, knee {law.knee * 1e3:.2f} mV, "
        f"offset {offset * 1e6:+.1f} uV, residual {rms * 1e3:.1f} ps rms")
    # Taps and lags at the tap codes, from levels aimed at their strobes;
    # then the apertures from the band edges at the code that the model
    # chooses, whose runs add that code's taps and lags.
    found = taps(core, scale, law, offset, (0.0, 0.0))
    base = characterise.ringosc_base(ROOT / "cells" / "ringosc.py")

    def corner_with(apertures):
        return model.Corner(vref=env["vref"], temp=env["temp"], units=units, parasitic=extra, noise=noise_rms,
                            offset=offset, decision=law, aperture=apertures,
                            taps=timing(found, law, offset, base))

    # The aperture is read at the band edges of the code that the model
    # chooses, and the code chosen again, until the model chooses a code
    # whose edges it has read. The first model takes APERTURE_START, so that
    # the first round mostly reads the code that the model keeps.
    apertures, measured = APERTURE_START, []
    for _ in range(EDGE_ROUNDS):
        converter = model.Converter(corner_with(apertures))
        search = procedure.Trim(lambda other: converter.flags(other, TRIM_COUNT))
        code = search.choose()
        if code in measured:
            break
        guess = converter.threshold(code) * converter.last_scale
        say(f"model with apertures {apertures[0] * 1e3:+.1f} and {apertures[1] * 1e3:+.1f} ps chose code {code}; "
            f"band edges expected {guess * 1e3:.4f} mV from the offset")
        apertures, found[code] = edges(core, code, scale, offset, min(guess, scale / 2))
        measured.append(code)
    else:
        converter = model.Converter(corner_with(apertures))
        search = procedure.Trim(lambda other: converter.flags(other, TRIM_COUNT))
        code = search.choose()
    corner = converter.corner
    say(f"band edges read at codes {', '.join(map(str, measured))}")
    say("flag fractions by code: " + ", ".join(f"{other} {fraction:.3f}"
                                               for other, fraction in sorted(search.fractions.items())))
    say(f"procedure chose code {code}; thresholds " + ", ".join(
        f"{other} {converter.threshold(other):.4f}" for other in (code - 1, code, code + 1) if 0 <= other <= 31)
        + " of FS")

    # fitted figures for the trim bench and the datasheet's plots
    fitted = {"corner": env["corner"], "seed": env["seed"], "code": code, "alpha": converter.alpha,
           "tau_ns": law.tau, "floor_ns": law.floor, "knee_v": law.knee, "offset_v": offset,
           "noise_v": noise_rms, "fractions": {str(other): value for other, value in sorted(search.fractions.items())},
           "thresholds": [converter.threshold(other) for other in range(32)],
           "group_thresholds": [list(converter.thresholds(other)) for other in range(32)],
           "taps_ns": [list(corner.taps.at(other)) for other in range(32)],
           "model": dataclasses.asdict(corner), "periods_read": len(core.reads),
           "crossed_reads": sum(1 for read in core.reads if read.crossed), "restarts": core.restarts}
    (env["run"] / "fit.json").write_text(json.dumps(fitted, indent=1) + "\n")
    say(f"wrote {env['run'] / 'fit.json'}")
    print(f"code = {code}")
    print(f"threshold_fs = {converter.threshold(code):.4f}")
    say(f"done, {len(core.reads)} periods read, {fitted['crossed_reads']} of them on the losing side, "
        f"{core.restarts} restarts")


def main():
    if "--fit-only" in sys.argv[1:]:
        fit_here()
        return

    # the fit of this corner and seed, made here or by an earlier bench
    env = environment("model", temperature=True)
    fitted = fitting.model_fit(env["run"], say)
    shutil.copy(env["run"] / "model" / "fit.json", env["run"] / "fit.json")
    corner = model.corner_from_fit(fitted["model"])
    converter = model.Converter(corner)
    code, law = fitted["code"], corner.decision
    fractions = fitted["fractions"]
    say(f"procedure chose code {code} on the fit of {env['run'] / 'model'}")

    dnl, missing = converter.linearity(code, RAMP_HITS)
    sndr = converter.sndr_db(code, SINE_SAMPLES)
    cycles = converter.mean_cycles(code, UNIFORM_COUNT)
    tap1, tap2, tap3 = corner.taps.at(code)
    lag1, lag2, lag3 = corner.taps.lags(code)
    thresholds = converter.thresholds(code)
    margins = converter.margins(code)
    print(f"dnl_lsb = {dnl:.4f}")
    print(f"missing_codes = {missing}")
    print(f"sndr_db = {sndr:.3f}")
    print(f"mean_cycles = {cycles:.4f}")
    print(f"code = {code}")
    print(f"tau_ns = {law.tau:.4f}")
    print(f"floor_ns = {law.floor:.4f}")
    print(f"knee_mv = {law.knee * 1e3:.4f}")
    print(f"offset_uv = {corner.offset * 1e6:.2f}")
    print(f"aperture_outp_ps = {corner.aperture[0] * 1e3:.1f}")
    print(f"aperture_outn_ps = {corner.aperture[1] * 1e3:.1f}")
    print("noise is estimated from .noise with a 500 MHz band and from kT/C")
    print(f"noise_uv = {corner.noise * 1e6:.2f}")
    print(f"ktc_uv = {converter.ktc * 1e6:.2f}")
    print(f"alpha = {converter.alpha:.5f}")
    print(f"tap1_ns = {tap1:.4f}")
    print(f"tap2_ns = {tap2:.4f}")
    print(f"tap3_ns = {tap3:.4f}")
    print(f"lag1_ps = {lag1 * 1e3:.1f}")
    print(f"lag2_ps = {lag2 * 1e3:.1f}")
    print(f"lag3_ps = {lag3 * 1e3:.1f}")
    for group, value in enumerate(thresholds, start=1):
        print(f"threshold_g{group}_fs = {value:.4f}")
    print(f"threshold_fs = {converter.threshold(code):.4f}")
    print(f"tap1_margin_ns = {margins[0]:.4f}")
    print(f"tap2_margin_ns = {margins[1]:.4f}")
    print(f"tflag_fraction = {fractions[code]:.4f}")
    print(f"crossed_reads = {fitted['crossed_reads']}")
    say("done")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ReadError, ValueError, trim.SearchError) as problem:
        sys.exit(f"model: {problem}")
