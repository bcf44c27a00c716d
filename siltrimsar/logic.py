"""Ternary conversion logic, as rtl/siltrimsar_ctrl.sv runs it."""

from dataclasses import dataclass, field

STAGES = 10
GROUPS = ((1, 4), (5, 7), (8, 10))
MID_CODE = 512


def weight(stage):
    """DAC weight of a stage in LSB; stage 10 switches nothing."""
    return 1 << (9 - stage) if 1 <= stage <= 9 else 0


def group_of(stage):
    for number, (first, last) in enumerate(GROUPS, start=1):
        if first <= stage <= last:
            return number
    raise ValueError(f"no stage {stage}")


def digit(tcp, tcn):
    """Stage digit from the time comparators; 11 reads as 00."""
    if tcp not in (0, 1) or tcn not in (0, 1):
        raise ValueError(f"time comparator outputs must be 0 or 1, not {tcp}, {tcn}")
    return tcp - tcn if tcp != tcn else 0


@dataclass
class Conversion:
    word: int
    tflag: int
    digits: dict = field(default_factory=dict)
    outcomes: list = field(default_factory=list)

    @property
    def comparisons(self):
        return len(self.outcomes)


def convert(decide):
    """Run one conversion.

    decide(stage, digits) returns the time comparators' (tcp, tcn) for that
    stage, given the digits of the stages decided so far.
    """
    digits = {}
    outcomes = []
    total = 0
    g3_zero = False
    stage = 1
    while stage <= STAGES:
        tcp, tcn = decide(stage, dict(digits))
        outcomes.append((stage, tcp, tcn))
        d = digit(tcp, tcn)
        digits[stage] = d
        total += d * weight(stage)

        # skip the rest of the group on a zero
        if d == 0:
            group = group_of(stage)
            if group == 3:
                g3_zero = True
                break
            stage = GROUPS[group][0]
            continue
        stage += 1

    # a G3 zero leaves the word on the upper code of its transition
    word = MID_CODE + total
    if not g3_zero and digits.get(STAGES) == -1:
        word -= 1
    return Conversion(word=word, tflag=int(g3_zero), digits=digits, outcomes=outcomes)
