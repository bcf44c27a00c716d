import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import core_timing_summary as summary  # noqa: E402

DECK = ROOT / "benches" / "core_timing.sp"
STANDIN = ROOT / "tests" / "cases" / "core_timing_standin.spice"

# timing of the behavioural core, in ns
EXPECTED = {
    "td_full_pos_ns": 5.2, "td_full_neg_ns": 5.5, "td_full_ns": 5.5,
    "td_quarter_pos_ns": 8.0, "td_quarter_neg_ns": 7.9, "td_quarter_ns": 8.0,
    "tap1_code0_ns": 11.8, "tap1_code31_ns": 10.0, "tap1_margin_ns": 4.5,
    "tap2_code0_ns": 13.0, "tap2_code31_ns": 13.5, "tap2_margin_ns": 7.5,
    "tap3_code0_ns": 14.5, "tap3_code31_ns": 14.0, "tap3_margin_ns": 8.5,
    "period_code0_ns": 40.0, "period_code31_ns": 30.0,
}


def run_deck(tmp_path, fault):
    lines = DECK.read_text().splitlines()
    deck = tmp_path / f"core_timing_{fault}.sp"
    deck.write_text("\n".join([lines[0], f".param vdd=1.2 vref=1.2 fault={fault}",
                               f".include {STANDIN}"] + lines[1:]) + "\n")
    log = tmp_path / f"core_timing_{fault}.log"
    with log.open("w") as out:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, stdout=out,
                                stderr=subprocess.STDOUT, timeout=120)
    print(f"fault {fault}: ngspice returned {result.returncode}")
    return result.returncode, log


def good_log(tmp_path, changes=None, drop=None):
    figures = dict(EXPECTED, **(changes or {}))
    lines = ["code 0, select 0, input 1 alpha VREF: outp after 5 ns"]
    lines += [f"{name} = {value}" for name, value in figures.items() if name != drop]
    path = tmp_path / "run.log"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_deck_reads_the_known_timing_of_a_behavioural_core(tmp_path):
    code, log = run_deck(tmp_path, 0)
    assert code == 0
    figures = summary.read_figures(log)
    for name, value in EXPECTED.items():
        assert figures[name] == pytest.approx(value, abs=0.01), name


@pytest.mark.parametrize("fault, cause", [
    (1, "outn rose at the positive full-scale input"),
    (2, "no strobe edge"),
    (3, "fewer than four comparator clock edges"),
    (5, "strobe came after the comparator reset"),
    (6, "so both or neither rose"),
])
def test_deck_fails_a_broken_core(tmp_path, fault, cause):
    code, log = run_deck(tmp_path, fault)
    assert code != 0
    assert cause in log.read_text()
    with pytest.raises(summary.RunFailed):
        summary.read_figures(log)


def test_unresolved_quarter_inputs_take_the_reset(tmp_path):
    # both quarter inputs at both codes stay open until ckc falls, 20 and 15 ns
    code, log = run_deck(tmp_path, 4)
    assert code == 0
    text = log.read_text()
    assert "quarter_unresolved = 4" in text
    figures = summary.read_figures(log)
    assert figures["td_quarter_ns"] == pytest.approx(20.0, abs=0.01)
    assert figures["td_full_ns"] == pytest.approx(EXPECTED["td_full_ns"], abs=0.01)


def test_figures_are_read_from_a_log(tmp_path):
    figures = summary.read_figures(good_log(tmp_path))
    assert figures["tap2_margin_ns"] == 7.5
    assert figures["period_code31_ns"] == 30.0


def test_missing_garbled_or_failed_logs_are_refused(tmp_path):
    with pytest.raises(summary.RunFailed):
        summary.read_figures(tmp_path / "absent.log")
    with pytest.raises(summary.RunFailed):
        summary.read_figures(good_log(tmp_path, drop="tap3_margin_ns"))
    with pytest.raises(summary.RunFailed):
        summary.read_figures(good_log(tmp_path, changes={"td_full_ns": "5.x"}))
    with pytest.raises(summary.RunFailed):
        summary.read_figures(good_log(tmp_path, changes={"td_full_ns": "nan"}))
    path = good_log(tmp_path)
    path.write_text(path.read_text() + " meas tran t_ck4 when v(xdut.ckc)=0.6 rise=4 failed!\n")
    with pytest.raises(summary.RunFailed):
        summary.read_figures(path)
    for line in ["error: no strobe edge at code 0, select 2",
                 'doAnalyses: TRAN:  Timestep too small; time = 2.32712e-07: trouble with node "xdut.ibias"',
                 "tran simulation(s) aborted"]:
        path = good_log(tmp_path)
        path.write_text(path.read_text() + line + "\n")
        with pytest.raises(summary.RunFailed):
            summary.read_figures(path)


def test_spread_is_the_sample_sigma_over_the_mean():
    assert summary.spread_percent([9.0, 11.0]) == pytest.approx(14.142, abs=0.001)
    assert summary.spread_percent([18.0, 22.0, 20.0]) == pytest.approx(10.0)
    with pytest.raises(ValueError):
        summary.spread_percent([10.0])
    with pytest.raises(ValueError):
        summary.spread_percent([])


def test_least_margin_is_found_in_either_order():
    first = {"a": {"tap1_margin_ns": 1.5}, "b": {"tap1_margin_ns": -0.5}}
    second = {"b": {"tap1_margin_ns": -0.5}, "a": {"tap1_margin_ns": 1.5}}
    assert summary.least(first, "tap1_margin_ns") == ("b", -0.5)
    assert summary.least(second, "tap1_margin_ns") == ("b", -0.5)
    assert summary.least({"a": None, "b": {"tap1_margin_ns": 2.0}}, "tap1_margin_ns") == ("b", 2.0)
    with pytest.raises(ValueError):
        summary.least({"a": None}, "tap1_margin_ns")


def test_summary_writes_the_table_and_fails_on_a_missing_run(tmp_path):
    corners, samples = tmp_path / "corners", tmp_path / "samples"
    runs = [(corners, corner) for corner in summary.CORNERS]
    runs += [(samples, f"typ_sample_{number}") for number in range(1, summary.SAMPLES + 1)]
    for number, (folder, run) in enumerate(runs):
        log = folder / "spec" / "core_timing" / run / "run.log"
        log.parent.mkdir(parents=True)
        period = 40.0 + (number % 2) * 2.0
        log.write_text(good_log(tmp_path, changes={"period_code0_ns": period}).read_text())
    output = tmp_path / "out" / "core_timing.txt"
    assert summary.main(["summary", str(corners), str(samples), str(output)]) == 0
    text = output.read_text()
    assert "mean 41.000 ns, sigma 2.57 % of the mean" in text
    assert "least tap1_margin_ns over the runs that finished: 4.500" in text

    (samples / "spec" / "core_timing" / "typ_sample_4" / "run.log").unlink()
    assert summary.main(["summary", str(corners), str(samples), str(output)]) == 1
    text = output.read_text()
    assert "sigma not computed: 1 of 10 samples failed" in text
    assert "typ_sample_4" in text.split("Failed runs")[1]
