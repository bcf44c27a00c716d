"""The decision core run as in a conversion, through ngspice's shared library.

The model and trim benches both read the core here: a fresh operating point
at each run, the ring enabled, and the periods of one conversion with the
select that the logic sets in each (G1 in periods 2 to 5, G2 in 6 to 8, G3
in 9 to 11). Each period's input level is set at the fall of ckc before it,
a little after the logic would move the DAC at ck_int, so a decision can
be timed until ckc falls.
"""

import ctypes
import os

from siltrimsar import characterise, trim
from siltrimsar.command import failed

# Current tolerance of 100 pA after the header's options: at 1 pA the tail
# source at zero drain-source voltage between decisions stopped transients
# with a timestep too small at ibias.
OPTIONS = ".option abstol=1e-10"
PAUSES = ("interrupted", "pause requested", "condition met")
# A run that stops with a timestep too small starts again with the next
# largest step. Such stops were met at 0.1 ns in a mismatch sample, at nodes
# resting at a rail or on a device at zero drain-source voltage.
LARGEST_STEPS = ("0.1n", "0.08n", "0.06n")
RUN_LIMIT = "100u"
SOURCE = ("200", "2p")
# the input's pole of 200 ohm and 2 pF must settle before a decision starts
SETTLE_NS = 4.0
MISMATCH_DEVICE = "n.xc.xinp_xcmp_dip_xcmp_tail.nsg13_lv_nmos"
WAVES = {
    "ckc": "xc.ckc",
    "strobe": "xc.strobe",
    "ck_int": "ck_int",
    "tcp": "tcp",
    "tcn": "tcn",
    "outp": "xc.outp",
    "outn": "xc.outn",
}


def deck(env):
    resistor, capacitor = SOURCE
    return f"""Decision core with its input and select stepped between periods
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


def select(period):
    """sel1 and sel0 that the logic sets for a period's stage; the G3 select stays on past period 11."""
    if period >= trim.G3_PERIODS[0]:
        return 1, 0
    if period in trim.G2_PERIODS:
        return 0, 1
    return 0, 0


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


class Core:
    """The decision core read one period at a time; levels are differential volts at the comparator."""

    def __init__(self, env, say=print):
        self.env = env
        self.say = say
        self.half = env["vdd"] / 2
        self.mark = 0
        self.started = False
        self.restarts = 0
        self.runs = 0
        self.reads = []
        self.resolutions = []
        self.settled = float("inf")
        self.applied = 0.0
        path = env["run"] / "core.sp"
        path.write_text(deck(env))
        self.spice = Ngspice(env["run"], env["run"] / "core.log")
        self.spice.command(f"source {path.name}")
        self.delvto = self.read_delvto()

    def read_delvto(self):
        said = self.spice.command(f"print @{MISMATCH_DEVICE}[delvto]")
        found = [line.split("=", 1)[1].split()[0] for line in said if "delvto" in line and "=" in line]
        if not found:
            raise RuntimeError("the core deck printed no delvto")
        return float(found[0])

    def launch(self, code, level, step):
        """Fresh operating point and transient at a code, paused at the fall of ckc in period 1.

        Source stepping alone finds the core's operating point in a tenth of
        the time; ngspice's default path tries Newton and gmin stepping
        first, which both fail on the bias reference. Where source stepping
        alone finds none, or meets a singular matrix on the way, the default
        path is tried. The option lasts until the next reset.
        """
        try:
            self.operate(code, level, step, quick=True)
        except RuntimeError as problem:
            if "operating point" not in str(problem) and "singular matrix" not in str(problem):
                raise
            self.say(f"code {code}: source stepping alone found no operating point ({problem}), "
                     "trying ngspice's default path")
            self.operate(code, level, step, quick=False)
        self.mark = 0
        self.pause(rising=False)

    def operate(self, code, level, step, quick):
        if self.started:
            self.spice.command("destroy all")
        self.spice.command(f"alterparam code = {code}")
        self.spice.command("reset")
        self.started = True
        if self.read_delvto() != self.delvto:
            raise RuntimeError(f"the reset for code {code} drew a different chip")
        if quick:
            self.spice.command("option noopiter gminsteps=0")
        self.apply(level, 1)
        self.spice.command("delete all")
        self.spice.command(f"stop when v(xc.ckc) > {self.half}")
        self.spice.command("save " + " ".join(f"v({node})" for node in WAVES.values()))
        self.spice.command(f"tran 0.1n {RUN_LIMIT} 0 {step}", benign=PAUSES)

    def pause(self, rising):
        self.spice.command("delete all")
        self.spice.command(f"stop when v(xc.ckc) {'>' if rising else '<'} {self.half}")
        self.spice.command("resume", benign=PAUSES)

    def apply(self, level, period):
        common = 0.5 * self.env["vref"]
        high, low = select(period)
        self.spice.command(f"alter vp dc = {common + level / 2:.12g}")
        self.spice.command(f"alter vn dc = {common - level / 2:.12g}")
        self.spice.command(f"alter vsel1 dc = {self.env['vdd'] * high}")
        self.spice.command(f"alter vsel0 dc = {self.env['vdd'] * low}")
        length = self.spice.length()
        self.applied = self.spice.vector("time", length - 1)[0] * 1e9 if length else 0.0

    def next(self, level, period):
        """Set a period's level and select at the fall of ckc before it, and read the period at its own fall."""
        self.apply(level, period)
        self.pause(rising=True)
        self.pause(rising=False)
        start = max(0, self.mark - 2)
        times = [t * 1e9 for t in self.spice.vector("time", start)]
        waves = {name: self.spice.vector(node, start) for name, node in WAVES.items()}
        self.mark = self.spice.length()
        read = characterise.read_period(times, waves, self.half)
        self.settled = min(self.settled, read.start - self.applied)
        if self.settled < SETTLE_NS:
            raise RuntimeError(f"a level settled for only {self.settled:.2f} ns before its decision")
        self.reads.append(read)
        self.resolutions.append(characterise.read_resolution(times, waves, self.env["vdd"]))
        return read

    def convert(self, code, level_of, take=None, periods=trim.PERIODS):
        """One conversion's periods from a fresh start: level_of(period) sets each, take gets each read.

        Returns (period, level, read) for periods 2 on. A run stopped by a
        timestep too small starts again with the next largest step; the reads
        already taken stand, as each is a whole period. So does a run whose
        period cannot be read: after a transient interrupted without
        convergence, ngspice can start the analysis again on resume, and the
        period's record then holds no whole period.
        """
        for step in LARGEST_STEPS:
            try:
                self.launch(code, level_of(1), step)
                found = []
                for period in range(2, periods + 1):
                    level = level_of(period)
                    read = self.next(level, period)
                    found.append((period, level, read))
                    if take is not None:
                        take(period, level, read)
                self.runs += 1
                return found
            except (RuntimeError, characterise.ReadError) as problem:
                again = isinstance(problem, characterise.ReadError) or "too small" in str(problem)
                if not again or step == LARGEST_STEPS[-1]:
                    raise
                self.restarts += 1
                self.say(f"code {code}: {problem}; starting the run again with a largest step after {step}")
        raise AssertionError("unreachable")
