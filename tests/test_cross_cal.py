import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import cross_cal_bench  # noqa: E402
from heist_tag import measure  # noqa: E402

HEADER = "* ss_cold\n.include models.spice\n.option seed=1\n.temp -20\n.param vdd=1.62\n"


def test_header_takes_the_new_supply_and_temperature():
    text = cross_cal_bench.header_at(HEADER, 1.98, 85)
    assert ".temp 85\n" in text and ".param vdd=1.98\n" in text
    assert ".temp -20" not in text and "vdd=1.62" not in text
    assert ".include models.spice" in text


def test_header_keeps_the_sign_of_a_cold_temperature():
    text = cross_cal_bench.header_at(HEADER.replace(".temp -20", ".temp 25"), 1.62, -20)
    assert ".temp -20\n" in text


@pytest.mark.parametrize("broken", [
    HEADER.replace(".temp -20\n", ""),
    HEADER.replace(".param vdd=1.62\n", ""),
    HEADER + ".temp 25\n",
    "garbage\n",
])
def test_header_without_exactly_one_supply_and_temperature_fails(broken):
    with pytest.raises(measure.MeasureError):
        cross_cal_bench.header_at(broken, 1.98, 85)


def test_condition_tags_differ():
    tags = {cross_cal_bench.tag(condition) for condition in cross_cal_bench.CONDITIONS}
    assert len(tags) == len(cross_cal_bench.CONDITIONS)


# CALIBRATION

@pytest.mark.parametrize("probes, answer", [
    ([(7, True), (3, True), (1, False), (2, False)], (4, 3, False)),
    ([(7, True), (3, True), (1, True), (0, True)], (1, 0, False)),
    ([(7, False), (11, False), (13, False), (14, True)], (15, 14, False)),
    ([(7, False), (11, False), (13, False), (14, False)], (15, 15, True)),
])
def test_calibration_holds_the_first_pass_plus_one_or_fails_at_code_15(probes, answer):
    assert cross_cal_bench.calibration(probes) == answer


@pytest.mark.parametrize("probes", [[(7, True), (3, True), (1, False)], [(7, True), (5, True), (1, False), (2, False)]])
def test_calibration_refuses_probes_the_logic_would_not_run(probes):
    with pytest.raises(measure.MeasureError):
        cross_cal_bench.calibration(probes)


def test_sweep_text_marks_passes_fails_and_codes_not_run():
    passes = [None, False, False, True] + [None] * 3 + [True] + [None] * 8
    assert cross_cal_bench.sweep_text(passes) == ". - - p . . . p" + " ." * 8


# SEARCHES

def search(margin, passed=True):
    return {"margin_ps": margin, "passed": passed, "miss_frac": 0.05, "match_frac": 0.98, "search_ns": 2.5}


CALIBRATIONS = [(4, 3, False), (15, 15, True), (7, 6, False), (6, 5, False)]


def test_verdict_counts_failed_calibrations_and_searches():
    searches = [search(120.0), search(-35.0, False), search(80.0), search(None, False)]
    assert cross_cal_bench.verdict(CALIBRATIONS, searches[:3]) == (2, -35.0, 3)
    assert cross_cal_bench.verdict(CALIBRATIONS[2:], searches[:1]) == (0, 120.0, 5)
    assert cross_cal_bench.verdict(CALIBRATIONS, searches)[:2] == (3, float("-inf"))


@pytest.mark.parametrize("margins", [(45.0, 120.0), (120.0, 45.0)])
def test_verdict_takes_the_worst_margin_in_either_order(margins):
    assert cross_cal_bench.verdict(CALIBRATIONS[2:], [search(margin) for margin in margins])[1] == 45.0


@pytest.mark.parametrize("margins", [(None, 120.0), (120.0, None)])
def test_verdict_takes_a_missing_margin_as_minus_infinity_in_either_order(margins):
    searches = [search(margin, margin is not None) for margin in margins]
    assert cross_cal_bench.verdict(CALIBRATIONS[2:], searches)[1] == float("-inf")


@pytest.mark.parametrize("calibrations", [CALIBRATIONS, CALIBRATIONS[::-1]])
def test_verdict_takes_the_smallest_first_passing_code_in_either_order(calibrations):
    assert cross_cal_bench.verdict(calibrations, [search(50.0)])[2] == 3


def test_search_margin_of_a_miss_that_never_falls_far_enough():
    assert cross_cal_bench.search_margin(search(-12.5)) == -12.5
    assert cross_cal_bench.search_margin(search(None)) == float("-inf")


# MAIN

PROBES = {
    "1p62v_m20c": [(7, True), (3, True), (1, False), (2, False)],
    "1p62v_85c": [(7, True), (3, False), (5, True), (4, True)],
    "1p98v_m20c": [(7, False), (11, False), (13, False), (14, False)],
    "1p98v_85c": [(7, True), (3, False), (5, False), (6, True)],
}


def run_main(monkeypatch, tmp_path, capsys, margin_of):
    """main() on stand-ins for the two ngspice runs, with its printed lines and the searches it ran."""
    (tmp_path / "corner.spice").write_text(HEADER)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "corner.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", "array.spice")
    searches = {}

    def fake_search(folder, header, netlist, vdd, name):
        return PROBES[name.removeprefix("cal_")]

    def fake_judge(folder, header, netlist, vdd, code, name, *, setup_ps):
        assert setup_ps == cross_cal_bench.MIDPOINT_SETUP_PS == 0.0
        searches[name] = code
        margin = margin_of(code)
        return search(margin, margin is not None and margin > 0)

    monkeypatch.setattr(cross_cal_bench.yield_bench, "nominal_search", fake_search)
    monkeypatch.setattr(cross_cal_bench.yield_bench, "judge_search", fake_judge)
    cross_cal_bench.main()
    return capsys.readouterr().out.splitlines(), searches


def test_main_prints_codes_searches_and_summary(monkeypatch, tmp_path, capsys):
    lines, searches = run_main(monkeypatch, tmp_path, capsys, lambda code: 10.0 * code - 60.0)
    assert "held code at 1.62 V, -20 C: 4, first passing code 3 (. - - p . . . p . . . . . . . .)" in lines
    assert "held code at 1.98 V, 85 C: 7, first passing code 6 (. . . - . - p p . . . . . . . .)" in lines
    assert any(line.startswith("calibration at 1.98 V, -20 C FAILS, first passing code 15") and
               line.endswith("code 15 is used") for line in lines)
    assert len(searches) == 16
    assert searches["search_1p62v_m20c_own_code"] == 4
    assert "search time at 1.62 V, -20 C, own code 4: 2.500 ns" in lines
    assert searches["search_1p62v_85c_code_1p98v_m20c"] == 15
    assert searches["search_1p98v_m20c_code_1p62v_m20c"] == 4
    assert lines[-3:] == ["failures = 7", "worst_margin_ps = -20.0", "first_passing_code_min = 3"]


def test_main_reports_a_miss_that_never_falls_far_enough(monkeypatch, tmp_path, capsys):
    lines, _ = run_main(monkeypatch, tmp_path, capsys, lambda code: None if code == 15 else 100.0)
    assert lines[-3:] == ["failures = 4",
                          "worst margin: a miss's FML never reached 0.2 VDD before the strobe window ended",
                          "first_passing_code_min = 3"]


def test_main_searches_a_repeated_code_once_and_prints_it_for_both(monkeypatch, tmp_path, capsys):
    probes = dict(PROBES, **{"1p98v_85c": PROBES["1p62v_m20c"]})
    monkeypatch.setattr(sys.modules[__name__], "PROBES", probes)
    lines, searches = run_main(monkeypatch, tmp_path, capsys, lambda code: 10.0 * code - 60.0)
    assert len(searches) == 12
    assert "search_1p62v_m20c_own_code" not in searches
    assert searches["search_1p62v_85c_code_1p62v_m20c"] == 4
    assert "search_1p62v_85c_code_1p98v_85c" not in searches
    printed = [line for line in lines if line.startswith("calibrated at")]
    assert len(printed) == 12
    assert sum("searched at 1.62 V, 85 C: code 4" in line for line in printed) == 2
    assert lines[-3:] == ["failures = 10", "worst_margin_ps = -20.0", "first_passing_code_min = 3"]
