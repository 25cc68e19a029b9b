import shutil
from pathlib import Path

import pytest

import flow_reports
from measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def text(name):
    return (CASES / name).read_text()


def figures(folder):
    lines = flow_reports.figures(folder, folder / "route.log")
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


@pytest.fixture
def folder(tmp_path):
    for case in ("timing_slow.rpt", "timing_fast.rpt", "power_typical.rpt", "antennas.rpt", "route.log"):
        shutil.copy(CASES / case, tmp_path / case)
    return tmp_path


def test_known_figures_of_a_routed_run(folder):
    found = figures(folder)
    assert found["setup_slack_slow_ns"] == 3.1813
    assert found["hold_slack_fast_ns"] == 0.1758
    assert found["setup_slack_ns"] == 3.1813
    assert found["hold_slack_ns"] == 0.1758
    assert found["route_violations"] == 0
    assert found["power_uw"] == pytest.approx(170.6207, rel=1e-5)
    assert found["leakage_nw"] == pytest.approx(2.412482, rel=1e-5)


def test_worst_corner_in_either_order(folder):
    # setup is worst at slow and hold at fast, and swapping the reports leaves the worst alone
    (folder / "timing_slow.rpt").write_text(text("timing_fast.rpt"))
    (folder / "timing_fast.rpt").write_text(text("timing_slow.rpt"))
    found = figures(folder)
    assert found["setup_slack_fast_ns"] == 3.1813
    assert found["hold_slack_slow_ns"] == 0.1758
    assert (found["setup_slack_ns"], found["hold_slack_ns"]) == (3.1813, 0.1758)


def test_negative_slack_reads_negative():
    reports = {
        "slow": text("timing_slow.rpt").replace("worst slack min 0.3741", "worst slack min -0.0420"),
        "fast": text("timing_fast.rpt").replace("worst slack max 5.3589", "worst slack max -1.2500"),
    }
    setup, hold, worst_setup, worst_hold = flow_reports.slacks(reports)
    assert (worst_setup, worst_hold) == (-1.25, -0.042)
    assert setup["slow"] == 3.1813


@pytest.mark.parametrize("change", [
    ("worst slack max 3.1813\n", ""),
    ("worst slack max 3.1813", "worst slack max INF"),
    ("worst slack min 0.3741\n", "worst slack min 0.3741\nworst slack min 0.5000\n"),
])
def test_missing_or_repeated_slack_fails(change):
    with pytest.raises(MeasureError):
        flow_reports.slacks({"slow": text("timing_slow.rpt").replace(*change), "fast": text("timing_fast.rpt")})


def test_garbled_slack_fails(folder):
    shutil.copy(CASES / "timing_garbled.rpt", folder / "timing_slow.rpt")
    with pytest.raises(MeasureError):
        figures(folder)


def test_last_router_pass_counts():
    log = text("route.log")
    assert flow_reports.router_violations(log) == 0
    assert flow_reports.router_violations(log.replace("Number of violations = 0.", "Number of violations = 7.")) == 7


def test_router_log_cut_short_fails():
    log = text("route.log")
    with pytest.raises(MeasureError):
        flow_reports.router_violations(log[: log.rindex("[INFO DRT-0198]")])
    with pytest.raises(MeasureError):
        flow_reports.router_violations("")


def test_antenna_violations_add_to_the_router_count(folder):
    (folder / "antennas.rpt").write_text(
        "[INFO ANT-0002] Found 2 net violations.\n[INFO ANT-0001] Found 3 pin violations.\n")
    assert figures(folder)["route_violations"] == 2
    (folder / "antennas.rpt").write_text("[INFO ANT-0002] Found 2 net violations.\n")
    with pytest.raises(MeasureError):
        figures(folder)


def test_garbled_power_fails():
    with pytest.raises(MeasureError):
        flow_reports.power(text("power_garbled.rpt"))
    with pytest.raises(MeasureError):
        flow_reports.power(text("power_typical.rpt").replace("Leakage", "Leak"))


@pytest.mark.parametrize("report", ["timing_fast.rpt", "power_typical.rpt", "antennas.rpt", "route.log"])
def test_missing_report_fails(folder, report):
    (folder / report).unlink()
    with pytest.raises(MeasureError):
        figures(folder)
