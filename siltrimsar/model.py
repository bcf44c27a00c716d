"""Behavioural model of the converter."""

import math
import random
from dataclasses import dataclass, field, replace

from siltrimsar import logic

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15

# The kit's ngspice mismatch model of cap_cmim draws the area capacitance as
# agauss(1, 0.01, 1) and scales its deviation by 1/sqrt(W L), W and L in um,
# so a unit's sigma is 1% over the square root of its area in um^2.
CMIM_MATCHING = 0.01

GROUP_UNITS = tuple(2 ** (9 - group) for group in range(1, 10))
SIDES = ("p", "n")
STAGES = logic.STAGES
CODES = 1 << STAGES
MIN_HITS = 16
CAPACITOR_SEED = 1
NOISE_SEED = 2


@dataclass(frozen=True)
class DecisionTime:
    """td = t0 + tau ln(V0/|v|), never below the integration floor t0.

    Times are in ns and levels in V at the comparator input. V0 is the
    input at which the log law meets the floor.
    """

    floor: float
    tau: float
    knee: float

    def __call__(self, level):
        size = abs(level)
        if size == 0:
            return math.inf
        if size >= self.knee:
            return self.floor
        return self.floor + self.tau * math.log(self.knee / size)

    def level_at(self, time):
        """Smallest input magnitude that decides by time; inf when time is before the floor."""
        if time < self.floor:
            return math.inf
        return self.knee * math.exp(-(time - self.floor) / self.tau)


@dataclass(frozen=True)
class Taps:
    """Strobe delays after ckc (ns) of tap1, tap2 and tap3 at the measured codes.

    lag1, lag2 and lag3 are how much later than the fitted law the
    comparator decides at each code, in the G1, G2 and G3 periods of a
    conversion, because its decision time moves with the ring's code.
    The ring's current is the base plus code units, so a tap is taken linear
    in 1/(base + code) between measured codes, and a lag linear in the code.
    tap2 and lag2 fall back to tap3 and lag3, the G2 strobe of a ring
    without the interpolator.
    """

    codes: tuple
    tap1: tuple
    tap3: tuple
    lag1: tuple = None
    lag3: tuple = None
    base: float = 32.0
    tap2: tuple = None
    lag2: tuple = None

    def __post_init__(self):
        if self.lag1 is None:
            object.__setattr__(self, "lag1", (0.0,) * len(self.codes))
        if self.lag3 is None:
            object.__setattr__(self, "lag3", (0.0,) * len(self.codes))
        if self.tap2 is None:
            object.__setattr__(self, "tap2", self.tap3)
        if self.lag2 is None:
            object.__setattr__(self, "lag2", self.lag3)
        columns = (self.codes, self.tap1, self.tap2, self.tap3, self.lag1, self.lag2, self.lag3)
        if len(self.codes) < 2 or len({len(column) for column in columns}) != 1:
            raise ValueError("taps need two or more codes, with a tap1, tap2, tap3, lag1, lag2 and lag3 at each")
        if list(self.codes) != sorted(set(self.codes)):
            raise ValueError(f"tap codes {self.codes} must rise")

    def _between(self, values, code, scale):
        if not self.codes[0] <= code <= self.codes[-1]:
            raise ValueError(f"code {code} lies outside the measured codes {self.codes[0]} to {self.codes[-1]}")
        for index in range(len(self.codes) - 1):
            low, high = self.codes[index], self.codes[index + 1]
            if low <= code <= high:
                share = (scale(code) - scale(low)) / (scale(high) - scale(low))
                return values[index] + share * (values[index + 1] - values[index])
        raise AssertionError("unreachable")

    def at(self, code):
        """tap1, tap2 and tap3 at a code."""
        conductance = lambda other: 1 / (self.base + other)  # noqa: E731
        return tuple(self._between(values, code, conductance) for values in (self.tap1, self.tap2, self.tap3))

    def lags(self, code):
        """lag1, lag2 and lag3 at a code."""
        return tuple(self._between(values, code, float) for values in (self.lag1, self.lag2, self.lag3))

    def placed(self, fraction):
        """The same taps with tap2 and lag2 a fraction of the way from tap1 and lag1 to tap3 and lag3."""
        def blend(early, late):
            return tuple(first + fraction * (last - first) for first, last in zip(early, late))
        return replace(self, tap2=blend(self.tap1, self.tap3), lag2=blend(self.lag1, self.lag3))


def binary_units(capacitance=4.6e-15, area=2.89):
    """Nominal units of both sides, each as (F, um^2): the dummy as group 0, then groups 1 to 9."""
    groups = [[(capacitance, area)]] + [[(capacitance, area)] * count for count in GROUP_UNITS]
    return {side: groups for side in SIDES}


@dataclass(frozen=True)
class Corner:
    """Fitted parameters of one corner.

    units holds each side's nominal units as (F, um^2), the dummy as group 0.
    parasitic is the top-plate capacitance a side outside the array (F),
    noise and offset are in V at the comparator input. aperture holds how
    long after the strobe (ns) a decision by the fitted law is still read,
    for an outp and an outn decision, because the two time comparators
    differ.
    """

    vref: float
    temp: float
    units: dict
    parasitic: float
    noise: float
    offset: float
    decision: DecisionTime
    taps: Taps
    aperture: tuple = (0.0, 0.0)

    @property
    def alpha(self):
        return attenuation(self.units, self.parasitic)


def attenuation(units, parasitic):
    """alpha, the array capacitance over the whole top plate, the mean of both sides."""
    arrays = [sum(capacitance for group in units[side] for capacitance, _ in group) for side in SIDES]
    return sum(array / (array + parasitic) for array in arrays) / len(arrays)


def ideal_corner(vref=1.2):
    """Equal units, no parasitic, noise or offset, and taps that never strobe early."""
    return Corner(vref=vref, temp=27.0, units=binary_units(), parasitic=0.0, noise=0.0, offset=0.0,
                  decision=DecisionTime(floor=1.0, tau=0.5, knee=1.0),
                  taps=Taps(codes=(0, 31), tap1=(1e9, 1e9), tap3=(1e9, 1e9)))


@dataclass
class Array:
    """Every unit of both sides of the MCS array as drawn, the dummy as group 0."""

    groups: dict
    parasitic: float

    @classmethod
    def drawn(cls, corner, seed=CAPACITOR_SEED, mismatch=True):
        random_source = random.Random(seed)
        groups = {}

        # draw each unit of groups 1 to 9, then the dummy, side by side
        for side in SIDES:
            nominal = corner.units[side]
            if len(nominal) != STAGES:
                raise ValueError(f"side {side} holds {len(nominal)} groups, not the dummy and 9")
            drawn = {}
            for group in list(range(1, STAGES)) + [0]:
                drawn[group] = [capacitance * (1 + (CMIM_MATCHING / math.sqrt(area) * random_source.gauss(0, 1)
                                                    if mismatch else 0.0))
                                for capacitance, area in nominal[group]]
            groups[side] = [drawn[group] for group in range(STAGES)]
        return cls(groups, corner.parasitic)

    def group(self, side, stage):
        return sum(self.groups[side][stage])

    def array(self, side):
        return sum(sum(units) for units in self.groups[side])

    def total(self, side):
        return self.array(side) + self.parasitic


def corner_from_fit(saved):
    """Model corner from the dictionary that the model bench writes into fit.json."""
    taps = {name: tuple(value) if isinstance(value, list) else value for name, value in saved["taps"].items()}
    units = {side: [[tuple(unit) for unit in group] for group in groups] for side, groups in saved["units"].items()}
    return Corner(vref=saved["vref"], temp=saved["temp"], units=units, parasitic=saved["parasitic"],
                  noise=saved["noise"], offset=saved["offset"], decision=DecisionTime(**saved["decision"]),
                  taps=Taps(**taps), aperture=tuple(saved["aperture"]))


class Converter:
    """One chip: a capacitor draw and a corner's comparator and ring."""

    def __init__(self, corner, seed=CAPACITOR_SEED, mismatch=True, array=None):
        self.corner = corner
        self.array = array or Array.drawn(corner, seed, mismatch)
        totals = {side: self.array.total(side) for side in SIDES}

        # input gain and stage weights at the comparator, averaged over sides
        self.gain = sum(self.array.array(side) / totals[side] for side in SIDES) / 2
        self.weights = [sum(self.array.group(side, stage) / totals[side] for side in SIDES) * corner.vref / 2
                        for stage in range(1, STAGES)]
        self.ktc = ktc_rms(corner.temp, totals["p"], totals["n"])

    @property
    def alpha(self):
        return self.gain

    @property
    def last_scale(self):
        """Full scale of the last stage at the comparator, alpha VREF/512."""
        return self.alpha * self.corner.vref / (CODES // 2)

    def group_scale(self, group):
        """Full scale of a group's last stage at the comparator, alpha VREF/8, /64 and /512 for G1 to G3."""
        last = logic.GROUPS[group - 1][1]
        return self.alpha * self.corner.vref / 2 ** (last - 1)

    def deadlines(self, code):
        """Latest fitted decision time that each group still reads, for outp and for outn."""
        taps = self.corner.taps.at(code)
        lags = self.corner.taps.lags(code)
        return tuple(tuple(tap + late - lag for late in self.corner.aperture) for tap, lag in zip(taps, lags))

    def convert(self, level, code, noise=None):
        """One conversion of a differential input level (V)."""
        deadlines = self.deadlines(code)
        sampled = self.gain * level
        if noise is not None:
            sampled += noise.gauss(0, self.ktc)
        comparator = self.corner.decision
        spread = self.corner.noise if noise is not None else 0.0
        offset = self.corner.offset

        def decide(stage, digits):
            residue = sampled - sum(value * self.weights[earlier - 1] for earlier, value in digits.items()
                                    if earlier < STAGES)
            seen = residue + offset + (noise.gauss(0, spread) if spread else 0.0)
            positive, negative = deadlines[logic.group_of(stage) - 1]
            if comparator(seen) > (positive if seen > 0 else negative):
                return 0, 0
            return (1, 0) if seen > 0 else (0, 1)

        return logic.convert(decide)

    def run(self, levels, code, seed=NOISE_SEED, noisy=True):
        noise = random.Random(seed) if noisy else None
        return Record([self.convert(level, code, noise) for level in levels])

    def thresholds(self, code):
        """Each group's threshold over its last stage's full scale, inf where no input decides in time.

        A group's threshold is the mean of the outp and outn levels that
        decide exactly at its deadlines.
        """
        found = []
        for group, sides in enumerate(self.deadlines(code), start=1):
            edges = [self.corner.decision.level_at(deadline) for deadline in sides]
            found.append(sum(edges) / 2 / self.group_scale(group))
        return tuple(found)

    def threshold(self, code):
        """G3 threshold, the half-width of the 00 band over alpha VREF/512."""
        return self.thresholds(code)[2]

    def margins(self, code):
        """tap1, tap2 and tap3 less the fitted decision time at alpha VREF (ns).

        The lags and apertures are left out, as in the core timing bench's
        margins; the thresholds take them.
        """
        fastest = self.corner.decision(self.alpha * self.corner.vref)
        return tuple(tap - fastest for tap in self.corner.taps.at(code))

    def tflag_fraction(self, code, count=4096, seed=NOISE_SEED):
        return self.run(uniform(self.corner.vref, count), code, seed).tflag_fraction

    def flags(self, code, count=4096, seed=NOISE_SEED):
        """TFLAG over a uniform ramp, the stream that a tester reads."""
        return self.run(uniform(self.corner.vref, count), code, seed).flags

    def linearity(self, code, hits=MIN_HITS, seed=NOISE_SEED, noisy=True):
        record = self.run(ramp(self.corner.vref, hits), code, seed, noisy)
        return histogram_linearity(record.words)

    def dnl_lsb(self, code, hits=MIN_HITS, seed=NOISE_SEED, noisy=True):
        return self.linearity(code, hits, seed, noisy)[0]

    def missing_codes(self, code, hits=MIN_HITS, seed=NOISE_SEED, noisy=True):
        return self.linearity(code, hits, seed, noisy)[1]

    def sndr_db(self, code, samples=4096, seed=NOISE_SEED, noisy=True):
        levels, cycles = sine(self.corner.vref, samples)
        return sndr(self.run(levels, code, seed, noisy).words, cycles)

    def mean_cycles(self, code, count=4096, seed=NOISE_SEED):
        return self.run(uniform(self.corner.vref, count), code, seed).mean_cycles


@dataclass
class Record:
    conversions: list = field(default_factory=list)

    @property
    def words(self):
        return [conversion.word for conversion in self.conversions]

    @property
    def flags(self):
        return [conversion.tflag for conversion in self.conversions]

    @property
    def comparisons(self):
        return [conversion.comparisons for conversion in self.conversions]

    @property
    def tflag_fraction(self):
        return sum(self.flags) / len(self.conversions)

    @property
    def mean_cycles(self):
        return sum(self.comparisons) / len(self.conversions)


def ktc_rms(temp, *totals):
    """rms of the sampled charge's noise at the comparator, kT/C of each side's top plate."""
    kelvin = temp + ZERO_CELSIUS
    return math.sqrt(sum(BOLTZMANN * kelvin / total for total in totals))


def uniform(vref, count):
    """Levels spread evenly over plus and minus VREF in golden-ratio order.

    A linear ramp of 4 levels a code would put every level at one of four
    places in its code and alias with the G3 band, which this order avoids
    at any count.
    """
    if count < 1:
        raise ValueError("a uniform input needs one level or more")
    step = (math.sqrt(5) - 1) / 2
    return [vref * (2 * ((0.5 + index * step) % 1.0) - 1) for index in range(count)]


def ramp(vref, hits=MIN_HITS, margin=2):
    """Uniform ramp of hits levels a code, margin codes past each end."""
    if hits < MIN_HITS:
        raise ValueError(f"a ramp needs {MIN_HITS} hits a code or more, not {hits}")
    lsb = 2 * vref / CODES
    count = (CODES + 2 * margin) * hits
    start = -vref - margin * lsb
    return [start + (index + 0.5) * lsb / hits for index in range(count)]


def histogram_linearity(words):
    """Worst |DNL| (LSB) and missing codes over codes 1 to 1022 of a ramp."""
    if not words:
        raise ValueError("no words")
    counts = [0] * CODES
    for word in words:
        if not 0 <= word < CODES:
            raise ValueError(f"word {word} lies outside 0 to {CODES - 1}")
        counts[word] += 1
    inner = counts[1:CODES - 1]
    mean = sum(inner) / len(inner)
    if mean < 0.9 * MIN_HITS:
        raise ValueError(f"the ramp gave {mean:.1f} hits a code, well short of {MIN_HITS}")
    dnl = max(abs(count / mean - 1) for count in inner)
    missing = sum(1 for count in inner if count == 0)
    return dnl, missing


def sine(vref, samples=4096, margin=0.5):
    """Coherent near-Nyquist sine, half an LSB inside full scale, and its cycle count."""
    if samples < 64 or samples & (samples - 1):
        raise ValueError(f"a coherent record needs a power of 2 of 64 or more samples, not {samples}")
    cycles = samples // 2 - 1
    amplitude = vref * (1 - margin / (CODES // 2))
    levels = [amplitude * math.sin(2 * math.pi * cycles * index / samples + 0.25) for index in range(samples)]
    return levels, cycles


def sndr(words, cycles):
    """SNDR (dB) of a coherent record by its fitted sine, the DC term removed."""
    count = len(words)
    if count < 64 or not 0 < cycles < count / 2:
        raise ValueError(f"{cycles} cycles in {count} samples is no coherent record")
    mean = sum(words) / count
    angles = [2 * math.pi * cycles * index / count for index in range(count)]
    cosine = 2 / count * sum((word - mean) * math.cos(angle) for word, angle in zip(words, angles))
    sinus = 2 / count * sum((word - mean) * math.sin(angle) for word, angle in zip(words, angles))
    residual = sum((word - mean - cosine * math.cos(angle) - sinus * math.sin(angle)) ** 2
                   for word, angle in zip(words, angles)) / count
    signal = (cosine ** 2 + sinus ** 2) / 2
    if residual <= 0:
        raise ValueError("the record holds no noise at all, so its SNDR is unbounded")
    return 10 * math.log10(signal / residual)
