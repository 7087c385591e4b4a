import importlib.util
import math
from pathlib import Path

import pytest

from heist_tag import measure

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("power_post", ROOT / "benches" / "power_post.py")
power_post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(power_post)

REPORT = (ROOT / "tests" / "cases" / "flow" / "power_tt.rpt").read_text()
TYPICAL = {"SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "25"}


# SUM
def test_macro_power_known_answer():
    logic, total = power_post.macro_power_mw(0.6, REPORT)
    assert logic == pytest.approx(0.096794, abs=1e-6)
    assert total == pytest.approx(0.696794, abs=1e-6)


def test_macro_power_follows_the_core():
    _, low = power_post.macro_power_mw(0.3, REPORT)
    _, high = power_post.macro_power_mw(0.6, REPORT)
    assert high - low == pytest.approx(0.3, abs=1e-9)


@pytest.mark.parametrize("core", [0.0, -0.6, math.nan, math.inf])
def test_unusable_core_power_raises(core):
    with pytest.raises(measure.MeasureError):
        power_post.macro_power_mw(core, REPORT)


@pytest.mark.parametrize("report", ["", REPORT.replace("Total", "Sum"), REPORT.replace("vcd", "input")])
def test_garbled_logic_report_raises(report):
    with pytest.raises(measure.MeasureError):
        power_post.macro_power_mw(0.6, report)


# CORNER
def test_typical_corner_is_accepted():
    assert power_post.logic_corner_error(TYPICAL) is None


@pytest.mark.parametrize("name, value", [("SIGNOFF_PROCESS", "ss"), ("SIGNOFF_VDD", "1.62"),
                                         ("SIGNOFF_TEMP", "-20"), ("SIGNOFF_VDD", "high")])
def test_other_corner_is_refused(name, value):
    assert power_post.logic_corner_error(TYPICAL | {name: value})


@pytest.mark.parametrize("name", sorted(TYPICAL))
def test_missing_corner_setting_is_refused(name):
    environment = {key: value for key, value in TYPICAL.items() if key != name}
    assert power_post.logic_corner_error(environment)
