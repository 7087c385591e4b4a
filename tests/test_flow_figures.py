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


# POWER
def edited(name, old, new):
    text = case(name)
    assert old in text
    return text.replace(old, new)


def test_logic_power_known_answer():
    assert figures.power_mw(case("power_tt.rpt")) == pytest.approx(0.096794, abs=1e-6)


def test_power_breakdown_keeps_the_groups_apart():
    rows = figures.power_breakdown(case("power_tt.rpt"))
    assert rows["Clock"] == pytest.approx([2.7489e-05, 1.5897e-05, 5.7197e-11, 4.3387e-05])
    assert rows["Sequential"][1] == 0.0


def test_activity_annotation_counts_the_dump():
    assert figures.activity_annotation(case("power_tt.rpt")) == 912


@pytest.mark.parametrize("old, new", [
    ("9.6794e-05 100.0%", "9.67g4e-05 100.0%"),
    ("9.6794e-05 100.0%", "nan 100.0%"),
    ("Total                7.8544e-05", "Totals               7.8544e-05"),
    ("9.6794e-05 100.0%", "1.9359e-04 100.0%"),
    ("Clock                2.7489e-05", "Clock                5.4978e-05"),
    ("Combinational        1.0400e-05 2.3517e-06", "Combinational        1.0400e-05 -2.3517e-06"),
    ("Pad   ", "Pads  "),
])
def test_garbled_power_report_raises(old, new):
    with pytest.raises(figures.FigureError):
        figures.power_mw(edited("power_tt.rpt", old, new))


def test_groups_not_adding_up_to_the_total_raise():
    sequential = "4.0655e-05 0.0000e+00 2.3418e-10 4.0655e-05"
    text = edited("power_tt.rpt", sequential, sequential.replace("4.0655", "2.0655"))
    with pytest.raises(figures.FigureError):
        figures.power_mw(text)


def test_second_total_line_raises():
    total = [line for line in case("power_tt.rpt").splitlines() if line.startswith("Total")][0]
    with pytest.raises(figures.FigureError):
        figures.power_mw(case("power_tt.rpt") + total + "\n")


@pytest.mark.parametrize("old, new", [
    ("unannotated     0", "unannotated     3"),
    ("Unannotated pins:\n", "Unannotated pins:\n _182_/A\n"),
    ("Unannotated pins:\n", ""),
    ("vcd           912\n", ""),
    ("vcd           912\n", "vcd           912\ninput          34\n"),
])
def test_incomplete_annotation_raises(old, new):
    with pytest.raises(figures.FigureError):
        figures.power_mw(edited("power_tt.rpt", old, new))


def test_report_without_switching_raises():
    text = case("power_tt.rpt")
    for row in ("Sequential", "Combinational", "Clock", "Total"):
        line = next(line for line in text.splitlines() if line.startswith(row))
        fields = line.split()
        text = text.replace(line, f"{row:<20} 0.0000e+00 0.0000e+00 0.0000e+00 0.0000e+00 {fields[-1]}")
    with pytest.raises(figures.FigureError):
        figures.power_mw(text)


# COMMAND
def test_command_prints_the_figures(capsys):
    status = figures.main([
        "--drc", str(CASES / "route_drc.rpt"), "--route-log", str(CASES / "route.log"),
        "--antenna", str(CASES / "antenna.rpt"), "--power", str(CASES / "power_tt.rpt"),
        str(CASES / "timing_slow.rpt"), str(CASES / "timing_fast.rpt"),
    ])
    assert status == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 0.5482",
        "hold_slack_ns = 0.1817",
        "violations = 6",
        "logic_power_mw = 0.0968",
    ]


@pytest.mark.parametrize("missing", ["--drc", "--power"])
def test_command_fails_on_a_missing_report(tmp_path, capsys, missing):
    reports = {"--drc": CASES / "route_drc.rpt", "--power": CASES / "power_tt.rpt"}
    reports[missing] = tmp_path / "absent.rpt"
    status = figures.main([
        "--drc", str(reports["--drc"]), "--route-log", str(CASES / "route.log"),
        "--antenna", str(CASES / "antenna.rpt"), "--power", str(reports["--power"]), str(CASES / "timing_slow.rpt"),
    ])
    assert status == 1
    assert capsys.readouterr().out == ""
