import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import plot_datasheet  # noqa: E402

TABLE = "Index   time            delay\n" + "".join(
    f"{code}\t{code * 5e-11:.10e}\t{(2 + code) * 1e-10:.10e}\t\n" for code in range(16)) + "16\t8e-10\t\t\n"


def test_delay_table_reads_sixteen_codes_in_order():
    delays = plot_datasheet.delay_table(TABLE)
    assert len(delays) == 16
    assert delays[0] == pytest.approx(2e-10) and delays[15] == pytest.approx(1.7e-9)


def test_delay_table_with_a_missing_code_fails():
    broken = "".join(line + "\n" for line in TABLE.splitlines() if not line.startswith("7\t"))
    with pytest.raises(plot_datasheet.PlotError):
        plot_datasheet.delay_table(broken)


def test_row_values_by_corner(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nsearch_time,tt,1.2,ns,schematic\n"
                      "search_time,ss_cold,3.4,ns,schematic\nrefill,tt,0.44,Cm VDD,schematic\n")
    assert plot_datasheet.row_values(values, "search_time") == {"tt": 1.2, "ss_cold": 3.4}
    with pytest.raises(plot_datasheet.PlotError):
        plot_datasheet.row_values(values, "power")


def test_printed_value_needs_exactly_one_line():
    assert plot_datasheet.printed("margin_ps = -41.5\npass = 0\n", "margin_ps") == -41.5
    with pytest.raises(plot_datasheet.PlotError):
        plot_datasheet.printed("pass = 1\n", "margin_ps")
    with pytest.raises(plot_datasheet.PlotError):
        plot_datasheet.printed("margin_ps = 1\nmargin_ps = 2\n", "margin_ps")


CROSS_LOG = """held code at 1.62 V, -20 C: 5, first passing code 4 (. . . - p p . p . . . . . . . .)
search time at 1.62 V, -20 C, own code 5: 2.412 ns
search time at 1.62 V, 85 C, own code 5: 2.205 ns
search time at 1.98 V, -20 C, own code 1: 1.101 ns
search time at 1.98 V, 85 C, own code 1: 1.230 ns
failures = 0
"""


def test_extreme_search_times_by_supply_and_temperature():
    times = plot_datasheet.extreme_search_times(CROSS_LOG)
    assert times[1.62, -20.0] == pytest.approx(2.412)
    assert times[1.98, 85.0] == pytest.approx(1.230)
    assert times[1.98, -20.0] == pytest.approx(1.101)


@pytest.mark.parametrize("broken", [
    CROSS_LOG.replace("search time at 1.98 V, 85 C, own code 1: 1.230 ns\n", ""),
    CROSS_LOG.replace("1.230 ns", "the miss's output never fell"),
    CROSS_LOG + "search time at 1.98 V, 85 C, own code 2: 1.3 ns\n"])
def test_extreme_search_times_fail_on_a_missing_or_failed_extreme(broken):
    with pytest.raises(plot_datasheet.PlotError):
        plot_datasheet.extreme_search_times(broken)
