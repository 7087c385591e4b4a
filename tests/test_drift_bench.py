import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import drift_bench  # noqa: E402
import yield_bench  # noqa: E402
from heist_tag import measure  # noqa: E402

HEADER = "* fs_hot sample 7\n.param MC_MM_SWITCH=1\n.include models_fs.spice\n.option seed=7\n.param vdd=1.8\n.temp 85\n"


def stand_ins(monkeypatch, code, setup=None):
    """Stand-ins for the shared nominal search, the shared latch setup and the judged search that record
    what they were given."""
    calls = {}

    def nominal(folder, header, netlist, vdd):
        calls["nominal"] = (Path(header).read_text(), vdd)
        return code, [None] * yield_bench.CODES, Path(folder).parent / "nominal_x"

    def latch_setup(folder, header, netlist, vdd):
        calls["setup"] = (Path(header).read_text(), vdd)
        if isinstance(setup, Exception):
            raise setup
        return setup or {"array": 61.0, "replica": 23.0}, Path(folder).parent / "setup_x"

    def search(folder, header, netlist, vdd, held, name="sample", *, setup_ps):
        calls["search"] = (Path(header).read_text(), vdd, held, setup_ps)
        return {"passed": True}

    monkeypatch.setattr(yield_bench, "shared_nominal_code", nominal)
    monkeypatch.setattr(yield_bench, "shared_setup_ps", latch_setup)
    monkeypatch.setattr(yield_bench, "judge_search", search)
    return calls


def test_code_held_low_and_cold_is_searched_low_and_hot(tmp_path, monkeypatch):
    calls = stand_ins(monkeypatch, 9)
    code, _, _, result = drift_bench.sample(tmp_path, HEADER, "cells.spice")
    calibrated, searched = calls["nominal"], calls["search"]
    assert code == 9 and result["passed"]
    assert calibrated[1] == 1.62 and ".param vdd=1.62\n" in calibrated[0] and ".temp -20\n" in calibrated[0]
    assert searched[1] == 1.62 and searched[2] == 9 and searched[3] == 61.0
    assert ".param vdd=1.62\n" in searched[0] and ".temp 85\n" in searched[0]
    assert ".temp -20" not in searched[0] and ".temp 85" not in calibrated[0]
    assert ".option seed=7\n" in calibrated[0] and ".option seed=7\n" in searched[0]


def test_the_array_latch_setup_is_taken_where_the_code_is_used(tmp_path, monkeypatch):
    calls = stand_ins(monkeypatch, 9, {"array": -35.0, "replica": 12.0})
    drift_bench.sample(tmp_path, HEADER, "cells.spice")
    header, vdd = calls["setup"]
    assert vdd == 1.62 and ".param vdd=1.62\n" in header and ".temp 85\n" in header
    assert calls["search"][3] == -35.0


def test_a_failed_latch_setup_fails_the_sample(tmp_path, monkeypatch):
    calls = stand_ins(monkeypatch, 9, measure.MeasureError("no STB edge"))
    with pytest.raises(measure.MeasureError, match="no STB edge"):
        drift_bench.sample(tmp_path, HEADER, "cells.spice")
    assert "search" not in calls


def test_a_nominal_search_with_no_spare_code_fails(tmp_path, monkeypatch):
    stand_ins(monkeypatch, None)
    with pytest.raises(measure.MeasureError, match="no code with a spare step"):
        drift_bench.sample(tmp_path, HEADER, "cells.spice")


@pytest.mark.parametrize("header", [HEADER.replace(".temp 85\n", ""), HEADER.replace(".param vdd=1.8\n", ""), ""])
def test_a_header_without_its_supply_or_temperature_fails(tmp_path, monkeypatch, header):
    calls = stand_ins(monkeypatch, 9)
    with pytest.raises(measure.MeasureError):
        drift_bench.sample(tmp_path, header, "cells.spice")
    assert calls == {}


def test_judged_figures_are_printed_with_a_missing_margin_spelled_out(capsys):
    result = {"miss0_frac": 0.01, "match_frac": 0.99, "miss1_frac": 0.3, "margin0_ps": 120.0, "margin1_ps": None,
              "margin_ps": None, "passed": False, "setup_ps": 61.0}
    yield_bench.print_judged(result)
    text = capsys.readouterr().out
    assert "fml_miss1_frac = 0.3000" in text and "margin0_ps = 120.0" in text and "setup_ps = 61.0" in text
    assert "margin1: the FML never reaches" in text and "margin_ps =" not in text and "pass = 0" in text
