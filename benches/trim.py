#!/usr/bin/env python3
"""Trim bench on the decision core."""

import ctypes
import os
import pathlib
import re
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from siltrimsar import fitting, trim  # noqa: E402
from siltrimsar.command import environment, failed, spiceinit  # noqa: E402

UNTRIMMED = 0
UNTRIMMED_HINT = 0.15
UNTRIMMED_STEP = 0.02
# input common mode over VREF, the level at which the top plates are sampled
COMMON = 0.5
SOURCE = ("200", "2p")
# At 0.1 ns, mismatch sample 5 stopped with a timestep too small at xc.ibias
LARGEST_STEP = "0.08n"
# When a transient stops with a timestep too small, the code is started again
# from a fresh operating point with the next largest step, and the run still
# reports the stop. The stops met were at nodes resting at a rail or on a
# device at zero drain-source voltage, and a changed step moves them.
RETRY_STEPS = ("0.1n", "0.06n")
RUN_LIMIT = "200u"
WARM_UP = 4
SETTLE_NS = 4.0
PAUSES = ("interrupted", "pause requested", "condition met")
MISMATCH_DEVICE = "n.xc.xinp_xcmp_dip_xcmp_tail.nsg13_lv_nmos"
# Current tolerance of 100 pA, after the header's options. At ngspice's 1 pA
# two mismatch samples stopped with a timestep too small at xc.ibias, where
# the tail source rests at zero drain-source voltage between decisions.
OPTIONS = ".option abstol=1e-10"

WAVES = {
    "ckc": "xc.ckc",
    "strobe": "xc.strobe",
    "ck_int": "ck_int",
    "tcp": "tcp",
    "tcn": "tcn",
    "outp": "xc.outp",
    "outn": "xc.outn",
}
START = time.monotonic()


def say(text):
    print(f"trim {time.monotonic() - START:6.1f} s: {text}", flush=True)


# alpha from one MSB step of the DAC


def alpha_deck(env):
    others = [f"dp{i}" for i in range(2, 10)] + [f"dn{i}" for i in range(1, 10)]
    controls = "\n".join(f"V{name} {name} 0 0" for name in others)
    return f"""alpha of the DAC at this corner
.include {env['header']}
{OPTIONS}
.include {env['netlist']}
.include {env['stdcells']}

* decision core first, so that its mismatch draw matches the core deck
Xc top_n top_p 0 0 0 0 0 0 0 0 tcp tcn ck_int vdd 0 decision_core

Vdd vdd 0 {{vdd}}
Vref vref 0 {{vref}}

* inputs at mid-supply through the specification's 200 ohm
Vin in 0 {{vdd/2}}
Rinp in vinp 200
Rinn in vinn 200

* acquisition until 20 ns, then the P-side MSB steps at 60 ns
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

* Start Newton at the divider level. From 0 V the operating point of the
* first-cut core and DAC together failed at slow_cold, even with gmin and
* source stepping.
.nodeset v(vcm)={{0.5*vref}} v(top_p)={{0.5*vref}} v(top_n)={{0.5*vref}}

.control
print @{MISMATCH_DEVICE}[delvto]
save v(top_p) v(top_n)
tran 0.2n 110n 0 0.5n
let diff = v(top_n) - v(top_p)
meas tran before find diff at=58n
meas tran after find diff at=105n
meas tran later find diff at=110n
print before after later
.endc
.end
"""


def alpha(env):
    deck = env["run"] / "alpha.sp"
    deck.write_text(alpha_deck(env))
    log = env["run"] / "alpha.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=env["run"], stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text()
    values = {}
    for name in ("before", "after", "later"):
        found = re.findall(rf"^{name}\s*=\s*(\S+)", text, re.MULTILINE)
        if found:
            values[name] = float(found[-1])
    delvto = re.findall(rf"@{re.escape(MISMATCH_DEVICE)}\[delvto\]\s*=\s*(\S+)", text)
    problems = [line for line in text.splitlines() if failed(line) and "empty netlist" not in line]
    if done.returncode != 0 or problems or len(values) != 3 or not delvto:
        sys.exit(f"trim: the alpha run failed ({'; '.join(problems[:3]) or 'no result'}), see {log}")
    step = values["before"] - values["after"]
    drift = abs(values["later"] - values["after"])
    if drift > 1e-3 * abs(step):
        sys.exit(f"trim: the DAC step has not settled by 105 ns ({drift * 1e3:.3f} mV drift), see {log}")
    return step / (env["vref"] / 2), float(delvto[0])


# core deck and its interactive session


def core_deck(env):
    resistor, capacitor = SOURCE
    return f"""decision core with DC inputs at the top-plate level
.include {env['header']}
{OPTIONS}
.include {env['netlist']}
.include {env['stdcells']}

* decision core first, so that its mismatch draw matches the alpha deck
Xc inp inn en trim0 trim1 trim2 trim3 trim4 sel0 sel1 tcp tcn ck_int vdd 0 decision_core

.param code=0
.param b0={{code-2*floor(code/2)}} b1={{floor(code/2)-2*floor(code/4)}} b2={{floor(code/4)-2*floor(code/8)}}
.param b3={{floor(code/8)-2*floor(code/16)}} b4={{floor(code/16)}}

Vdd vdd 0 {{vdd}}

* differential level around the top-plate level, through 200 ohm and a
* top-plate sized 2 pF
Vp sp 0 {{{COMMON}*vref}}
Vn sn 0 {{{COMMON}*vref}}
Rp sp inp {resistor}
Rn sn inn {resistor}
Cp inp 0 {capacitor}
Cn inn 0 {capacitor}

* enable through a standard cell, G3 select and trim code through 1 kohm
Ven en_s 0 PWL(0 0 2n 0 2.2n {{vdd}})
XBen en en_s vdd 0 sg13g2_buf_1
Vsel1 sel1_s 0 {{vdd}}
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
    """ngspice as a shared library, driven one command at a time."""

    def __init__(self, folder, log):
        os.chdir(folder)
        self.log = open(log, "w")
        self.lines = []
        self.exited = None
        try:
            self.library = ctypes.CDLL("libngspice.so.0")
        except OSError as missing:
            raise RuntimeError(f"the ngspice shared library, installed with ngspice, is missing: {missing}")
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
        problems = [line for line in said if failed(line) and not any(b in line for b in benign)]
        if code != 0 or self.exited is not None or problems:
            self.log.flush()
            raise RuntimeError(f"ngspice failed on '{text}': {'; '.join(problems[:3]) or f'status {code}'}")
        return said

    def vector(self, name, start=0):
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info:
            raise RuntimeError(f"ngspice has no vector {name}")
        length = info.contents.v_length
        data = info.contents.v_realdata
        return [data[i] for i in range(start, length)]

    def length(self):
        info = self.library.ngGet_Vec_Info(b"time")
        return info.contents.v_length if info else 0


class Core:
    """The decision core, read one decision per oscillator period.

    Each trim code gets a fresh operating point and transient, as a trimmed
    chip would. Between codes, alterparam and reset keep the mismatch draw.
    """

    def __init__(self, env, full_scale):
        self.env = env
        self.half = env["vdd"] / 2
        self.full_scale = full_scale
        self.code = None
        self.step = LARGEST_STEP
        self.retries = 0
        self.level = 0.0
        self.records = {}
        self.bands = {}
        self.periods = 0
        self.settled = float("inf")
        deck = env["run"] / "core.sp"
        deck.write_text(core_deck(env))
        self.spice = Ngspice(env["run"], env["run"] / "core.log")
        self.spice.command(f"source {deck.name}")
        self.delvto = self.read_delvto()

    def read_delvto(self):
        said = self.spice.command(f"print @{MISMATCH_DEVICE}[delvto]")
        found = [re.search(r"=\s*(\S+)", line) for line in said if "delvto" in line]
        found = [float(match.group(1)) for match in found if match]
        if not found:
            raise RuntimeError("the core deck printed no delvto")
        return found[0]

    def start(self, code):
        if self.code is not None:
            self.spice.command(f"alterparam code = {code}")
            self.reset(code)
        self.code = code
        self.step = LARGEST_STEP
        self.retries = 0
        try:
            self.launch(quick=True)
        except RuntimeError as problem:
            say(f"code {code:2d}: source stepping alone found no operating point ({problem}), trying the default")
            self.spice.command("destroy all")
            self.spice.command("reset")
            self.launch(quick=False)
        self.warm_up()

    def warm_up(self):
        while True:
            try:
                for _ in range(WARM_UP):
                    self.next()
                return
            except RuntimeError as problem:
                self.recover(problem)

    def recover(self, problem):
        """Start the present code again after a stopped transient."""
        if "too small" not in str(problem) or self.retries >= len(RETRY_STEPS):
            raise problem
        self.step = RETRY_STEPS[self.retries]
        self.retries += 1
        say(f"code {self.code:2d}: {problem}; starting this code again with a largest step of {self.step}")
        self.reset(self.code)
        self.launch(quick=True)

    def reset(self, code):
        """Drop the last transient and rebuild the circuit, keeping its mismatch draw."""
        self.spice.command("destroy all")
        self.spice.command("reset")
        if self.read_delvto() != self.delvto:
            raise RuntimeError(f"reset for code {code} drew a different chip")

    def launch(self, quick):
        # Source stepping alone finds the core's operating point in a tenth
        # of the time; the default path tries Newton and gmin stepping first,
        # which both fail on the bias reference. The option lasts until reset.
        if quick:
            self.spice.command("option noopiter gminsteps=0")
        self.apply_level()
        self.spice.command("delete all")
        self.spice.command(f"stop when v(ck_int) < {self.half}")
        self.spice.command("save " + " ".join(f"v({node})" for node in WAVES.values()))
        self.spice.command(f"tran 0.1n {RUN_LIMIT} 0 {self.step}", benign=PAUSES)
        self.mark = 0
        self.pause_at_read()

    def pause_at_read(self):
        # Pause on the first time point past a rising ck_int edge. The
        # 'delete all' also drops the save list, which the running
        # transient has already taken.
        self.spice.command("delete all")
        self.spice.command(f"stop when v(ck_int) > {self.half}")
        self.spice.command("resume", benign=PAUSES)

    def next(self):
        self.spice.command("delete all")
        self.spice.command(f"stop when v(ck_int) < {self.half}")
        self.spice.command("resume", benign=PAUSES)
        self.pause_at_read()
        length = self.spice.length()
        start = max(0, self.mark - 2)
        times = self.spice.vector("time", start)
        waves = {name: self.spice.vector(node, start) for name, node in WAVES.items()}
        self.mark = length
        self.periods += 1
        self.last = trim.decision([t * 1e9 for t in times], waves, self.half)
        return self.last

    def apply_level(self):
        vcm = COMMON * self.env["vref"]
        offset = self.level * self.full_scale / 2
        self.spice.command(f"alter vp dc = {vcm + offset:.9f}")
        self.spice.command(f"alter vn dc = {vcm - offset:.9f}")

    def decide(self, code, level):
        changed = None
        if code != self.code:
            say(f"code {code:2d}: new operating point, {WARM_UP + 1} periods before the first read")
            self.level = level
            self.start(code)
        elif level != self.level:
            self.level = level
            self.apply_level()
            changed = self.last.read
        reads = []
        while trim.settle([r.digit for r in reads]) is None:
            try:
                reads.append(self.next())
            except RuntimeError as problem:
                # the reads of the stopped transient are dropped, and the
                # restarted one settles its level in the warm-up
                self.recover(problem)
                self.warm_up()
                reads, changed = [], None

        # The level changes at a read, and the input's 0.4 ns pole must
        # settle before the next decision starts.
        if changed is not None:
            self.settled = min(self.settled, reads[0].start - changed)
            if self.settled < SETTLE_NS:
                raise RuntimeError(f"a level settled for only {self.settled:.2f} ns before its decision")
        value = trim.settle([r.digit for r in reads])
        self.records.setdefault((code, round(level, 9)), []).extend(reads)
        times = " ".join("unresolved" if r.decided is None else f"{r.decided:.3f}" for r in reads)
        say(f"code {code:2d} level {level:+8.4f} FS: digits {' '.join(f'{r.digit:+d}' for r in reads)} "
            f"settle {value:+d}, decided at {times} ns, strobe at {reads[-1].strobe:.3f} ns")
        return value

    def strobe(self, code):
        strobes = [read.strobe for (other, _), reads in self.records.items() if other == code for read in reads]
        return sum(strobes) / len(strobes) if strobes else None

    def predict(self, code, side, centre):
        """Expected band edge at a code.

        Once other codes have full bands, their half-widths and strobe delays
        set it. Before that, the decision times at this code give the level
        where they meet the strobe plus the time comparators' aperture.
        """
        strobe = self.strobe(code)
        if strobe is None:
            return None
        measured = {other: (band.half_width, self.strobe(other)) for other, band in self.bands.items() if other != code}
        if measured:
            width = trim.half_width_from_strobes(measured, strobe)
            return None if width is None else centre + side * width
        points, decided, undecided = [], [], []
        for (other, level), reads in self.records.items():
            for read in reads:
                if read.decided is not None:
                    (decided if read.digit else undecided).append(read.decided - read.strobe)
            times = [read.decided for read in reads if read.decided is not None]
            if other == code and times:
                points.append((level, sum(times) / len(times)))
        deadline = strobe + trim.aperture(decided, undecided)
        return trim.predict_edge(points, centre, side, deadline)


def quarter_times(core, procedure, code):
    """Strobe delay, which is tap3 through the G3 select, and the decision time at 1/4 of FS.

    The decision time is the mean over both sides of the band's centre. Levels
    already read within two resolution steps of 1/4 are used as they are,
    which moves the decision time by about 0.3%.
    """
    centre = procedure.bands[code].centre
    search = procedure.search(code)
    times = []
    for side in (-1, 1):
        wanted = centre + side * trim.TARGET
        near = [level for (other, level) in core.records
                if other == code and abs(level - wanted) <= 2 * trim.RESOLUTION]
        level = min(near, key=lambda other: abs(other - wanted)) if near else wanted
        search.probe(level)
        reads = core.records[(code, round(level, 9))]
        decided = [r.decided for r in reads if r.decided is not None]
        if not decided:
            raise RuntimeError(f"the comparator never decided at {level:+.4f} FS, code {code}")
        times.append(sum(decided) / len(decided))
    strobes = [r.strobe for (other, _), reads in core.records.items() if other == code for r in reads]
    strobe = sum(strobes) / len(strobes)
    decision = sum(times) / len(times)
    return strobe, decision


def main():
    env = environment("trim")
    spiceinit(env)
    say(f"corner {env['corner']}, seed {env['seed'] or 'none'}, vdd {env['vdd']} V, vref {env['vref']} V")

    fitted = fitting.model_fit(env["run"], say)
    say(f"the model's procedure chose code {fitted['code']}, threshold {fitted['thresholds'][fitted['code']]:.4f} FS")

    attenuation, delvto_alpha = alpha(env)
    full_scale = attenuation * env["vref"] / 512
    say(f"alpha {attenuation:.4f}, last-stage full scale at the comparator {full_scale * 1e3:.4f} mV")

    core = Core(env, full_scale)
    core.start(UNTRIMMED)
    print(f"core_delvto_mv = {delvto_alpha * 1e3:.4f}")
    print(f"core_delvto_mv = {core.delvto * 1e3:.4f}")
    if core.delvto != delvto_alpha:
        sys.exit(f"trim: the alpha and core decks drew different chips ({delvto_alpha} V against {core.delvto} V)")
    say(f"core running, {core.periods} periods after enable")

    procedure = trim.Trim(core.decide, predict=core.predict)
    core.bands = procedure.bands
    untrimmed = procedure.measure(UNTRIMMED, UNTRIMMED_HINT, UNTRIMMED_STEP)
    say(f"code {UNTRIMMED}: band {untrimmed.lower_edge:+.4f} to {untrimmed.upper_edge:+.4f} FS, "
        f"half-width {untrimmed.half_width:.4f}")

    code = fitted["code"]
    modelled = fitted["thresholds"]
    for other in (code, code - 1, code + 1):
        if 0 <= other <= 31:
            procedure.measure(other, half_width=modelled[other])
    strobe, decision = quarter_times(core, procedure, code)

    shown = [other for other in (code - 1, code, code + 1) if other in procedure.bands]
    resolution = max(procedure.bands[other].resolution for other in shown + [UNTRIMMED])
    for other in shown:
        band = procedure.bands[other]
        say(f"code {other:2d}: band {band.lower_edge:+.4f} to {band.upper_edge:+.4f} FS, "
            f"half-width {band.half_width:.4f}")
    error = 100 * (modelled[code] - procedure.bands[code].half_width) / procedure.bands[code].half_width
    print(f"alpha = {attenuation:.4f}")
    print(f"trim_code = {code}")
    print(f"model_threshold_fs = {modelled[code]:.4f}")
    print(f"core_threshold_fs = {procedure.bands[code].half_width:.4f}")
    print(f"model_error_pct = {abs(error):.2f}")
    print(f"signed_model_error_pct = {error:.2f}")
    for other in shown:
        print(f"threshold_fs = {procedure.bands[other].half_width:.4f}")
    print(f"threshold_resolution_fs = {resolution:.4f}")
    print(f"untrimmed_fs = {untrimmed.half_width:.4f}")
    print(f"offset_fs = {untrimmed.centre:.4f}")
    print(f"strobe_ns = {strobe:.3f}")
    print(f"decision_quarter_ns = {decision:.3f}")
    print(f"tap3_over_decision = {strobe / decision:.4f}")
    say(f"done after {core.periods} periods, every level settled for {core.settled:.2f} ns or more")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, trim.SearchError, ValueError) as problem:
        sys.exit(f"trim: {problem}")
