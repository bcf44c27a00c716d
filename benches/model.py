#!/usr/bin/env python3
"""Model bench on the converter's blocks."""

import ctypes
import dataclasses
import json
import math
import os
import pathlib
import re
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from siltrimsar import characterise, model, procedure, trim  # noqa: E402
from siltrimsar.characterise import ReadError  # noqa: E402
from siltrimsar.command import environment, failed, spiceinit  # noqa: E402

# Current tolerance of 100 pA after the header's options, as the trim bench
# found: at 1 pA the tail source at zero drain-source voltage between
# decisions stopped transients with a timestep too small at ibias.
OPTIONS = ".option abstol=1e-10"
PAUSES = ("interrupted", "pause requested", "condition met")

# core runs
TAP_CODES = (0, 8, 16, 24, 31)
SWEEP_CODE = 16
SWEEP_OCTAVES = 14
RECENTRE = 8
WARM_LEVEL = 1 / 1024
WARM_UP = 8
NEAREST = 1 / 4096
EDGE_WIDEN = 4
CONDITION = 1 / 64
EDGE_STEPS = 5
# A transient that stops with a timestep too small starts its code again
# with the next largest step. The trim bench met such stops at 0.1 ns in a
# mismatch sample.
LARGEST_STEPS = ("0.1n", "0.08n", "0.06n")
RUN_LIMIT = "100u"
SOURCE = ("200", "2p")
WAVES = {
    "ckc": "xc.ckc",
    "strobe": "xc.strobe",
    "ck_int": "ck_int",
    "tcp": "tcp",
    "tcn": "tcn",
    "outp": "xc.outp",
    "outn": "xc.outn",
}

# model runs
RAMP_HITS = 32
SINE_SAMPLES = 4096
UNIFORM_COUNT = 8192
TRIM_COUNT = 4096
START = time.monotonic()


def say(text):
    print(f"model {time.monotonic() - START:6.1f} s: {text}", flush=True)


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


# decision core through the shared library


class VectorInfo(ctypes.Structure):
    _fields_ = [
        ("v_name", ctypes.c_char_p),
        ("v_type", ctypes.c_int),
        ("v_flags", ctypes.c_short),
        ("v_realdata", ctypes.POINTER(ctypes.c_double)),
        ("v_compdata", ctypes.c_void_p),
        ("v_length", ctypes.c_int),
    ]


OUTPUT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class Ngspice:
    def __init__(self, folder, log):
        os.chdir(folder)
        self.log = open(log, "w")
        self.lines = []
        self.exited = None
        try:
            self.library = ctypes.CDLL("libngspice.so.0")
        except OSError as missing:
            raise RuntimeError(f"the ngspice shared library is missing: {missing}")
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        self.output = OUTPUT(self.receive)
        self.status = OUTPUT(lambda text, ident, user: 0)
        self.exit = EXIT(self.quit)
        self.library.ngSpice_Init(self.output, self.status, self.exit, None, None, None, None)

    def receive(self, text, ident, user):
        line = text.decode(errors="replace")
        self.lines.append(line)
        self.log.write(line + "\n")
        return 0

    def quit(self, status, unload, leave, ident, user):
        self.exited = status
        return 0

    def command(self, text, benign=()):
        first = len(self.lines)
        self.log.write(f"> {text}\n")
        code = self.library.ngSpice_Command(text.encode())
        said = self.lines[first:]
        problems = [line for line in said if failed(line) and not any(word in line for word in benign)]
        if code != 0 or self.exited is not None or problems:
            self.log.flush()
            raise RuntimeError(f"ngspice failed on '{text}': {'; '.join(problems[:3]) or f'status {code}'}")
        return said

    def vector(self, name, start=0):
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info:
            raise RuntimeError(f"ngspice has no vector {name}")
        data = info.contents.v_realdata
        return [data[i] for i in range(start, info.contents.v_length)]

    def length(self):
        info = self.library.ngGet_Vec_Info(b"time")
        return info.contents.v_length if info else 0


def core_deck(env):
    resistor, capacitor = SOURCE
    return f"""Decision core with its input stepped between periods
.include {env['header']}
{OPTIONS}
.include {env['netlist']}
.include {env['stdcells']}

* decision core first, so that a seed draws the same core as in the DAC deck
Xc inp inn en trim0 trim1 trim2 trim3 trim4 sel0 sel1 tcp tcn ck_int vdd 0 decision_core

.param code=0
.param b0={{code-2*floor(code/2)}} b1={{floor(code/2)-2*floor(code/4)}} b2={{floor(code/4)-2*floor(code/8)}}
.param b3={{floor(code/8)-2*floor(code/16)}} b4={{floor(code/16)}}

Vdd vdd 0 {{vdd}}

* residue around the top-plate level through 200 ohm and a top-plate sized 2 pF
Vp sp 0 {{0.5*vref}}
Vn sn 0 {{0.5*vref}}
Rp sp inp {resistor}
Rn sn inn {resistor}
Cp inp 0 {capacitor}
Cn inn 0 {capacitor}

* enable through a standard cell, select and trim code through 1 kohm
Ven en_s 0 PWL(0 0 2n 0 2.2n {{vdd}})
XBen en en_s vdd 0 sg13g2_buf_1
Vsel1 sel1_s 0 0
Rsel1 sel1_s sel1 1k
Vsel0 sel0_s 0 0
Rsel0 sel0_s sel0 1k
Vt0 t0_s 0 {{vdd*b0}}
Rt0 t0_s trim0 1k
Vt1 t1_s 0 {{vdd*b1}}
Rt1 t1_s trim1 1k
Vt2 t2_s 0 {{vdd*b2}}
Rt2 t2_s trim2 1k
Vt3 t3_s 0 {{vdd*b3}}
Rt3 t3_s trim3 1k
Vt4 t4_s 0 {{vdd*b4}}
Rt4 t4_s trim4 1k

* logic inputs as loads
XLp tcp_o tcp vdd 0 sg13g2_buf_1
XLn tcn_o tcn vdd 0 sg13g2_buf_1
XLk ck_o ck_int vdd 0 sg13g2_buf_1
.end
"""


class Core:
    """The decision core read one period at a time.

    The input level and the strobe select change at each read, just after
    ck_int rises, which is where the logic moves the DAC and sel.
    """

    def __init__(self, env):
        self.env = env
        self.half = env["vdd"] / 2
        self.code = None
        self.mark = 0
        self.restarts = 0
        self.reads = []
        deck = env["run"] / "core.sp"
        deck.write_text(core_deck(env))
        self.spice = Ngspice(env["run"], env["run"] / "core.log")
        self.spice.command(f"source {deck.name}")

    def start(self, code, level, late):
        """Fresh operating point and transient at a code, paused at the first read."""
        for step in LARGEST_STEPS:
            try:
                self.launch(code, level, late, step)
                return self.next(level, late)
            except RuntimeError as problem:
                if "too small" not in str(problem) or step == LARGEST_STEPS[-1]:
                    raise
                self.restarts += 1
                say(f"code {code}: {problem}; starting the code again with a largest step after {step}")
                self.code = None

    def launch(self, code, level, late, step):
        if self.code is not None or self.mark:
            self.spice.command("destroy all")
        self.spice.command(f"alterparam code = {code}")
        self.spice.command("reset")
        self.code = code

        # Source stepping alone finds the core's operating point quickly;
        # Newton and gmin stepping both fail on the bias reference.
        self.spice.command("option noopiter gminsteps=0")
        self.apply(level, late)
        self.spice.command("delete all")
        self.spice.command(f"stop when v(xc.ckc) > {self.half}")
        self.spice.command("save " + " ".join(f"v({node})" for node in WAVES.values()))
        self.spice.command(f"tran 0.1n {RUN_LIMIT} 0 {step}", benign=PAUSES)
        self.mark = 0
        self.pause(rising=False)

    def pause(self, rising):
        self.spice.command("delete all")
        self.spice.command(f"stop when v(xc.ckc) {'>' if rising else '<'} {self.half}")
        self.spice.command("resume", benign=PAUSES)

    def apply(self, level, late):
        common = 0.5 * self.env["vref"]
        self.spice.command(f"alter vp dc = {common + level / 2:.12g}")
        self.spice.command(f"alter vn dc = {common - level / 2:.12g}")
        self.spice.command(f"alter vsel1 dc = {self.env['vdd'] if late else 0}")

    def next(self, level, late):
        """Set the level and select of the next period, run it to its ckc fall and read it.

        The level and select change at ckc's fall, a little after the logic
        would move them at ck_int, so a decision can be timed until ckc falls.
        """
        self.apply(level, late)
        self.pause(rising=True)
        self.pause(rising=False)
        start = max(0, self.mark - 2)
        times = [t * 1e9 for t in self.spice.vector("time", start)]
        waves = {name: self.spice.vector(node, start) for name, node in WAVES.items()}
        self.mark = self.spice.length()
        read = characterise.read_period(times, waves, self.half)
        self.reads.append(read)
        return read


def sweep(core, scale, centre=0.0):
    """Decision times at SWEEP_CODE over log-spaced levels of both signs about centre, G3 select.

    The ring runs WARM_UP periods first, so that the slow drift of the
    decision time after enable has settled before the law is read. Levels
    are returned relative to centre.
    """
    levels = [sign * scale * 2.0 ** -octave for octave in range(SWEEP_OCTAVES + 1) for sign in (1, -1)]
    core.start(SWEEP_CODE, centre + WARM_LEVEL * scale, late=True)
    for period in range(WARM_UP):
        core.next(centre + (-1) ** period * WARM_LEVEL * scale, late=True)
    reads = []
    for level in levels:
        read = core.next(centre + level, late=True)
        reads.append((level, read))
        show(centre + level, read)
    return reads


def fit_centred(core, scale):
    """Fit the law, and sweep again about the offset where it exceeds a few of the smallest levels.

    A sample's own offset can reach several mV, and then every small level
    of a sweep about zero decides on one side, which leaves the offset to a
    long extrapolation.
    """
    reads = sweep(core, scale)
    law, offset, rms = fit(reads, scale)
    if abs(offset) > RECENTRE * scale * 2.0 ** -SWEEP_OCTAVES:
        say(f"offset {offset * 1e6:+.1f} uV, sweeping again about it")
        centre = -offset
        reads = sweep(core, scale, centre)
        law, residual, rms = fit(reads, scale)
        offset += residual
    return law, offset, rms, reads


def show(level, read, label="level"):
    shown = "unresolved" if read.decided is None else f"{read.decided:.3f} ns"
    crossed = ", read on the losing side" if read.crossed else ""
    say(f"{label} {level * 1e3:+10.5f} mV: side {read.side:+d}, digit {read.digit:+d}, decided {shown}, "
        f"strobe {read.strobe:.3f} ns{crossed}")


def fit(reads, scale):
    """Floor at full scale, the slower sign, and the log law below it."""
    full = [read.decided for level, read in reads if abs(level) >= 0.999 * scale]
    if len(full) != 2 or None in full:
        raise RuntimeError("the full-scale inputs of both signs did not both decide")
    decided = [(level, read.decided) for level, read in reads if read.decided is not None]
    return characterise.fit_decision_time([level for level, _ in decided], [t for _, t in decided], max(full))


def edges(core, scale, law, offset, strobe):
    """Both edges of the G3 band at SWEEP_CODE, as the time after the strobe that each side is still read.

    Every level tried follows a period decided plainly on the other side, so
    that a time comparator still holding its last value reads as missed.
    The bracket starts an octave either side of where the law meets the
    strobe, widens by octaves until it holds the edge, and is bisected.
    """
    apertures = []
    for side in (1, -1):
        name = "outp" if side > 0 else "outn"

        def probe(size):
            core.next(-side * CONDITION * scale - offset, late=True)
            level = side * size - offset
            read = core.next(level, late=True)
            show(level, read, "edge level")
            if read.side != side:
                raise RuntimeError(f"the level {level * 1e3:+.5f} mV was decided on the other side, "
                                   "so the offset fit is off")
            return read.digit == side

        # bracket the edge, then bisect it
        guess = min(law.level_at(strobe), scale / 2)
        low, high = guess / 2, guess * 2
        widenings = 0
        while not probe(high):
            if high >= scale:
                raise RuntimeError(f"the {name} decisions are missed even at full scale")
            low, high = high, min(high * 4, scale)
            widenings += 1
            if widenings > EDGE_WIDEN:
                raise RuntimeError(f"the {name} decisions are still missed at {low * 1e3:.4f} mV")
        if widenings == 0:
            while probe(low):
                low, high = low / 4, low
                widenings += 1
                if widenings > EDGE_WIDEN:
                    raise RuntimeError(f"the {name} decisions are still read at {high * 1e3:.4f} mV")
        for _ in range(EDGE_STEPS):
            middle = math.sqrt(low * high)
            if probe(middle):
                high = middle
            else:
                low = middle
        edge = math.sqrt(low * high)
        apertures.append(law(edge) - strobe)
        say(f"{name} edge {edge * 1e3:.4f} mV within {100 * (high / low - 1):.1f}%, "
            f"read until {apertures[-1] * 1e3:+.1f} ps after the strobe")
    return tuple(apertures)


def taps(core, scale, law, offset, apertures):
    """Strobe delays and decisions at each code, read as a conversion would use them.

    Each code starts the ring afresh and runs one conversion's periods: the
    start-up period, four with the G1 select (periods 2 to 5) and six with
    the G3 select. tap1 and the G1 decisions come from periods 2 to 5, tap3
    and the G3 decisions from periods 8 to 11, where G3 decides, because
    strobes and decisions drift by tens of ps over the first periods after
    enable. The levels are chosen to decide near the strobe, as at a band
    edge.
    """
    # Levels stay NEAREST of full scale or more from the offset, where an
    # offset error of tens of uV moves both sides' decision times by little.
    def near(strobe, side):
        size = min(max(law.level_at(strobe + apertures[side < 0]), NEAREST * scale), scale)
        return side * size - offset

    found = {}
    for code in TAP_CODES:
        first = core.start(code, WARM_LEVEL * scale, late=False)
        early, late = [], []
        guess = first.strobe
        for period in range(2, 12):
            side = 1 if period % 2 else -1
            if period == 8:
                guess = sum(read.strobe for _, read in late) / len(late)
                late = []
            level = near(guess, side)
            read = core.next(level, late=period >= 6)
            (early if period <= 5 else late).append((level, read))
        found[code] = (early, late)
        crossed = sum(1 for _, read in early + late if read.crossed)
        say(f"code {code:2d}: strobes " + " ".join(f"{read.strobe:.3f}" for _, read in early + late)
            + ", decisions " + " ".join("unresolved" if read.decided is None else f"{read.decided:.3f}"
                                        for _, read in early + late)
            + (f", {crossed} read on the losing side" if crossed else ""))
    return found


def timing(found, law, offset, base):
    """Taps and the comparator's lag over the law at each code."""
    codes = tuple(sorted(found))
    columns = {name: [] for name in ("tap1", "tap3", "lag1", "lag3")}
    for code in codes:
        for group, reads in zip((1, 3), found[code]):
            decided = [(level, read) for level, read in reads if read.decided is not None]
            if {read.side for _, read in decided} != {1, -1}:
                raise RuntimeError(f"the G{group} periods at code {code} decided on one side only")
            lag = sum(read.decided - law(level + offset) for level, read in decided) / len(decided)
            columns[f"tap{group}"].append(sum(read.strobe for _, read in reads) / len(reads))
            columns[f"lag{group}"].append(lag)
        say(f"code {code:2d}: tap1 {columns['tap1'][-1]:.3f} ns, tap3 {columns['tap3'][-1]:.3f} ns, "
            f"decisions {columns['lag1'][-1] * 1e3:+.0f} ps and {columns['lag3'][-1] * 1e3:+.0f} ps from the law "
            "in the G1 and G3 periods")
    return model.Taps(codes, *(tuple(columns[name]) for name in ("tap1", "tap3", "lag1", "lag3")), base=base)


def main():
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
    core = Core(env)
    law, offset, rms, reads = fit_centred(core, scale)
    say(f"fit at code {SWEEP_CODE}: floor {law.floor:.3f} ns, tau {law.tau:.3f} ns, knee {law.knee * 1e3:.2f} mV, "
        f"offset {offset * 1e6:+.1f} uV, residual {rms * 1e3:.1f} ps rms")
    strobe = sum(read.strobe for _, read in reads) / len(reads)
    apertures = edges(core, scale, law, offset, strobe)
    found = taps(core, scale, law, offset, apertures)
    base = characterise.ringosc_base(ROOT / "cells" / "ringosc.py")
    corner = model.Corner(vref=env["vref"], temp=env["temp"], units=units, parasitic=extra, noise=noise_rms,
                          offset=offset, decision=law, aperture=apertures,
                          taps=timing(found, law, offset, base))

    # model: trim, then the rows at the chosen code
    converter = model.Converter(corner)
    search = procedure.Trim(lambda code: converter.flags(code, TRIM_COUNT))
    code = search.choose()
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
           "taps_ns": [list(corner.taps.at(other)) for other in range(32)],
           "model": dataclasses.asdict(corner)}
    (env["run"] / "fit.json").write_text(json.dumps(fitted, indent=1) + "\n")
    say(f"wrote {env['run'] / 'fit.json'}")
    if "--fit-only" in sys.argv[1:]:
        print(f"code = {code}")
        print(f"threshold_fs = {converter.threshold(code):.4f}")
        return

    dnl, missing = converter.linearity(code, RAMP_HITS)
    sndr = converter.sndr_db(code, SINE_SAMPLES)
    cycles = converter.mean_cycles(code, UNIFORM_COUNT)
    tap1, tap3 = corner.taps.at(code)
    lag1, lag3 = corner.taps.lags(code)
    print(f"dnl_lsb = {dnl:.4f}")
    print(f"missing_codes = {missing}")
    print(f"sndr_db = {sndr:.3f}")
    print(f"mean_cycles = {cycles:.4f}")
    print(f"code = {code}")
    print(f"tau_ns = {law.tau:.4f}")
    print(f"floor_ns = {law.floor:.4f}")
    print(f"knee_mv = {law.knee * 1e3:.4f}")
    print(f"offset_uv = {offset * 1e6:.2f}")
    print(f"aperture_outp_ps = {apertures[0] * 1e3:.1f}")
    print(f"aperture_outn_ps = {apertures[1] * 1e3:.1f}")
    print("noise is estimated from .noise with a 500 MHz band and from kT/C")
    print(f"noise_uv = {noise_rms * 1e6:.2f}")
    print(f"ktc_uv = {converter.ktc * 1e6:.2f}")
    print(f"alpha = {converter.alpha:.5f}")
    print(f"tap1_ns = {tap1:.4f}")
    print(f"tap3_ns = {tap3:.4f}")
    print(f"lag1_ps = {lag1 * 1e3:.1f}")
    print(f"lag3_ps = {lag3 * 1e3:.1f}")
    print(f"threshold_fs = {converter.threshold(code):.4f}")
    print(f"tflag_fraction = {search.fractions[code]:.4f}")
    crossed = sum(1 for read in core.reads if read.crossed)
    print(f"crossed_reads = {crossed}")
    say(f"done, {len(core.reads)} periods read, {crossed} of them on the losing side, {core.restarts} restarts")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ReadError, ValueError, trim.SearchError) as problem:
        sys.exit(f"model: {problem}")
