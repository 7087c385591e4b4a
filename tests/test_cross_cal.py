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
