import math
import random

import pytest

from siltrimsar import model

LSB = 2.4 / 1024


def corner(threshold=None, tap1=None, noise=0.0, offset=0.0, unit=4.6e-15, parasitic=0.0, temp=27.0):
    """Corner at 1.2 V whose G3 threshold is a given fraction of alpha VREF/512 at every code.

    tap1 comes 1 ns before tap3 unless given, so G1's band is wider than G3's.
    """
    decision = model.DecisionTime(floor=5.0, tau=0.5, knee=0.1)
    tap3 = 1e9
    if threshold is not None:
        alpha = 1 / (1 + parasitic / (512 * unit))
        tap3 = decision.floor + decision.tau * math.log(decision.knee / (threshold * alpha * LSB))
    tap1 = tap3 - 1.0 if tap1 is None else tap1
    return model.Corner(vref=1.2, temp=temp, units=model.binary_units(unit), parasitic=parasitic, noise=noise,
                        offset=offset, decision=decision,
                        taps=model.Taps(codes=(0, 31), tap1=(tap1, tap1), tap3=(tap3, tap3)))


def nominal_array(chip_corner):
    return model.Array.drawn(chip_corner, mismatch=False)


def g2_corner(tap2, aperture=(0.0, 0.0)):
    """Corner at 1.2 V whose G1 and G3 never skip, so only tap2 sets a band."""
    decision = model.DecisionTime(floor=5.0, tau=0.5, knee=0.1)
    taps = model.Taps(codes=(0, 31), tap1=(1e9, 1e9), tap2=(tap2, tap2), tap3=(1e9, 1e9))
    return model.Corner(vref=1.2, temp=27.0, units=model.binary_units(), parasitic=0.0, noise=0.0, offset=0.0,
                        decision=decision, taps=taps, aperture=aperture)


def stage5_digit(converter, residue):
    """Stage 5 digit of an input that leaves the residue at stage 5, G1 deciding + - - -."""
    level = 1.2 / 16 + residue
    return converter.run([level], 0, noisy=False).conversions[0].digits[5]


# ideal converter


def test_ideal_model_has_no_dnl_and_no_missing_code():
    converter = model.Converter(model.ideal_corner(), mismatch=False)
    dnl, missing = converter.linearity(0, noisy=False)
    print(f"ideal: DNL {dnl} LSB, {missing} missing codes")
    assert dnl == 0
    assert missing == 0


def test_ideal_model_gives_the_ideal_sndr_of_ten_bits():
    converter = model.Converter(model.ideal_corner(), mismatch=False)
    sndr = converter.sndr_db(0, noisy=False)
    print(f"ideal: SNDR {sndr:.3f} dB")
    assert sndr == pytest.approx(6.02 * 10 + 1.76, abs=0.1)


def test_ideal_words_follow_the_input():
    converter = model.Converter(model.ideal_corner(), mismatch=False)
    levels = [-1.2 + LSB * (k + 0.5) for k in (0, 1, 511, 512, 513, 1022, 1023)]
    record = converter.run(levels, 0, noisy=False)
    assert record.words == [0, 1, 511, 512, 513, 1022, 1023]
    assert record.flags == [0] * 7
    assert record.comparisons == [10] * 7


# capacitor array


def test_a_known_unit_error_gives_its_dnl():
    chip_corner = corner()
    array = nominal_array(chip_corner)

    # Widen the one unit of group 9 on side p by half and take the same from
    # its dummy, so the total stays put and stage 9 weighs 1.25 LSB. Codes
    # then alternate between 0.75 and 1.25 LSB wide.
    unit = array.groups["p"][9][0]
    array.groups["p"][9][0] = 1.5 * unit
    array.groups["p"][0][0] -= 0.5 * unit
    converter = model.Converter(chip_corner, array=array)
    dnl, missing = converter.linearity(0, hits=64, noisy=False)
    print(f"stage 9 weight 1.25 LSB: DNL {dnl:.4f} LSB")
    assert dnl == pytest.approx(0.25, abs=0.03)
    assert missing == 0


def test_a_dropped_unit_pair_leaves_codes_missing():
    chip_corner = corner()
    array = nominal_array(chip_corner)

    # Stage 9 moves nothing, so the codes where stage 9 and stage 10 disagree
    # never come, one half of them.
    for side in model.SIDES:
        array.groups[side][0][0] += array.groups[side][9][0]
        array.groups[side][9][0] = 0.0
    converter = model.Converter(chip_corner, array=array)
    dnl, missing = converter.linearity(0, noisy=False)
    print(f"stage 9 weight 0: {missing} missing codes")
    assert 505 <= missing <= 512


def test_mismatch_is_drawn_per_unit_from_the_kit_coefficient():
    chip_corner = corner()
    array = model.Array.drawn(chip_corner, seed=5)
    units = [value for side in model.SIDES for group in array.groups[side] for value in group]
    assert len(units) == 2 * 512
    spread = [value / 4.6e-15 - 1 for value in units]
    sigma = math.sqrt(sum(x * x for x in spread) / len(spread))
    print(f"unit sigma {sigma * 100:.3f} % against {100 * model.CMIM_MATCHING / 1.7:.3f} %")
    assert sigma == pytest.approx(0.01 / 1.7, rel=0.1)
    assert model.Array.drawn(chip_corner, seed=5).groups == array.groups
    assert model.Array.drawn(chip_corner, seed=6).groups != array.groups


def test_trim_never_touches_the_capacitors():
    converter = model.Converter(corner(threshold=0.25))
    weights = list(converter.weights)
    for code in (0, 17, 31):
        converter.run([0.1, -0.3], code)
        assert converter.weights == weights


def test_alpha_is_array_over_total():
    chip_corner = corner(parasitic=512 * 4.6e-15 / 39)
    assert chip_corner.alpha == pytest.approx(0.975)
    converter = model.Converter(chip_corner, mismatch=False)
    assert converter.alpha == pytest.approx(0.975)
    assert converter.weights[0] == pytest.approx(0.975 * 0.6)


def test_a_parasitic_leaves_the_word_alone():
    converter = model.Converter(corner(parasitic=60e-15), mismatch=False)
    assert converter.linearity(0, noisy=False) == (0, 0)


# noise


def test_ktc_has_its_known_value():
    rms = model.ktc_rms(27.0, 1e-12, 1e-12)
    print(f"kT/C of two 1 pF sides at 27 C: {rms * 1e6:.2f} uV")
    assert rms == pytest.approx(math.sqrt(2 * 1.380649e-23 * 300.15 / 1e-12), rel=1e-9)
    assert rms == pytest.approx(91.04e-6, rel=0.002)
    assert model.ktc_rms(85.0, 1e-12) > model.ktc_rms(0.0, 1e-12)


def test_the_converter_samples_ktc_once():
    # Shrink the units until kT/C is a third of an LSB, and sit one sigma
    # above a transition: the upper code comes with the normal probability
    # of one sigma, 0.841, and 0.760 if the variance were doubled.
    unit = 2 * 1.380649e-23 * 300.15 / (512 * (LSB / 3) ** 2)
    converter = model.Converter(corner(unit=unit), mismatch=False)
    sigma = converter.ktc
    assert sigma == pytest.approx(LSB / 3, rel=1e-6)
    level = 3 * LSB + sigma
    record = converter.run([level] * 4000, 0, seed=3)
    upper = sum(1 for word in record.words if word >= 515) / 4000
    print(f"upper code in {upper:.3f} of the conversions")
    assert upper == pytest.approx(0.841, abs=0.02)


def test_comparator_noise_is_taken_per_decision():
    # Only the last stage sees a residue within reach of the noise, so the
    # upper code comes with the normal probability of one sigma.
    converter = model.Converter(corner(noise=LSB / 4, temp=-model.ZERO_CELSIUS + 1e-9), mismatch=False)
    record = converter.run([3 * LSB + LSB / 4] * 4000, 0, seed=4)
    upper = sum(1 for word in record.words if word >= 515) / 4000
    print(f"upper code in {upper:.3f} of the conversions")
    assert upper == pytest.approx(0.841, abs=0.02)


def test_noise_is_seeded():
    converter = model.Converter(corner(noise=LSB / 3))
    assert converter.sndr_db(0, 256) == converter.sndr_db(0, 256)


# decision time and thresholds


def test_decision_time_law():
    law = model.DecisionTime(floor=5.0, tau=0.5, knee=0.05)
    assert law(1.0) == 5.0
    assert law(-0.05) == 5.0
    assert law(0.05 / math.e) == pytest.approx(5.5)
    assert law(-0.05 / math.e ** 2) == pytest.approx(6.0)
    assert law(0.0) == math.inf
    assert law.level_at(6.0) == pytest.approx(0.05 / math.e ** 2)
    assert law.level_at(4.9) == math.inf


def test_a_tap_before_the_floor_overranges_g1():
    # G1 strobes before the integration floor, so every G1 stage returns 00
    # and the word collapses towards mid-scale (review case C1).
    converter = model.Converter(corner(tap1=4.9), mismatch=False)
    record = converter.run([-1.0, 1.0], 0, noisy=False)
    assert all(abs(word - 512) < 100 for word in record.words)
    assert all(conversion.digits[1] == 0 for conversion in record.conversions)


@pytest.mark.parametrize("threshold, fraction", [(3 / 16, 0.375), (1 / 4, 0.5), (3 / 8, 0.75)])
def test_flag_fraction_is_twice_the_g3_threshold(threshold, fraction):
    converter = model.Converter(corner(threshold=threshold), mismatch=False)
    assert converter.threshold(5) == pytest.approx(threshold)
    found = converter.run(model.uniform(1.2, 4096), 5, noisy=False).tflag_fraction
    print(f"threshold {threshold}: flag fraction {found:.4f}")
    assert found == pytest.approx(fraction, abs=0.005)


def test_a_later_comparator_widens_the_band():
    # A lag of one tau over the law at a code widens the G3 band by e there.
    base = corner(threshold=0.25)
    taps = base.taps
    lagging = model.Taps(codes=taps.codes, tap1=taps.tap1, tap3=taps.tap3, lag1=(0.0, 0.0), lag3=(0.0, 0.5))
    converter = model.Converter(model.Corner(**{**base.__dict__, "taps": lagging}), mismatch=False)
    assert converter.threshold(0) == pytest.approx(0.25)
    assert converter.threshold(31) == pytest.approx(0.25 * math.e)
    assert converter.threshold(15.5) == pytest.approx(0.25 * math.exp(0.5 * 15.5 / 31 / 0.5))


def test_a_later_capture_narrows_the_band():
    # The time comparators still take a decision one tau after the strobe.
    converter = model.Converter(model.Corner(**{**corner(threshold=0.25).__dict__, "aperture": (0.5, 0.5)}),
                                mismatch=False)
    assert converter.threshold(3) == pytest.approx(0.25 / math.e)


def test_each_side_of_the_band_follows_its_own_aperture():
    # outp decisions are read one tau longer than outn ones, so the band's
    # upper edge is e times nearer zero than its lower edge.
    converter = model.Converter(model.Corner(**{**corner(threshold=0.25).__dict__, "aperture": (0.5, 0.0)}),
                                mismatch=False)
    assert converter.threshold(3) == pytest.approx(0.25 * (1 + 1 / math.e) / 2)
    assert converter.run([3 * LSB + 0.2 * LSB], 3, noisy=False).flags == [0]
    assert converter.run([3 * LSB - 0.2 * LSB], 3, noisy=False).flags == [1]


def test_a_g1_that_never_skips_loses_the_flags_of_its_transitions():
    # A G3 band at the transitions that G1 decides (multiples of 64 codes)
    # is never reached when G1 decides every input, so 1/64 of the flags go.
    converter = model.Converter(corner(threshold=0.25, tap1=1e9), mismatch=False)
    found = converter.run(model.uniform(1.2, 4096), 5, noisy=False).tflag_fraction
    assert found == pytest.approx(0.5 * 63 / 64, abs=0.005)


def test_a_g3_zero_takes_the_upper_code():
    converter = model.Converter(corner(threshold=0.25), mismatch=False)
    below = converter.run([3 * LSB - 0.1 * LSB], 0, noisy=False).conversions[0]
    above = converter.run([3 * LSB + 0.1 * LSB], 0, noisy=False).conversions[0]
    clear = converter.run([3 * LSB - 0.4 * LSB], 0, noisy=False).conversions[0]
    assert (below.word, below.tflag) == (515, 1)
    assert (above.word, above.tflag) == (515, 1)
    assert (clear.word, clear.tflag) == (514, 0)


def test_offset_shifts_the_band_and_not_its_width():
    converter = model.Converter(corner(threshold=0.25, offset=0.3 * LSB), mismatch=False)
    assert converter.threshold(0) == pytest.approx(0.25)
    shifted = converter.run([3 * LSB - 0.5 * LSB], 0, noisy=False).conversions[0]
    assert shifted.tflag == 1


def test_taps_follow_the_current_law_between_codes():
    law = [2.0 + 300.0 / (32 + code) for code in range(32)]
    taps = model.Taps(codes=(0, 8, 16, 24, 31), tap1=tuple(law[c] - 1 for c in (0, 8, 16, 24, 31)),
                      tap3=tuple(law[c] for c in (0, 8, 16, 24, 31)))
    for code in range(32):
        tap1, tap2, tap3 = taps.at(code)
        assert tap3 == pytest.approx(law[code], abs=1e-9)
        assert tap1 == pytest.approx(law[code] - 1, abs=1e-9)
        assert tap2 == tap3
    with pytest.raises(ValueError):
        taps.at(32)


def test_tap2_and_lag2_follow_their_laws_between_codes():
    codes = (0, 8, 16, 24, 31)
    law = [2.0 + 300.0 / (32 + code) for code in range(32)]
    taps = model.Taps(codes=codes, tap1=tuple(law[c] - 1 for c in codes), tap3=tuple(law[c] + 1 for c in codes),
                      tap2=tuple(law[c] for c in codes), lag2=tuple(0.01 * c for c in codes))
    for code in (1, 5, 12, 20, 27, 30):
        tap1, tap2, tap3 = taps.at(code)
        lag1, lag2, lag3 = taps.lags(code)
        print(f"code {code}: tap1 {tap1:.4f}, tap2 {tap2:.4f}, tap3 {tap3:.4f} ns, lag2 {lag2 * 1e3:.1f} ps")
        assert tap2 == pytest.approx(law[code], abs=1e-9)
        assert tap1 < tap2 < tap3
        assert lag2 == pytest.approx(0.01 * code, abs=1e-12)
        assert (lag1, lag3) == (0.0, 0.0)


def test_tap2_is_placed_between_tap1_and_tap3():
    taps = model.Taps(codes=(0, 31), tap1=(10.0, 9.0), tap3=(14.0, 12.0), lag1=(0.1, 0.2), lag3=(0.3, 0.6))
    for fraction in (0.0, 0.25, 1.0):
        placed = taps.placed(fraction)
        assert placed.tap2 == pytest.approx((10.0 + 4.0 * fraction, 9.0 + 3.0 * fraction))
        assert placed.lag2 == pytest.approx((0.1 + 0.2 * fraction, 0.2 + 0.4 * fraction))
        assert (placed.tap1, placed.tap3) == (taps.tap1, taps.tap3)


@pytest.mark.parametrize("codes, values", [((0,), (1.0,)), ((16, 0), (1.0, 2.0)), ((0, 31), (1.0,))])
def test_garbled_taps_are_refused(codes, values):
    with pytest.raises(ValueError):
        model.Taps(codes=codes, tap1=values, tap3=values)


@pytest.mark.parametrize("column", ["tap2", "lag2", "lag1"])
def test_a_short_g2_column_is_refused(column):
    with pytest.raises(ValueError):
        model.Taps(codes=(0, 16, 31), tap1=(1.0, 1.0, 1.0), tap3=(2.0, 2.0, 2.0), **{column: (1.5, 1.5)})


# G2 strobe


def test_the_g2_deadline_sets_the_g2_threshold():
    # One tau later, the level that decides at the deadline falls by e.
    law = model.DecisionTime(floor=5.0, tau=0.5, knee=0.1)
    for tap2 in (6.5, 7.0):
        converter = model.Converter(g2_corner(tap2), mismatch=False)
        known = law.knee * math.exp(-(tap2 - law.floor) / law.tau) / (1.2 / 64)
        thresholds = converter.thresholds(0)
        print(f"tap2 {tap2} ns: G2 threshold {thresholds[1]:.4f} of FS, known {known:.4f}")
        assert thresholds[1] == pytest.approx(known, rel=1e-9)
        assert thresholds[0] == pytest.approx(0.0, abs=1e-12)
        assert thresholds[2] == pytest.approx(0.0, abs=1e-12)
    later = model.Converter(g2_corner(7.0), mismatch=False).thresholds(0)[1]
    earlier = model.Converter(g2_corner(6.5), mismatch=False).thresholds(0)[1]
    assert earlier / later == pytest.approx(math.e)


def test_the_g2_band_holds_its_level_and_not_twice_or_half_of_it():
    converter = model.Converter(g2_corner(6.5), mismatch=False)
    edge = converter.thresholds(0)[1] * converter.group_scale(2)
    for sign in (1, -1):
        assert stage5_digit(converter, sign * 0.9 * edge) == 0
        assert stage5_digit(converter, sign * 1.1 * edge) == sign
        assert stage5_digit(converter, sign * 0.55 * edge) == 0
        assert stage5_digit(converter, sign * 1.9 * edge) == sign


@pytest.mark.parametrize("aperture, decided", [((0.5, 0.0), 1), ((0.0, 0.5), -1)])
def test_each_side_of_the_g2_band_follows_its_own_aperture(aperture, decided):
    # The side read one tau longer has its edge e times nearer zero, so at
    # 0.6 of the other edge only that side decides.
    converter = model.Converter(g2_corner(6.5, aperture), mismatch=False)
    edge = model.DecisionTime(floor=5.0, tau=0.5, knee=0.1).level_at(6.5)
    assert converter.thresholds(0)[1] * converter.group_scale(2) == pytest.approx(edge * (1 + 1 / math.e) / 2)
    digits = {sign: stage5_digit(converter, sign * 0.6 * edge) for sign in (1, -1)}
    print(f"apertures {aperture}: stage 5 digits {digits}")
    assert digits[decided] == decided
    assert digits[-decided] == 0


def test_a_deadline_before_the_floor_overranges():
    converter = model.Converter(corner(threshold=0.25, tap1=4.9), mismatch=False)
    thresholds = converter.thresholds(0)
    margins = converter.margins(0)
    print(f"tap1 before the floor: thresholds {thresholds}, margins {margins} ns")
    assert thresholds[0] == math.inf
    assert thresholds[2] == pytest.approx(0.25)
    assert margins[0] == pytest.approx(-0.1)

    # An outn deadline before the floor over-ranges G2 even though outp
    # decisions are still read.
    lopsided = model.Converter(g2_corner(4.8, aperture=(0.5, 0.0)), mismatch=False)
    assert lopsided.thresholds(0)[1] == math.inf
    assert stage5_digit(lopsided, 0.07) == 1
    assert stage5_digit(lopsided, -0.07) == 0


def test_mean_cycles_falls_with_skips():
    ideal = model.Converter(corner(), mismatch=False)
    assert ideal.mean_cycles(0, 1024) == 10.0
    skipping = model.Converter(corner(threshold=0.25), mismatch=False)
    cycles = skipping.mean_cycles(0, 4096)
    print(f"G3 threshold 1/4: {cycles:.3f} cycles")
    assert 9.0 < cycles < 10.0


# records


def test_ramp_needs_sixteen_hits_a_code():
    with pytest.raises(ValueError):
        model.ramp(1.2, hits=15)
    assert len(model.ramp(1.2, hits=16)) == (1024 + 4) * 16


@pytest.mark.parametrize("words", [[], [1024] * 20000, [-1] * 20000, list(range(1024)) * 4])
def test_garbled_or_short_ramps_are_refused(words):
    with pytest.raises(ValueError):
        model.histogram_linearity(words)


def test_sndr_of_a_known_noise():
    # A sine of amplitude 400 with white noise of rms 2 has an SNDR of
    # 10 log10(400^2 / 2 / 4) = 43.01 dB.
    samples, cycles = 4096, 2047
    noise = random.Random(7)
    words = [512 + 400 * math.sin(2 * math.pi * cycles * k / samples) + noise.gauss(0, 2) for k in range(samples)]
    assert model.sndr(words, cycles) == pytest.approx(43.01, abs=0.2)


@pytest.mark.parametrize("words, cycles", [([1.0] * 32, 3), ([1.0] * 4096, 0), ([1.0] * 4096, 2048)])
def test_sndr_refuses_a_record_that_is_not_coherent(words, cycles):
    with pytest.raises(ValueError):
        model.sndr(words, cycles)


def test_sine_is_coherent_and_inside_full_scale():
    levels, cycles = model.sine(1.2, 1024)
    assert cycles == 511
    assert max(abs(level) for level in levels) < 1.2
    with pytest.raises(ValueError):
        model.sine(1.2, 1000)
