import pathlib

import pytest

from siltrimsar import characterise, model
from siltrimsar.characterise import ReadError

ROOT = pathlib.Path(__file__).resolve().parents[1]
CDAC = (ROOT / "cells" / "cdac.spice").read_text()
RINGOSC = ROOT / "cells" / "ringosc.py"


# figures printed by the decks


def test_figures_take_the_last_value_of_each_name():
    text = "step_mv = 1\nnoise run\nstep_mv = 580.5\n  noise_uv = 2.286e+02\n"
    assert characterise.figures(text, ["step_mv", "noise_uv"]) == {"step_mv": 580.5, "noise_uv": 228.6}


@pytest.mark.parametrize("text", ["noise_uv = 228\n", "step_mv = \nnoise_uv = 1\n", "step_mv = abc\nnoise_uv = 1\n",
                                  "step_mv = nan\nnoise_uv = 1\n", "step_mv = 1 mV\nnoise_uv = 1\n"])
def test_missing_or_garbled_figures_are_an_error(text):
    with pytest.raises(ReadError):
        characterise.figures(text, ["step_mv", "noise_uv"])


def test_spice_numbers_keep_their_scale():
    assert characterise.spice_value("1.7u") == pytest.approx(1.7e-6)
    assert characterise.spice_value("40f") == pytest.approx(40e-15)
    assert characterise.spice_value("2meg") == pytest.approx(2e6)
    assert characterise.spice_value("3") == 3
    with pytest.raises(ReadError):
        characterise.spice_value("u1.7")


# DAC netlist


def test_the_dac_netlist_holds_a_binary_array_and_a_dummy_a_side():
    units = characterise.dac_units(CDAC)
    for side in model.SIDES:
        assert [len(group) for group in units[side]] == [1] + list(model.GROUP_UNITS)
        assert all(unit.area == pytest.approx(2.89) for group in units[side] for unit in group)


def test_a_dropped_unit_moves_the_model():
    text = CDAC.replace("XCp1_17 top_p bpp1 cap_cmim w=1.7u l=1.7u\n", "")
    units = characterise.dac_units(text)
    assert len(units["p"][1]) == 255
    assert len(units["n"][1]) == 256


def test_a_unit_on_a_wrong_plate_is_an_error():
    text = CDAC.replace("XCn3_0 top_n bpn3 ", "XCn3_0 top_n bpp3 ")
    with pytest.raises(ReadError, match="no bottom plate of side n"):
        characterise.dac_units(text)


@pytest.mark.parametrize("change", [
    lambda text: text.replace(".subckt cdac", ".subckt other"),
    lambda text: text.replace(".ends cdac", ""),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("XCpd ")),
    lambda text: text.replace("XCn9_0 top_n bpn9 cap_cmim w=1.7u l=1.7u", "XCn9_0 top_n bpn9 cap_cmim"),
    lambda text: text + "\n" + text,
])
def test_missing_or_garbled_dac_netlists_are_an_error(change):
    with pytest.raises(ReadError):
        characterise.dac_units(change(CDAC))


def test_includes_are_spliced_and_a_missing_one_is_an_error(tmp_path):
    (tmp_path / "inner.spice").write_text(".subckt inner a b\nR1 a b 1k\n.ends inner\n")
    (tmp_path / "top.spice").write_text('* top\n.include "inner.spice"\n')
    text = characterise.expand(tmp_path / "top.spice")
    assert characterise.subcircuit(text, "inner")[1] == "R1 a b 1k"
    (tmp_path / "broken.spice").write_text(".include missing.spice\n")
    with pytest.raises(ReadError):
        characterise.expand(tmp_path / "broken.spice")
    with pytest.raises(ReadError):
        characterise.expand(tmp_path / "absent.spice")


def test_ring_base_is_read_from_its_generator(tmp_path):
    assert characterise.ringosc_base(RINGOSC) == 28
    for text in ("", "BASE_FINGERS = 32\nBASE_FINGERS = 16\n", "BASE_FINGERS = many\n", "BASE_FINGERS = 0\n"):
        path = tmp_path / "ring.py"
        path.write_text(text)
        with pytest.raises(ReadError):
            characterise.ringosc_base(path)


# top-plate parasitic


def test_parasitic_is_recovered_from_the_group_1_step():
    unit = 4.6e-15
    arrays = {"p": 512 * unit, "n": 512 * unit}
    first = {"p": 256 * unit, "n": 256 * unit}
    extra = 80e-15
    step = 2 * 256 * unit / (512 * unit + extra) * 1.2 / 2
    assert characterise.parasitic(step, 1.2, first, arrays) == pytest.approx(extra, rel=1e-6)
    with pytest.raises(ReadError):
        characterise.parasitic(0.7, 1.2, first, arrays)
    with pytest.raises(ReadError):
        characterise.parasitic(-0.5, 1.2, first, arrays)


# comparator periods


def edge(times, at, rise=True, low=0.0, high=1.2):
    return [(high if t >= at else low) if rise else (low if t >= at else high) for t in times]


def waves(times, outp_at=None, outn_at=None, tcp=0, tcn=0):
    ckc = [1.2 if 10.0 <= t < 20.0 else 0.0 for t in times]
    return {
        "ckc": ckc,
        "strobe": edge(times, 14.0),
        "ck_int": edge(times, 15.0),
        "tcp": [1.2 * tcp if t >= 14.0 else 0.0 for t in times],
        "tcn": [1.2 * tcn if t >= 14.0 else 0.0 for t in times],
        "outp": edge(times, outp_at) if outp_at is not None else [0.0] * len(times),
        "outn": edge(times, outn_at) if outn_at is not None else [0.0] * len(times),
    }


TIMES = [index * 0.05 for index in range(401)]


def test_a_period_reads_its_decision_strobe_and_side():
    read = characterise.read_period(TIMES, waves(TIMES, outp_at=13.0, tcp=1), 0.6)
    assert read.side == 1
    assert read.digit == 1
    assert read.decided == pytest.approx(3.0, abs=0.06)
    assert read.strobe == pytest.approx(4.0, abs=0.06)

    late = characterise.read_period(TIMES, waves(TIMES, outn_at=14.6), 0.6)
    assert (late.side, late.digit) == (-1, 0)
    assert late.decided == pytest.approx(4.6, abs=0.06)

    after = characterise.read_period(TIMES, waves(TIMES, outp_at=17.0), 0.6)
    assert (after.side, after.digit) == (1, 0)
    assert after.decided == pytest.approx(7.0, abs=0.06)

    open_ = characterise.read_period(TIMES, waves(TIMES), 0.6)
    assert (open_.side, open_.digit, open_.decided) == (0, 0, None)


def test_an_output_after_ckc_falls_is_no_decision():
    read = characterise.read_period(TIMES, waves(TIMES, outp_at=20.5), 0.6)
    assert (read.side, read.decided) == (0, None)


def test_the_first_output_to_rise_sets_the_side():
    read = characterise.read_period(TIMES, waves(TIMES, outp_at=16.0, outn_at=13.0, tcn=1), 0.6)
    assert read.side == -1


def test_a_digit_against_the_side_is_kept_and_marked():
    read = characterise.read_period(TIMES, waves(TIMES, outn_at=13.0, tcp=1), 0.6)
    assert (read.side, read.digit, read.crossed) == (-1, 1, True)
    assert not characterise.read_period(TIMES, waves(TIMES, outn_at=13.0, tcn=1), 0.6).crossed
    assert not characterise.read_period(TIMES, waves(TIMES, outn_at=14.6), 0.6).crossed


@pytest.mark.parametrize("name, change", [
    ("strobe", lambda values: [0.0] * len(values)),
    ("ck_int", lambda values: [0.0] * len(values)),
    ("ckc", lambda values: [1.2 if t >= 10.0 else 0.0 for t in TIMES]),
    ("ckc", lambda values: [0.0] * len(values)),
    ("outp", lambda values: values[:-1]),
    ("tcn", lambda values: values[:-1] + [float("nan")]),
])
def test_a_garbled_period_is_an_error(name, change):
    garbled = waves(TIMES, outp_at=13.0, tcp=1)
    garbled[name] = change(garbled[name])
    with pytest.raises(ValueError):
        characterise.read_period(TIMES, garbled, 0.6)


# time comparator resolution


def ramp(times, start, stop, high=1.2):
    """A linear rise from 0 at start to high at stop."""
    return [0.0 if t <= start else high if t >= stop else high * (t - start) / (stop - start) for t in times]


def test_a_resolution_reads_its_margin_to_the_capture():
    resolved = waves(TIMES, outp_at=13.0)
    resolved["tcp"] = ramp(TIMES, 14.1, 14.5)
    resolved["outp"] = ramp(TIMES, 12.9, 13.3)
    found = characterise.read_resolution(TIMES, resolved, 1.2)
    assert found.strobe == pytest.approx(4.0, abs=0.06)
    assert found.capture == pytest.approx(5.0, abs=0.06)
    assert found.settled == pytest.approx(4.46, abs=0.03)
    assert found.midway == pytest.approx(4.3, abs=0.03)
    assert found.margin == pytest.approx(0.54, abs=0.07)
    assert found.edge == pytest.approx(0.32, abs=0.01)
    assert found.off_rail == pytest.approx(0.0)


def test_both_outputs_low_leave_no_resolution_to_wait_for():
    found = characterise.read_resolution(TIMES, waves(TIMES, outn_at=14.6), 1.2)
    assert (found.settled, found.midway) == (None, None)
    assert found.margin == float("inf")
    assert found.tcp == found.tcn == 0.0


def test_an_output_caught_on_its_way_is_off_its_rail():
    late = waves(TIMES)
    late["tcn"] = ramp(TIMES, 14.5, 15.5)
    found = characterise.read_resolution(TIMES, late, 1.2)
    assert found.tcn == pytest.approx(0.5, abs=0.06)
    assert found.off_rail == pytest.approx(0.5, abs=0.06)
    rising = waves(TIMES)
    rising["tcp"] = ramp(TIMES, 14.2, 15.4)
    found = characterise.read_resolution(TIMES, rising, 1.2)
    assert found.settled == pytest.approx(5.28, abs=0.03)
    assert found.margin == pytest.approx(-0.28, abs=0.07)
    twice = waves(TIMES)
    twice["tcn"] = ramp(TIMES, 14.5, 16.5)
    assert characterise.read_resolution(TIMES, twice, 1.2).off_rail == pytest.approx(0.25, abs=0.06)


def test_a_held_output_from_before_the_strobe_is_an_error():
    held = waves(TIMES)
    held["tcp"] = [1.2] * len(TIMES)
    with pytest.raises(ReadError):
        characterise.read_resolution(TIMES, held, 1.2)


@pytest.mark.parametrize("name", ["ck_int", "strobe", "ckc"])
def test_a_resolution_without_its_edges_is_an_error(name):
    garbled = waves(TIMES, outp_at=13.0, tcp=1)
    garbled[name] = [0.0] * len(TIMES)
    with pytest.raises(ReadError):
        characterise.read_resolution(TIMES, garbled, 1.2)


# decision-time fit


def law_points(offset, floor=5.0, tau=0.6, knee=0.06, octaves=14):
    law = model.DecisionTime(floor=floor, tau=tau, knee=knee)
    levels = [sign * 1.16 * 2.0 ** -octave for octave in range(octaves + 1) for sign in (1, -1)]
    return levels, [law(level + offset) for level in levels]


@pytest.mark.parametrize("offset", [0.0, 4e-4, -2.5e-4, 1.3e-3])
def test_fit_recovers_a_known_law_and_offset(offset):
    levels, times = law_points(offset)
    law, found, rms = characterise.fit_decision_time(levels, times, floor=5.0)
    print(f"offset {offset * 1e6:+.0f} uV: found {found * 1e6:+.2f} uV, tau {law.tau:.4f} ns")
    assert law.tau == pytest.approx(0.6, rel=0.01)
    assert law.knee == pytest.approx(0.06, rel=0.02)
    assert law.floor == 5.0
    assert found == pytest.approx(offset, abs=2e-6)
    assert rms < 0.005


def test_fit_keeps_decisions_near_the_floor_out_of_the_law():
    levels, times = law_points(0.0)
    # the largest inputs decide a little late, as full scale does in the core
    times = [t + (0.4 if abs(level) > 0.5 else 0.0) for level, t in zip(levels, times)]
    law, found, _ = characterise.fit_decision_time(levels, times, floor=5.4)
    assert law.tau == pytest.approx(0.6, rel=0.01)
    assert law(1.0) == 5.4


def test_fit_needs_both_signs_and_enough_points():
    levels, times = law_points(0.0)
    positive = [(level, t) for level, t in zip(levels, times) if level > 0]
    with pytest.raises(ReadError):
        characterise.fit_decision_time([p[0] for p in positive], [p[1] for p in positive], floor=5.0)
    with pytest.raises(ReadError):
        characterise.fit_decision_time(levels[:6], times[:6], floor=5.0)
    with pytest.raises(ReadError):
        characterise.fit_decision_time(levels, times[:-1], floor=5.0)


def test_a_falling_law_is_refused():
    levels, times = law_points(0.0)
    flipped = [10.0 - t for t in times]
    with pytest.raises(ReadError):
        characterise.fit_decision_time(levels, flipped, floor=1.0)
