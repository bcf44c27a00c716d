#!/usr/bin/env python3
"""Control testbench vectors"""

import argparse
import pathlib
import random
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from siltrimsar import logic  # noqa: E402

# full scale of each group's last stage, in LSB
GROUP_FULL_SCALE = (64.0, 8.0, 1.0)
NOMINAL = (1 / 8, 1 / 8, 1 / 4)
PERIOD_NS = 25.0
SEED = 1
RANDOM_CASES = 400
# Ring periods that stop a conversion with CLK, which rises 750 ns after the
# sample edge. At 71.5 ns the ring has taken nine comparisons by then and at
# 200 ns three. At 70.899 ns the ck_int fall that would end the conversion
# comes about 0.5 ns after the CLK rise, before en has stopped the ring.
# ck_int rises six and falls eight stage delays (of fourteen) into a period.
STOP_LATE_NS = 71.5
STOP_EARLY_NS = 200.0
LAST_EDGE_NS = 70.899
# a slow ring that still finishes before the CLK rise
SLOW_NS = 64.0
SEL = (0b00, 0b01, 0b10)
# A late time comparator rises this long before or after the rise of ck_int (ps).
LATE_PS = 3


def thresholds(fractions=NOMINAL):
    """Group thresholds in LSB from fractions of each group's last full scale."""
    return tuple(f * scale for f, scale in zip(fractions, GROUP_FULL_SCALE))


def comparator(level, limits=thresholds(), metastable=(), missed=()):
    """Ideal ternary comparator on the residue of an input given in LSB.

    A stage listed in metastable returns 11 where the ideal outcome is 00,
    and a stage listed in missed returns 00, as a decision that reached the
    digit register after ck_int rose.
    """
    def decide(stage, digits):
        if stage in missed:
            return 0, 0
        residue = level - sum(d * logic.weight(s) for s, d in digits.items())
        limit = limits[logic.group_of(stage) - 1]
        if residue >= limit:
            return 1, 0
        if residue <= -limit:
            return 0, 1
        return (1, 1) if stage in metastable else (0, 0)
    return decide


def zero_stages(level, limits=thresholds()):
    return [s for s, d in logic.convert(comparator(level, limits)).digits.items() if d == 0]


def dac_words(digits, before):
    """DAC words while stage `before` is compared, from the digits so far."""
    up = down = 0
    for stage, d in digits.items():
        if stage < before and stage <= 9:
            if d > 0:
                up |= 1 << (stage - 1)
            elif d < 0:
                down |= 1 << (stage - 1)
    return up, down


def expected(result):
    """Word, flag, final DAC words and one row per comparison of a conversion."""
    rows = []
    for stage, tcp, tcn in result.outcomes:
        up, down = dac_words(result.digits, stage)
        rows.append((stage, tcp, tcn, SEL[logic.group_of(stage) - 1], up, down))
    up, down = dac_words(result.digits, logic.STAGES + 1)
    return dict(word=result.word, tflag=result.tflag, dacp=up, dacn=down, rows=rows)


def case(name, level, kind="normal", period=PERIOD_NS, hold=0, limits=thresholds(), metastable=()):
    result = logic.convert(comparator(level, limits, metastable))
    return dict(name=name, kind=kind, period=period, hold=hold, level=level, **expected(result))


def late_case(name, level, stage, delay_ps, limits=thresholds()):
    """A conversion in which one stage's time comparator rises late.

    delay_ps counts from the rise of ck_int and is negative before it. The
    digit register takes either the decided digit or 00, so the case holds
    both conversions, and the hold field gives the late comparison's index.
    """
    decided = logic.convert(comparator(level, limits))
    missed = logic.convert(comparator(level, limits, missed={stage}))
    index = [s for s, _, _ in decided.outcomes].index(stage)
    if logic.digit(*decided.outcomes[index][1:]) == 0:
        raise ValueError(f"{name}: stage {stage} is not decided at {level} LSB")
    for result in (decided, missed):
        if abs(result.word - logic.MID_CODE - level) > 1.0:
            raise ValueError(f"{name}: word {result.word} lies over 1 LSB from {level} LSB")
    return dict(name=name, kind="late", period=PERIOD_NS, hold=index, level=level, late_ps=delay_ps,
                alternate=expected(missed), **expected(decided))


def first_level(test, start=-511.9375, step=0.375):
    """First input on a fixed grid across full scale that passes `test`."""
    level = start
    while level < 512:
        if test(level):
            return level
        level += step
    raise ValueError("no input on the grid passes the test")


def named_cases():
    cases = []

    # take inputs near zero, where stage 10 is skipped
    for level in (0.1, 2.1, -0.1, -2.1):
        tag = f"{'minus' if level < 0 else 'plus'}_{abs(level):.1f}".replace(".", "p")
        cases.append(case(f"skip_g3_{tag}", level))

    # put a zero at each stage, which skips the rest of its group
    for stage in range(1, logic.STAGES + 1):
        level = first_level(lambda x, s=stage: s in zero_stages(x))
        cases.append(case(f"zero_stage{stage}", level))

    # read 11 from a metastable latch in each group and in all three
    for stage in (1, 3, 6, 7, 9, 10):
        level = first_level(lambda x, s=stage: s in zero_stages(x))
        cases.append(case(f"both_high_stage{stage}", level, metastable={stage}))
    cases.append(case("both_high_all_groups", 0.1, metastable={1, 5, 8}))

    # cover the last digit and the upper-code rule
    cases.append(case("last_digit_up", 3.5))
    cases.append(case("last_digit_down", 2.5))
    cases.append(case("last_digit_zero_above", 3.1))
    cases.append(case("last_digit_zero_below", 2.9))

    # go to full scale and beyond at both ends
    for name, level in (("top", 511.9), ("bottom", -512.0), ("over_top", 600.0), ("over_bottom", -600.0),
                        ("top_15_16", 480.1), ("bottom_15_16", -480.1)):
        cases.append(case(f"full_scale_{name}", level))

    # Let a slow ring finish and stop three with CLK. The hold count of a
    # stopped case is its number of ck_int pulses, one in flight included.
    cases.append(case("slow_ring_finishes", -300.3, period=SLOW_NS))
    cases.append(case("clk_rise_in_stage10", 511.9, kind="stop", period=STOP_LATE_NS, hold=11))
    cases.append(case("after_stop_in_stage10", -200.7))
    cases.append(case("clk_rise_in_stage4", -300.3, kind="stop", period=STOP_EARLY_NS, hold=4))
    cases.append(case("after_stop_in_stage4", 37.3))
    cases.append(case("clk_rise_before_last_edge", -200.7, kind="stop", period=LAST_EDGE_NS, hold=11))
    cases.append(case("after_stop_before_last_edge", 100.3))

    # assert reset with CLK high, after a conversion and within one
    cases.append(case("reset_clk_high", -77.7, kind="reset_high"))
    cases.append(case("reset_clk_low", 211.2, kind="reset_low"))
    cases.append(case("after_reset_clk_low", 5.6))
    cases.append(case("reset_in_stage5", 300.3, kind="reset_mid", hold=5))
    cases.append(case("after_reset_in_stage5", -1.3))

    # Let a time comparator rise just before ck_int, with it and just after
    # it, at a band edge of G2 (tcp at stage 5) and of G3 (tcn at stage 9).
    # The 5.75 LSB input leaves a residue of -1/4 LSB at stage 9.
    g2_edge = thresholds()[1]
    g3_edge = 5.75
    for stage, output, level in ((5, "tcp", g2_edge), (9, "tcn", g3_edge)):
        for timing, delay in (("before", -LATE_PS), ("at", 0), ("after", LATE_PS)):
            cases.append(late_case(f"late_{output}_stage{stage}_{timing}_rise", level, stage, delay))
    return cases


def random_cases(count=RANDOM_CASES, seed=SEED):
    draw = random.Random(seed)
    cases = []
    for n in range(count):
        level = draw.uniform(-512.0, 512.0)
        fractions = (draw.uniform(1 / 32, 1 / 8), draw.uniform(1 / 32, 1 / 8), draw.uniform(3 / 16, 3 / 8))
        period = round(draw.uniform(20.0, 40.0), 1)
        zeros = zero_stages(level, thresholds(fractions))
        metastable = {s for s in zeros if draw.random() < 0.25}
        cases.append(case(f"random{n:03d}", level, period=period, limits=thresholds(fractions),
                          metastable=metastable))
    return cases


def write(path, cases):
    lines = [f"cases {len(cases)}"]
    for c in cases:
        lines.append(f"case {c['name']} {c['kind']} {c['period']:.3f} {c['hold']} {len(c['rows'])} "
                     f"{c['word']} {c['tflag']} {c['dacp']} {c['dacn']}")
        lines.extend(" ".join(str(v) for v in row) for row in c["rows"])

        # the conversion of a late digit that the register missed
        if c["kind"] == "late":
            other = c["alternate"]
            lines.append(f"late {c['late_ps']} {c['level']:.6f} {len(other['rows'])} "
                         f"{other['word']} {other['tflag']} {other['dacp']} {other['dacn']}")
            lines.extend(" ".join(str(v) for v in row) for row in other["rows"])
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", help="vector file to write")
    args = parser.parse_args()
    cases = named_cases() + random_cases()
    write(args.output, cases)
    print(f"vectors: {len(cases)} conversions written to {args.output}")


if __name__ == "__main__":
    main()
