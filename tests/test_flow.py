import pathlib
import shutil
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import flow  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "flow"


def build_work(tmp_path, drc="drc_two.rpt", antenna="antenna_two.log", slack="slack_slow_worst.rpt",
               metrics="metrics_slow_worst.json", power="power_typ.rpt"):
    reports = tmp_path / "reports" / flow.DESIGN
    logs = tmp_path / "logs" / flow.DESIGN
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    for name, target in ((drc, reports / "5_route_drc.rpt"), (antenna, reports / "drt_antennas.log"),
                         (slack, reports / "6_corner_slack.rpt"), (metrics, logs / "6_report.json"),
                         (power, reports / "6_power_typ.rpt")):
        if name:
            shutil.copy(CASES / name, target)
    return tmp_path


def test_drc_violations_are_counted():
    assert flow.drc_violations(CASES / "drc_two.rpt") == 2
    assert flow.drc_violations(CASES / "drc_clean.rpt") == 0


def test_antenna_nets_are_counted_once_each():
    assert flow.antenna_nets(CASES / "antenna_two.log") == 2
    assert flow.antenna_nets(CASES / "antenna_clean.log") == 0


def test_the_worst_corner_is_taken_in_either_order():
    assert flow.corner_slack(CASES / "slack_slow_worst.rpt") == pytest.approx((-0.818, 0.104))
    assert flow.corner_slack(CASES / "slack_fast_worst.rpt") == pytest.approx((0.375, 0.041))


def test_power_is_read_in_microwatts_with_its_activity():
    power, activity = flow.logic_power(CASES / "power_typ.rpt")
    assert power == pytest.approx(51.316, abs=1e-3)
    assert activity.startswith("ck_int 11 rising edges")


def test_the_figures_of_a_whole_run(tmp_path, capsys, monkeypatch):
    work = build_work(tmp_path)
    monkeypatch.setattr(sys, "argv", ["flow.py", "--work", str(work)])
    assert flow.main() == 0
    printed = capsys.readouterr().out
    assert "route_violations = 4\n" in printed
    assert "setup_slack_ns = -0.818\n" in printed
    assert "hold_slack_ns = 0.104\n" in printed
    assert "logic_power_uw = 51.32\n" in printed
    assert "ck_int 11 rising edges per 1 us conversion" in printed


def test_a_table_that_disagrees_with_the_flow_fails(tmp_path):
    with pytest.raises(flow.ReportError, match="disagrees"):
        flow.figures(build_work(tmp_path, metrics="metrics_disagree.json"))


@pytest.mark.parametrize("missing", ["drc", "antenna", "slack", "metrics", "power"])
def test_a_missing_report_fails(tmp_path, capsys, monkeypatch, missing):
    work = build_work(tmp_path, **{missing: None})
    monkeypatch.setattr(sys, "argv", ["flow.py", "--work", str(work)])
    assert flow.main() == 1
    assert "is missing" in capsys.readouterr().err


@pytest.mark.parametrize("reader, case", [
    (flow.drc_violations, "drc_garbled.rpt"),
    (flow.antenna_nets, "antenna_garbled.log"),
    (flow.corner_slack, "slack_garbled.rpt"),
    (flow.corner_slack, "slack_one_corner.rpt"),
    (flow.flow_slack, "metrics_no_hold.json"),
    (flow.logic_power, "power_garbled.rpt"),
    (flow.logic_power, "power_no_activity.rpt"),
])
def test_a_garbled_report_fails(reader, case):
    with pytest.raises(flow.ReportError):
        reader(CASES / case)
