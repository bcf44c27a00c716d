import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import codes  # noqa: E402
import codes_deck  # noqa: E402
from siltrimsar import codes_plan  # noqa: E402

WIDTH = len(codes.COLUMNS)


def write(tmp_path, lines):
    path = tmp_path / "codes.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_waveforms_are_read_in_nanoseconds(tmp_path):
    row = lambda t, v: " ".join(f"{t:e} {v}" for _ in range(WIDTH))
    time, wave = codes.read_waveforms(write(tmp_path, [row(0.0, 0.0), row(1e-6, 1.2)]))
    assert time == pytest.approx([0.0, 1000.0])
    assert wave["drdy"] == pytest.approx([0.0, 1.2])


def test_a_short_line_is_refused(tmp_path):
    good = " ".join("0 0" for _ in range(WIDTH))
    with pytest.raises(ValueError):
        codes.read_waveforms(write(tmp_path, [good, "0 0 0"]))


def test_a_garbled_or_empty_record_is_refused(tmp_path):
    good = " ".join("0 0" for _ in range(WIDTH))
    with pytest.raises(ValueError):
        codes.read_waveforms(write(tmp_path, [good, good.replace("0", "x", 1)]))
    with pytest.raises(ValueError):
        codes.read_waveforms(write(tmp_path, []))


def test_power_line_is_read(tmp_path):
    path = tmp_path / "power.txt"
    path.write_text("analog_power_uw = 1.801234e+01\n")
    assert codes.read_power(path) == pytest.approx(18.01234)


@pytest.mark.parametrize("text", ["", "analog_power_uw\n", "idd = 1.0e-6\n", "analog_power_uw = n/a\n"])
def test_missing_or_garbled_power_fails(tmp_path, text):
    path = tmp_path / "power.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        codes.read_power(path)


def test_absent_power_file_fails(tmp_path):
    with pytest.raises(ValueError):
        codes.read_power(tmp_path / "power.txt")


# conversions, trim switch and figures on a made-up record

VDD = 1.2
PLAN = [("offset", x) for x in (-0.375, -0.125, 0.125, 0.375)] + [("static", -479.5), ("static", 480.5)]


def record(plan, words, ends, switch, step=1.0):
    """Waveforms of conversions that end (DRDY rises) at the given times after their sample edges."""
    period, acquisition = 1000.0, 250.0
    stop = len(plan) * period + acquisition
    time = [index * step for index in range(int(stop / step) + 1)]

    def latest(t):
        done = [n for n in range(len(plan)) if n * period + acquisition + ends[n] <= t]
        return done[-1] if done else None

    def drdy(t):
        n = latest(t)
        return VDD if n is not None and t < (n + 1) * period + acquisition else 0.0

    def ckc(t):
        # eleven ckc periods of 40 ns from 10 ns after each sample edge
        n = int(t // period)
        since = t - (n * period + acquisition + 10.0)
        return VDD if 0 <= since < 440 and since % 40 < 20 else 0.0

    wave = {"clk": [VDD if t % period < acquisition else 0.0 for t in time],
            "drdy": [drdy(t) for t in time],
            "tflag": [0.0 for t in time],
            "ckc": [ckc(t) for t in time],
            "trim": [VDD if switch is not None and t >= switch else 0.0 for t in time]}
    for bit in range(10):
        wave[f"dout{bit}"] = [VDD if latest(t) is not None and words[latest(t)] >> bit & 1 else 0.0 for t in time]
    return time, wave


WORDS = [511, 511, 512, 512, 32, 992]
ENDS = [400.0] * 6


def test_words_and_margins_are_read_from_the_record():
    time, wave = record(PLAN, WORDS, ENDS, switch=3700.0)
    results = codes.conversions(time, wave, VDD, PLAN)
    assert [r["code"] for r in results] == WORDS
    assert all(r["ready"] for r in results)
    assert [r["margin"] for r in results] == pytest.approx([350.0] * 6, abs=1.5)
    assert [r["cycles"] for r in results] == [10] * 6


def test_the_trim_switch_follows_the_last_offset_drdy():
    time, wave = record(PLAN, WORDS, ENDS, switch=3700.0)
    switched, settle = codes.trim_switch(time, wave, VDD, PLAN)
    print(f"switched at {switched:.1f} ns, {settle:.1f} ns before the next sample edge")
    assert switched == pytest.approx(3700.0, abs=1.0)
    assert settle == pytest.approx(550.0, abs=1.0)


@pytest.mark.parametrize("switch", [None, 3500.0, 4300.0, 2800.0])
def test_a_missing_or_misplaced_trim_switch_fails(switch):
    # 3650 ns is the last offset conversion's DRDY, 4250 ns the next sample edge
    time, wave = record(PLAN, WORDS, ENDS, switch=switch)
    with pytest.raises(ValueError):
        codes.trim_switch(time, wave, VDD, PLAN)


def test_a_second_trim_switch_fails():
    time, wave = record(PLAN, WORDS, ENDS, switch=3700.0)
    wave["trim"] = [0.0 if 4600 <= t < 4700 else value for t, value in zip(time, wave["trim"])]
    with pytest.raises(ValueError):
        codes.trim_switch(time, wave, VDD, PLAN)


def test_figures_remove_the_corrected_offset():
    time, wave = record(PLAN, WORDS, ENDS, switch=3700.0)
    results = codes.conversions(time, wave, VDD, PLAN)

    # words 511, 511, 512, 512 give a raw offset of 0; the rows then carry
    # h - h0 = 0.2 less
    found = codes.figures(results, -0.2)
    print(found)
    assert found["offset_raw_lsb"] == pytest.approx(0.0)
    assert found["offset_lsb"] == pytest.approx(-0.2)
    # -479.5 reads 32 (centre -479.5) and 480.5 reads 992 (centre 480.5)
    assert found["signed_error_lsb"] == pytest.approx(-0.2)
    assert found["error_lsb"] == pytest.approx(0.2)
    assert found["end_margin_ns"] == pytest.approx(350.0, abs=1.5)
    assert found["static_comparisons"] == 10
    assert "flag_input_error_lsb" not in found


def test_a_conversion_without_drdy_counts_as_full_scale():
    ends = ENDS[:5] + [960.0]
    time, wave = record(PLAN, WORDS, ends, switch=3700.0)
    results = codes.conversions(time, wave, VDD, PLAN)
    assert not results[-1]["ready"]
    assert codes.figures(results, 0.0)["error_lsb"] == 1024.0


def test_figures_need_offset_and_static_conversions():
    results = [dict(group="static", x=0.5, code=512, ready=True, margin=300.0, cycles=10)]
    with pytest.raises(ValueError):
        codes.figures(results, 0.0)


def test_a_record_that_ends_early_fails():
    time, wave = record(PLAN, WORDS, ENDS, switch=3700.0)
    cut = len(time) - 300
    with pytest.raises(ValueError):
        codes.conversions(time[:cut], {name: values[:cut] for name, values in wave.items()}, VDD, PLAN)


@pytest.mark.parametrize("text", ["", "core_delvto_mv = n/a\n", "delvto = 1.0\n"])
def test_a_missing_or_garbled_printed_figure_fails(text):
    with pytest.raises(ValueError):
        codes.printed(text, "core_delvto_mv")


def test_the_last_printed_figure_is_read():
    assert codes.printed("core_delvto_mv = 1.5\ncore_delvto_mv = -2.25e+00\n", "core_delvto_mv") == -2.25


# deck


def test_the_trim_switches_at_the_last_offset_conversion():
    assert codes_deck.arm_ns(codes_plan.sequence()) == pytest.approx(3250.0)
    assert codes_deck.arm_ns(PLAN) == pytest.approx(3250.0)


@pytest.mark.parametrize("plan", [[("static", 1.5)], [("offset", 0.1), ("static", 1.5), ("offset", 0.2)],
                                  [("offset", 0.1), ("offset", 0.2)]])
def test_a_plan_without_leading_offset_conversions_is_refused(plan):
    with pytest.raises(ValueError):
        codes_deck.arm_ns(plan)


def test_trim_pins_hold_or_switch_each_bit():
    # 0 to 19 (10011): bits 4, 1 and 0 switch on, 3 and 2 stay low
    assert codes_deck.trim_pins(0, 19).splitlines() == [
        "Rt4 trim_on TRIM4 1k", "Rt3 TRIM3 0 1k", "Rt2 TRIM2 0 1k", "Rt1 trim_on TRIM1 1k", "Rt0 trim_on TRIM0 1k"]
    # 5 (00101) to 6 (00110): bit 2 stays high, bit 1 switches on, bit 0 off
    lines = codes_deck.trim_pins(5, 6).splitlines()
    assert "Vt2 t2 0 {vdd}" in lines and "Rt2 t2 TRIM2 1k" in lines
    assert "Rt1 trim_on TRIM1 1k" in lines and "Rt0 trim_off TRIM0 1k" in lines
    with pytest.raises(ValueError):
        codes_deck.trim_pins(0, 32)


def test_the_deck_holds_the_run_and_draws_the_core_first():
    text = codes_deck.deck(19, "/run/header.spice", "/run/cells.spice", "/kit/stdcells.spice", "./logic.vvp",
                           codes_plan.sequence())
    lines = text.splitlines()
    assert lines[0] == "SILTRIMSAR codes bench"
    for wanted in (".include /run/header.spice", ".include /run/cells.spice", ".include $ROOT/cells/siltrimsar.spice",
                   "set num_threads=1", "tran 0.5n 24250n 0 10n", "print core_delvto_mv"):
        assert wanted in lines
    assert 'sim_args=["./logic.vvp"]' in text
    assert "offset conversions at trim code 0, the rest at 19" in text

    # the converter is the deck's only subcircuit instance, and its own
    # first instance is the decision core
    instances = [line.split()[0] for line in lines if line.startswith(("X", "x"))]
    assert instances == ["Xdut"]
    top = (codes.ROOT / "cells" / "siltrimsar.spice").read_text().splitlines()
    first = next(line for line in top if line.startswith(("X", "x")))
    assert first.split()[-1] == "decision_core"

    # the saved vectors are the columns that are read
    saved = next(line for line in lines if line.startswith("wrdata"))
    assert len(saved.split()) - 2 == len(codes.COLUMNS)


def test_a_run_without_offset_conversions_holds_its_code():
    plan = [("lead", 480.5), ("static", -479.5), ("edge", 100.25)]
    text = codes_deck.deck(19, "/run/header.spice", "/run/cells.spice", "/kit/stdcells.spice", "./logic.vvp", plan)
    lines = text.splitlines()
    assert "every conversion at trim code 19" in text
    assert not any(line.startswith(("Varm", "Atrig", "Aswap")) for line in lines)
    # 19 is 10011, every pin held through 1 kohm, and trim_on resting low
    assert "Vt4 t4 0 {vdd}" in lines and "Rt3 TRIM3 0 1k" in lines and "Rt0 t0 TRIM0 1k" in lines
    assert "Rtrim_on trim_on 0 1k" in lines
    assert "tran 0.5n 3250n 0 10n" in lines
    assert "meas tran idd avg i(vdd) from=1000n to=2000n" in lines


def test_a_run_without_static_conversions_measures_no_power():
    plan = [("lead", 480.5), ("flag", 0.1), ("edge", 100.25)]
    text = codes_deck.deck(19, "/run/header.spice", "/run/cells.spice", "/kit/stdcells.spice", "./logic.vvp", plan)
    assert "power.txt" not in text
    assert "idd" not in text


def test_the_deck_sets_its_truncation_and_keeps_the_header_reltol():
    lines = codes_deck.deck(19, "/h", "/c", "/s", "./l.vvp", codes_plan.sequence()).splitlines()
    assert f"set xtrtol={codes_deck.XTRTOL}" in lines
    assert ".options vntol=1e-6" in lines
    assert not any("reltol" in line for line in lines if line.startswith(".options"))


# plan


def test_the_plan_holds_offsets_first_and_leaves_out_what_is_asked():
    full = codes_plan.sequence()
    assert [group for group, _ in full[:4]] == ["offset"] * 4
    assert len(full) == 24
    assert len(codes_plan.sequence(flags=False)) == 22
    assert [group for group, _ in codes_plan.sequence(flags=False, edges=False)].count("static") == 16
    assert len(codes_plan.sequence(flags=False, edges=False)) == 20


@pytest.mark.parametrize("count", [1, 2, 3, 7])
def test_parts_cover_the_plan_once_and_lead_in_with_the_input_before(count):
    plan = codes_plan.sequence()
    parts = codes_plan.parts(plan, count)
    print([(lead, len(part)) for lead, part in parts])
    assert len(parts) == count
    assert [entry for _, part in parts for entry in part] == plan
    assert parts[0][0] is None
    for (_, before), (lead, _) in zip(parts, parts[1:]):
        assert lead == before[-1]


@pytest.mark.parametrize("count", [0, 25])
def test_a_plan_cannot_be_split_into_more_parts_than_conversions(count):
    with pytest.raises(ValueError):
        codes_plan.parts(codes_plan.sequence(), count)


def test_lead_in_conversions_are_read_but_not_returned():
    plan = [("lead", 0.375)] + PLAN[4:]
    words = [512, 32, 992]
    time, wave = record(plan, words, [400.0] * 3, switch=None)
    results = codes.conversions(time, wave, VDD, plan, lead=1, first=6)
    assert [result["code"] for result in results] == [32, 992]
    assert [result["group"] for result in results] == ["static", "static"]


# runs side by side


class Finished:
    def __init__(self, status):
        self.status = status

    def wait(self):
        return self.status

    def kill(self):
        pass


def fake_start(outcomes):
    """A start() whose runs end at once, writing the log that outcomes gives for each run."""
    def start(env, folder, code, plan):
        folder.mkdir(parents=True, exist_ok=True)
        index = int(folder.name[len("part"):])
        (folder / "codes.log").write_text(outcomes[index])
        return Finished(0), open(folder / "start.log", "w")
    return start


def test_runs_side_by_side_return_their_logs_in_order(tmp_path, monkeypatch):
    monkeypatch.setattr(codes, "start", fake_start(["core_delvto_mv = 1\n", "core_delvto_mv = 2\n"]))
    folders, texts = codes.simulate({"run": tmp_path}, 15, [[("offset", 0.1)], [("static", 1.5)]])
    assert [folder.name for folder in folders] == ["part0", "part1"]
    assert texts == ["core_delvto_mv = 1\n", "core_delvto_mv = 2\n"]


def test_a_run_that_stops_fails_the_bench(tmp_path, monkeypatch):
    stop = "doAnalyses: TRAN:  Timestep too small; time = 6.3e-06\n"
    monkeypatch.setattr(codes, "start", fake_start(["core_delvto_mv = 1\n", stop]))
    with pytest.raises(RuntimeError):
        codes.simulate({"run": tmp_path}, 15, [[("offset", 0.1)], [("static", 1.5)]])
