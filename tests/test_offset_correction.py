import math

import pytest

from siltrimsar import measure, model, procedure

VREF = 1.08
PARASITIC = 512 * 4.6e-15 / 30
DECISION = model.DecisionTime(floor=5.5, tau=0.76, knee=0.05)
TOP_THRESHOLD = 0.45


def slow_cold(untrimmed, offset_lsb, aperture=(0.04, -0.03)):
    """A slow_cold-like corner whose G3 threshold runs from untrimmed at code 0 to TOP_THRESHOLD at code 31.

    The comparator offset is given in LSB at the input. By default the two
    time comparators read decisions a little apart, so the band is not
    centred on the comparator's transition.
    """
    alpha = 1 / (1 + PARASITIC / (512 * 4.6e-15))
    lsb = alpha * VREF / 512

    def tap3(threshold):
        return DECISION.floor + DECISION.tau * math.log(DECISION.knee / (threshold * lsb))

    tap3s = (tap3(untrimmed), tap3(TOP_THRESHOLD))
    return model.Corner(vref=VREF, temp=0.0, units=model.binary_units(), parasitic=PARASITIC, noise=0.4e-3,
                        offset=-offset_lsb * lsb, decision=DECISION, aperture=aperture,
                        taps=model.Taps(codes=(0, 31), tap1=tuple(t - 1.0 for t in tap3s), tap3=tap3s))


def volts(x_lsb):
    return x_lsb * 2 * VREF / 1024


def dense_offset(converter, code, count=64):
    """Offset at a code from noiseless inputs that tile one LSB period about mid-scale."""
    inputs = [-0.5 + (index + 0.5) / count for index in range(count)]
    words = converter.run([volts(x) for x in inputs], code, noisy=False).words
    return measure.offset(inputs, words)


def transition_offset(converter, code, steps=40):
    """Offset at a code from a bisection for the one transition within half an LSB of mid-scale."""
    def word(x):
        return converter.run([volts(x)], code, noisy=False).words[0]

    low, high = -0.5, 0.5
    below, above = word(low), word(high)
    if above != below + 1:
        raise AssertionError(f"words {below} and {above} at the ends of the bracket, not one transition")
    for _ in range(steps):
        middle = (low + high) / 2
        if word(middle) == below:
            low = middle
        else:
            high = middle
    return (low + high) / 2 - (below - measure.MID_CODE + 1)


# the correction on the model


@pytest.mark.parametrize("untrimmed", [0.05, 0.12, 0.18])
@pytest.mark.parametrize("offset_lsb", [0.6, -1.4])
def test_corrected_offset_agrees_with_the_trimmed_transition(untrimmed, offset_lsb):
    converter = model.Converter(slow_cold(untrimmed, offset_lsb))

    # run the procedure on the chip's flags, as the tester would
    search = procedure.Trim(lambda code: converter.flags(code, 4096))
    code = search.choose()
    untrimmed_fraction, fraction = search.fractions[procedure.LOWEST], search.fractions[code]
    correction = measure.offset_correction(untrimmed_fraction, fraction)

    raw = dense_offset(converter, procedure.LOWEST)
    trimmed = transition_offset(converter, code)
    corrected = raw + correction
    print(f"h0 {converter.threshold(0):.3f}, code {code} h {converter.threshold(code):.3f}, "
          f"fractions {untrimmed_fraction:.4f} and {fraction:.4f}: offset at code 0 {raw:+.4f} LSB, "
          f"corrected {corrected:+.4f}, at code {code} {trimmed:+.4f}")
    assert abs(corrected - trimmed) <= 0.1

    # the uncorrected and the wrongly signed offsets both miss
    assert abs(raw - trimmed) > 0.05
    assert abs(raw - correction - trimmed) > 0.1


def test_the_offset_at_a_code_is_the_true_offset_less_its_threshold():
    # A G3 00 takes the upper code of its transition, so the transitions
    # read h below the comparator's own. With equal apertures the band's
    # lower edge is h.
    converter = model.Converter(slow_cold(0.15, 0.6, aperture=(0.0, 0.0)), mismatch=False)
    for code in (0, 31):
        found = transition_offset(converter, code)
        print(f"code {code}: threshold {converter.threshold(code):.4f}, offset {found:+.4f} LSB")
        assert found == pytest.approx(0.6 - converter.threshold(code), abs=0.02)


# the correction itself


def test_known_fractions_give_the_known_correction():
    assert measure.flag_threshold(0.36) == pytest.approx(0.18)
    assert measure.flag_threshold(0.5) == pytest.approx(0.25)
    assert measure.offset_correction(0.36, 0.5) == pytest.approx(-0.07)
    assert measure.offset_correction(0.52, 0.48) == pytest.approx(0.02)
    assert measure.offset_correction(0.1, 0.1) == 0


def test_a_swapped_sign_misses_the_true_offset():
    # Transitions 0.3 LSB high read 0.3 - 0.05 at a threshold of 0.05 and
    # 0.3 - 0.25 at 0.25; the correction must take the first to the second.
    raw = 0.3 - 0.05
    corrected = raw + measure.offset_correction(0.1, 0.5)
    assert corrected == pytest.approx(0.05)
    assert raw - measure.offset_correction(0.1, 0.5) != pytest.approx(0.05)


@pytest.mark.parametrize("fraction", [1.0, 1.2, -0.01, float("nan"), None, "0.3", True])
def test_a_fraction_that_gives_no_threshold_is_refused(fraction):
    with pytest.raises(ValueError):
        measure.flag_threshold(fraction)
    with pytest.raises(ValueError):
        measure.offset_correction(0.2, fraction)
    with pytest.raises(ValueError):
        measure.offset_correction(fraction, 0.5)
