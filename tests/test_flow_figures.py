from pathlib import Path

import pytest

from flow import flow_figures as figures

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


# TIMING
def test_slack_known_answers():
    assert figures.setup_slack_ns([case("timing_slow.rpt")]) == pytest.approx(0.5482, abs=1e-6)
    assert figures.hold_slack_ns([case("timing_slow.rpt")]) == pytest.approx(0.6762, abs=1e-6)


def test_negative_slack_keeps_its_sign():
    assert figures.setup_slack_ns([case("timing_violated.rpt")]) == pytest.approx(-0.7802, abs=1e-6)


@pytest.mark.parametrize("order", [("timing_slow.rpt", "timing_fast.rpt"), ("timing_fast.rpt", "timing_slow.rpt")])
def test_worst_corner_in_either_order(order):
    reports = [case(name) for name in order]
    assert figures.setup_slack_ns(reports) == pytest.approx(0.5482, abs=1e-6)
    assert figures.hold_slack_ns(reports) == pytest.approx(0.1817, abs=1e-6)


@pytest.mark.parametrize("order", [("timing_violated.rpt", "timing_fast.rpt"), ("timing_fast.rpt", "timing_violated.rpt")])
def test_violated_corner_wins_in_either_order(order):
    reports = [case(name) for name in order]
    assert figures.setup_slack_ns(reports) == pytest.approx(-0.7802, abs=1e-6)
    assert figures.hold_slack_ns(reports) == pytest.approx(0.0316, abs=1e-6)


@pytest.mark.parametrize("text", [
    "",
    "worst slack min 0.6762\n",
    "worst slack max 0.5482\nworst slack max 0.4000\nworst slack min 0.6762\n",
    "worst slack max 0,5482\nworst slack min 0.6762\n",
    "worst slack max 1e+30\nworst slack min 0.6762\n",
])
def test_garbled_timing_report_raises(text):
    with pytest.raises(figures.FigureError):
        figures.setup_slack_ns([case("timing_fast.rpt"), text])


def test_unconstrained_design_raises():
    with pytest.raises(figures.FigureError):
        figures.hold_slack_ns([case("timing_unconstrained.rpt")])


def test_no_timing_report_raises():
    with pytest.raises(figures.FigureError):
        figures.setup_slack_ns([])


# ROUTING
def test_drc_counts_the_final_markers():
    assert figures.drc_violations(case("route_drc.rpt"), case("route.log")) == 3


def test_drc_report_disagreeing_with_the_log_raises():
    two_entries = case("route_drc.rpt").split("  violation type: Cut Short")[0]
    with pytest.raises(figures.FigureError):
        figures.drc_violations(two_entries, case("route.log"))


def test_route_log_without_a_count_raises():
    with pytest.raises(figures.FigureError):
        figures.drc_violations("", "[INFO DRT-0194] Start detail routing.\n")


def test_antenna_takes_the_last_check():
    assert figures.antenna_violations(case("route.log"), case("antenna.rpt")) == 2


@pytest.mark.parametrize("log, report", [
    ("[INFO ANT-0002] Found 0 net violations.\n", "Net net12\n"),
    ("[INFO ANT-0002] Found 2 net violations.\n", ""),
    ("[INFO GRT-0012] Found 0 antenna violations.\n", ""),
])
def test_antenna_mismatch_or_missing_check_raises(log, report):
    with pytest.raises(figures.FigureError):
        figures.antenna_violations(log, report)


def test_open_nets():
    assert figures.open_nets(case("timing_fast.rpt")) == 1
    with pytest.raises(figures.FigureError):
        figures.open_nets("open_nets many\n")
    with pytest.raises(figures.FigureError):
        figures.open_nets("worst slack max 0.5482\n")


@pytest.mark.parametrize("order", [("timing_slow.rpt", "timing_fast.rpt"), ("timing_fast.rpt", "timing_slow.rpt")])
def test_violations_add_up(order):
    reports = [case(name) for name in order]
    total = figures.violations(case("route_drc.rpt"), case("route.log"), case("antenna.rpt"), reports)
    assert total == 3 + 2 + 1


# COMMAND
def test_command_prints_the_figures(capsys):
    status = figures.main([
        "--drc", str(CASES / "route_drc.rpt"), "--route-log", str(CASES / "route.log"),
        "--antenna", str(CASES / "antenna.rpt"), str(CASES / "timing_slow.rpt"), str(CASES / "timing_fast.rpt"),
    ])
    assert status == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 0.5482",
        "hold_slack_ns = 0.1817",
        "violations = 6",
    ]


def test_command_fails_on_a_missing_report(tmp_path, capsys):
    status = figures.main([
        "--drc", str(tmp_path / "5_route_drc.rpt"), "--route-log", str(CASES / "route.log"),
        "--antenna", str(CASES / "antenna.rpt"), str(CASES / "timing_slow.rpt"),
    ])
    assert status == 1
    assert capsys.readouterr().out == ""
