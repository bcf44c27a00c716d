"""Block figures for the model, read from simulations."""

import math
import pathlib
import re
from dataclasses import dataclass

from siltrimsar import trim
from siltrimsar.measure import crossings, value_at
from siltrimsar.model import DecisionTime, GROUP_UNITS, SIDES

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class ReadError(ValueError):
    pass


def figures(text, names):
    """Last value printed as 'name = number' for each name; every name must be there."""
    found = {}
    for name in names:
        values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if not values:
            raise ReadError(f"no line '{name} = number' in the log")
        try:
            value = float(values[-1])
        except ValueError:
            raise ReadError(f"{name} = {values[-1]} is not a number") from None
        if not math.isfinite(value):
            raise ReadError(f"{name} = {values[-1]} is not finite")
        found[name] = value
    return found


def spice_value(text):
    """A SPICE number with its scale suffix (1.7u, 40f, 2meg)."""
    match = re.fullmatch(rf"({NUMBER})(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise ReadError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def expand(path, depth=0):
    """Text of a netlist with its .include lines spliced in."""
    path = pathlib.Path(path)
    if depth > 8:
        raise ReadError(f"includes nest too deep at {path}")
    try:
        text = path.read_text()
    except OSError as problem:
        raise ReadError(f"cannot read the netlist {path}: {problem.strerror}") from None
    lines = []
    for line in text.splitlines():
        words = line.split(None, 1)
        if words and words[0].lower() == ".include":
            if len(words) < 2:
                raise ReadError(f"an .include in {path} names no file")
            lines.append(expand(path.parent / words[1].strip().strip("'\""), depth + 1))
        else:
            lines.append(line)
    return "\n".join(lines)


def subcircuit(netlist, name):
    """Lines of one subcircuit, with continuation lines joined."""
    joined = []
    for line in netlist.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    body, inside = [], False
    for line in joined:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            if inside or body:
                raise ReadError(f"subcircuit {name} is defined twice")
            inside = True
            body.append(line)
        elif inside:
            body.append(line)
            if words[0].lower() == ".ends":
                inside = False
    if not body:
        raise ReadError(f"no subcircuit {name} in the netlist")
    if inside:
        raise ReadError(f"subcircuit {name} has no .ends")
    return body


def ringosc_base(path):
    """Base current of the ring in trim DAC units, as its generator sets it."""
    found = re.findall(r"^BASE_FINGERS\s*=\s*(\S+)\s*$", pathlib.Path(path).read_text(), re.MULTILINE)
    if len(found) != 1:
        raise ReadError(f"{path} sets BASE_FINGERS {len(found)} times, not once")
    try:
        base = int(found[0])
    except ValueError:
        raise ReadError(f"BASE_FINGERS = {found[0]} is not a whole number") from None
    if base < 1:
        raise ReadError(f"BASE_FINGERS = {base} leaves the ring with no base current")
    return base


@dataclass(frozen=True)
class Unit:
    width: float
    length: float

    @property
    def area(self):
        """Area in um^2."""
        return self.width * self.length * 1e12


def dac_units(netlist):
    """Every cap_cmim unit on each top plate, by side and group; group 0 is the dummy.

    A unit belongs to the group of its bottom plate (bpp1 to bpp9, bppd and
    the same for n), so a unit moved, added or dropped in the netlist moves
    the model with it.
    """
    units = {side: [[] for _ in range(len(GROUP_UNITS) + 1)] for side in SIDES}
    for line in subcircuit(netlist, "cdac"):
        words = re.split(r"[;$]", line)[0].split()
        if not words or words[0].startswith("*") or "cap_cmim" not in [word.lower() for word in words]:
            continue
        nodes = [word.lower() for word in words[1:3]]
        top = [node for node in nodes if node in ("top_p", "top_n")]
        if not top:
            continue
        side = top[0][-1]
        bottom = nodes[1] if nodes[0] == top[0] else nodes[0]
        match = re.fullmatch(rf"bp{side}(d|[1-9])", bottom)
        if not match:
            raise ReadError(f"unit {words[0]} joins {top[0]} to {bottom}, which is no bottom plate of side {side}")
        group = 0 if match.group(1) == "d" else int(match.group(1))
        sizes = dict(word.lower().split("=", 1) for word in words[3:] if "=" in word)
        if "w" not in sizes or "l" not in sizes:
            raise ReadError(f"unit {words[0]} has no w and l")
        units[side][group].append(Unit(spice_value(sizes["w"]), spice_value(sizes["l"])))
    for side in SIDES:
        for group, found in enumerate(units[side]):
            if not found:
                name = "dummy" if group == 0 else f"group {group}"
                raise ReadError(f"the DAC netlist has no unit in the {name} of side {side}")
    return units


@dataclass
class Read:
    """One comparator period: times in ns after its ckc edge, decided None when unresolved."""

    start: float
    strobe: float
    decided: object
    side: int
    digit: int

    @property
    def crossed(self):
        """The time comparators read the side that lost."""
        return self.digit != 0 and self.digit != self.side


def period_edges(time, waves, half):
    """The last period's ckc rise and fall, the rising ck_int edge while ckc is high, and the strobe before it."""
    starts = crossings(time, waves["ckc"], half)
    if not starts:
        raise ReadError("no rising ckc edge in the record")
    start = starts[-1]
    falls = [t for t in crossings(time, waves["ckc"], half, rising=False) if t > start]
    if not falls:
        raise ReadError(f"ckc has not fallen after its edge at {start:.3f} ns")
    end = falls[0]
    reads = [t for t in crossings(time, waves["ck_int"], half) if start < t < end]
    if not reads:
        raise ReadError(f"no rising ck_int edge while ckc was high from {start:.3f} ns")
    strobes = [t for t in crossings(time, waves["strobe"], half) if start < t < reads[0]]
    if not strobes:
        raise ReadError(f"no strobe between ckc at {start:.3f} ns and the read at {reads[0]:.3f} ns")
    return start, end, reads[0], strobes[0]


def read_period(time, waves, half):
    """The decision of the last comparator period in a record that ends after ckc falls.

    Times are in ns after the period's ckc edge. decided is the first rising
    buffer output while ckc is high, None when neither rose, and side is +1
    for outp, -1 for outn and 0 for neither. digit is what the time
    comparators held at the rising ck_int edge, the logic's read, which can
    disagree with the side when the comparator resolves at the strobe.
    """
    for name in ("ckc", "strobe", "ck_int", "tcp", "tcn", "outp", "outn"):
        if len(waves[name]) != len(time):
            raise ReadError(f"{name} has {len(waves[name])} samples against {len(time)} times")
        if any(math.isnan(value) for value in waves[name]):
            raise ReadError(f"{name} holds a value that is not a number")
    start, end, read, strobe = period_edges(time, waves, half)
    first = {}
    for side, name in ((1, "outp"), (-1, "outn")):
        edges = [t for t in crossings(time, waves[name], half) if start < t < end]
        if edges:
            first[side] = edges[0]
    side = min(first, key=first.get) if first else 0
    digit = trim.digit(value_at(time, waves["tcp"], read) > half, value_at(time, waves["tcn"], read) > half)
    decided = first[side] - start if first else None
    return Read(start, strobe - start, decided, side, digit)


@dataclass
class Resolution:
    """The time comparators' outputs in one period, in ns after its ckc edge.

    capture is the rising ck_int edge that the logic's digit register takes.
    settled and midway are when the output that ends high last crossed 90%
    and 50% of the supply, None when both end low. tcp and tcn are the
    outputs at the capture over the supply. edge is the 10 to 90% rise time
    of the comparator output that rose first, None when neither rose.
    """

    strobe: float
    capture: float
    settled: object
    midway: object
    tcp: float
    tcn: float
    edge: object = None

    @property
    def margin(self):
        """Time from the winning output reaching its rail to the capture; inf where both stay low."""
        return math.inf if self.settled is None else self.capture - self.settled

    @property
    def off_rail(self):
        """Largest distance of either output from its nearest rail at the capture, over the supply."""
        return max(min(value, 1 - value) for value in (self.tcp, self.tcn))


def read_resolution(time, waves, supply):
    """How the time comparators of the last period stand when ck_int captures them."""
    half = supply / 2
    start, _, capture, strobe = period_edges(time, waves, half)
    levels = {name: value_at(time, waves[name], capture) / supply for name in ("tcp", "tcn")}
    settled = midway = None
    for name in ("tcp", "tcn"):
        # An output still high when the period starts was held from the period before.
        if value_at(time, waves[name], start) > 0.1 * supply:
            raise ReadError(f"{name} is high when the period starts, held from the period before")
        if levels[name] < 0.5:
            continue
        # An output still short of its rail at the capture settles after it, or never.
        rises = [t for t in crossings(time, waves[name], 0.9 * supply) if t > start]
        before = [t for t in rises if t <= capture]
        rise = before[-1] if before else (rises[0] if rises else math.inf)
        halves = [t for t in crossings(time, waves[name], half) if start < t <= capture]
        if not halves:
            raise ReadError(f"{name} ends high at the capture without rising in the period")
        settled = rise if settled is None else max(settled, rise)
        midway = halves[-1] if midway is None else max(midway, halves[-1])
    edges = []
    for name in ("outp", "outn"):
        lows = [t for t in crossings(time, waves[name], 0.1 * supply) if t > start]
        highs = [t for t in crossings(time, waves[name], 0.9 * supply) if lows and t > lows[0]]
        if highs:
            edges.append((lows[0], highs[0] - lows[0]))
    edge = min(edges)[1] if edges else None
    shift = lambda t: None if t is None else t - start  # noqa: E731
    return Resolution(strobe - start, capture - start, shift(settled), shift(midway),
                      levels["tcp"], levels["tcn"], edge)


def fit_log_law(levels, times, offset=0.0):
    """Least squares of td = a - tau ln|level + offset|; returns (a, tau, rms) in ns."""
    logs = [math.log(abs(level + offset)) for level in levels]
    count = len(logs)
    mean_log = sum(logs) / count
    mean_time = sum(times) / count
    spread = sum((x - mean_log) ** 2 for x in logs)
    if spread <= 0:
        raise ReadError("the decision times were all read at one level")
    slope = sum((x - mean_log) * (t - mean_time) for x, t in zip(logs, times)) / spread
    intercept = mean_time - slope * mean_log
    rms = math.sqrt(sum((t - intercept - slope * x) ** 2 for x, t in zip(logs, times)) / count)
    return intercept, -slope, rms


def fit_decision_time(levels, times, floor, margin=0.3, widest=0.01):
    """Decision-time law and comparator offset from decisions of both signs.

    levels are inputs in V at the comparator and times the decision times in
    ns. The floor is given, and the log law is fitted over the decisions more
    than margin ns slower than it. The offset, added to the input, is the one
    within widest V of zero that fits the log law best.
    """
    if len(levels) != len(times):
        raise ReadError("need one decision time for each level")
    chosen = [(level, time) for level, time in zip(levels, times) if time > floor + margin]
    if len(chosen) < 4:
        raise ReadError(f"only {len(chosen)} decisions are slower than the floor of {floor:.3f} ns")
    if not any(level > 0 for level, _ in chosen) or not any(level < 0 for level, _ in chosen):
        raise ReadError("the decision times need inputs of both signs to give an offset")
    levels = [level for level, _ in chosen]
    times = [time for _, time in chosen]
    smallest = min(abs(level) for level in levels)

    def error(offset):
        if min(abs(level + offset) for level in levels) < 1e-3 * smallest:
            return math.inf
        return fit_log_law(levels, times, offset)[2]

    # Poles at minus each level make the error rough, so a log grid of 64
    # points an octave goes first, then two finer grids between the best
    # point's neighbours, and a golden section last.
    grid = [0.0]
    size = smallest / 8
    while size < widest:
        grid += [size, -size]
        size *= 2 ** (1 / 64)
    grid.sort()
    for _ in range(3):
        scores = [error(offset) for offset in grid]
        best = min(range(len(grid)), key=scores.__getitem__)
        if not math.isfinite(scores[best]):
            raise ReadError("no offset fits the decision times")
        offset, score = grid[best], scores[best]
        low, high = grid[max(best - 1, 0)], grid[min(best + 1, len(grid) - 1)]
        grid = [low + (high - low) * index / 64 for index in range(65)]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(40):
        first = high - ratio * (high - low)
        second = low + ratio * (high - low)
        if error(first) < error(second):
            high = second
        else:
            low = first
    if error((low + high) / 2) < score:
        offset = (low + high) / 2
    intercept, tau, rms = fit_log_law(levels, times, offset)
    if tau <= 0:
        raise ReadError(f"the decision time does not rise as the input falls (tau {tau:.3f} ns)")
    knee = math.exp((intercept - floor) / tau)
    return DecisionTime(floor=floor, tau=tau, knee=knee), offset, rms


def parasitic(step, vref, first, arrays):
    """Top-plate capacitance a side outside the array, from the group 1 step (V).

    step is the differential top-plate step when group 1 moves, first the
    capacitance of group 1 a side and arrays the whole array a side, as
    {side: F}. Both sides take the same parasitic.
    """
    def modelled(extra):
        return sum(first[side] / (arrays[side] + extra) for side in SIDES) * vref / 2

    if not 0 < step < modelled(0.0):
        raise ReadError(f"a group 1 step of {step * 1e3:.2f} mV does not fit an array of this size")
    low, high = 0.0, sum(arrays.values())
    while modelled(high) > step:
        high *= 2
    for _ in range(100):
        middle = (low + high) / 2
        if modelled(middle) > step:
            low = middle
        else:
            high = middle
    return (low + high) / 2
