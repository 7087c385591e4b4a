import json

import numpy as np
import pytest

from heist_tag import measure, pattern

VDD = 1.8


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows)
    path.write_text(text + "\n")
    return path


def ramp(time, start, level_from, level_to, width=50e-12):
    return np.interp(time, [start, start + width], [level_from, level_to])


def far_end_table(tmp_path, delays):
    """Two far-end misses in cycles 1 and 3, on words 15 and 0, with the given clock-to-output delays."""
    record = {"period_ns": 20.0, "first_edge_ns": 5.0, "sample_ns": 9.0, "far_end_misses": [[1, 15], [3, 0]]}
    time = np.linspace(0, 100e-9, 20001)
    clk = sum(ramp(time, 5e-9 + 20e-9 * k, 0, VDD) - ramp(time, 15e-9 + 20e-9 * k, 0, VDD) for k in range(5))
    columns = {"time": time, "clk": clk}
    for word in range(16):
        columns[f"match{word}"] = np.full_like(time, VDD)
    clock_mid = 25e-12
    columns["match15"] = VDD - ramp(time, 25e-9 + clock_mid + delays[0] - 25e-12, 0, VDD)
    columns["match0"] = VDD - ramp(time, 65e-9 + clock_mid + delays[1] - 25e-12, 0, VDD)
    return measure.read_table(write_table(tmp_path / "top.txt", columns)), record


def test_search_time_known_answer(tmp_path):
    table, record = far_end_table(tmp_path, (1.5e-9, 1.5e-9))
    assert measure.search_time(table, record, VDD) == pytest.approx(1.5e-9, abs=5e-12)


@pytest.mark.parametrize("delays", [(1.2e-9, 2.7e-9), (2.7e-9, 1.2e-9)])
def test_search_time_takes_the_worst_in_either_order(tmp_path, delays):
    table, record = far_end_table(tmp_path, delays)
    assert measure.search_time(table, record, VDD) == pytest.approx(2.7e-9, abs=5e-12)


def test_search_time_needs_a_falling_output(tmp_path):
    table, record = far_end_table(tmp_path, (1.5e-9, 1.5e-9))
    table["match15"] = VDD - table["match15"]
    with pytest.raises(measure.MeasureError):
        measure.search_time(table, record, VDD)


def timed_table(tmp_path, delays, grid=5e-12, ramp_width=50e-12):
    """Outputs toggling at the given clock-to-output delays, by (cycle, word, edge), with the clk edges of
    cycles 0 to 4 and every other output steady."""
    record = {"period_ns": 20.0, "first_edge_ns": 5.0, "sample_ns": 9.0,
              "timed_outputs": [{"cycle": cycle, "word": word, "edge": edge} for cycle, word, edge in delays]}
    time = np.arange(0, 100e-9 + grid / 2, grid)
    clk = sum(ramp(time, 5e-9 + 20e-9 * k, 0, VDD, 100e-12) - ramp(time, 15e-9 + 20e-9 * k, 0, VDD, 100e-12)
              for k in range(5))
    columns = {"time": time, "clk": clk}
    for word in range(16):
        columns[f"match{word}"] = np.full_like(time, VDD)
    toggled = set()
    for (cycle, word, edge), seconds in sorted(delays.items()):
        middle = 5e-9 + 20e-9 * cycle + 50e-12 + seconds
        step = ramp(time, middle - ramp_width / 2, 0, VDD, ramp_width)
        if word not in toggled and edge == "rise":
            columns[f"match{word}"] = step
        else:
            columns[f"match{word}"] += step if edge == "rise" else -step
        toggled.add(word)
    return measure.read_table(write_table(tmp_path / "top.txt", columns)), record


def test_latest_output_known_answer(tmp_path):
    table, record = timed_table(tmp_path, {(1, 14, "rise"): 1.56e-9, (1, 15, "fall"): 1.50e-9})
    assert measure.latest_output(table, record, VDD) == pytest.approx(1.56e-9, abs=2e-12)
    delays = measure.timed_delays(table, record, VDD)
    assert delays[(1, 15, "fall")] == pytest.approx(1.50e-9, abs=2e-12)


def test_latest_output_interpolates_between_saved_points(tmp_path):
    delays = {(1, 14, "rise"): 1.5123e-9, (1, 15, "fall"): 1.2e-9}
    table, record = timed_table(tmp_path, delays, grid=40e-12, ramp_width=200e-12)
    assert measure.latest_output(table, record, VDD) == pytest.approx(1.5123e-9, abs=1e-12)


@pytest.mark.parametrize("rise, fall", [(1.8e-9, 1.2e-9), (1.2e-9, 1.8e-9)])
def test_latest_output_takes_either_edge(tmp_path, rise, fall):
    table, record = timed_table(tmp_path, {(1, 14, "rise"): rise, (1, 15, "fall"): fall})
    assert measure.latest_output(table, record, VDD) == pytest.approx(1.8e-9, abs=2e-12)


@pytest.mark.parametrize("first, second", [(2.4e-9, 1.1e-9), (1.1e-9, 2.4e-9)])
def test_latest_output_takes_the_later_cycle(tmp_path, first, second):
    delays = {(1, 14, "rise"): first, (1, 15, "fall"): 1.0e-9, (3, 13, "rise"): 1.0e-9, (3, 14, "fall"): second}
    table, record = timed_table(tmp_path, delays)
    assert measure.latest_output(table, record, VDD) == pytest.approx(2.4e-9, abs=2e-12)


def test_latest_output_refuses_a_swapped_edge(tmp_path):
    table, record = timed_table(tmp_path, {(1, 14, "rise"): 1.5e-9, (1, 15, "fall"): 1.5e-9})
    record["timed_outputs"][0]["edge"] = "fall"
    with pytest.raises(measure.MeasureError):
        measure.latest_output(table, record, VDD)


def test_latest_output_refuses_an_output_outside_the_high_phase(tmp_path):
    table, record = timed_table(tmp_path, {(1, 14, "rise"): 11e-9, (1, 15, "fall"): 1.5e-9})
    with pytest.raises(measure.MeasureError):
        measure.latest_output(table, record, VDD)


@pytest.mark.parametrize("garble", ["no list", "empty list", "bad edge", "no word", "no column", "steady output"])
def test_latest_output_fails_on_missing_or_garbled_input(tmp_path, garble):
    table, record = timed_table(tmp_path, {(1, 14, "rise"): 1.5e-9, (1, 15, "fall"): 1.5e-9})
    if garble == "no list":
        del record["timed_outputs"]
    elif garble == "empty list":
        record["timed_outputs"] = []
    elif garble == "bad edge":
        record["timed_outputs"][1]["edge"] = "down"
    elif garble == "no word":
        del record["timed_outputs"][1]["word"]
    elif garble == "no column":
        del table["match15"]
    else:
        table["match14"] = np.zeros_like(table["time"])
    with pytest.raises(measure.MeasureError):
        measure.latest_output(table, record, VDD)


def test_crossing_direction_and_level():
    time = np.linspace(0, 10e-9, 1001)
    table = {"time": time, "node": ramp(time, 2e-9, 0, VDD, 1e-9) - ramp(time, 6e-9, 0, VDD, 1e-9)}
    assert measure.crossing(table, "node", VDD / 2, 0, 10e-9, rising=True) == pytest.approx(2.5e-9, abs=1e-12)
    assert measure.crossing(table, "node", VDD / 2, 0, 10e-9, rising=False) == pytest.approx(6.5e-9, abs=1e-12)
    assert measure.crossing(table, "node", VDD / 4, 0, 10e-9, rising=True) == pytest.approx(2.25e-9, abs=1e-12)


def test_logic_levels_refuse_mid_rail():
    table = {"time": np.array([0.0, 1.0]), "node": np.array([0.9, 0.9])}
    assert measure.logic_at(table, "node", 0.5, VDD) is None
    table["node"] = np.array([1.7, 1.7])
    assert measure.logic_at(table, "node", 0.5, VDD) == 1


def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "absent.txt")
    (tmp_path / "garbled.txt").write_text("time clk\n0 0\n1e-9 nonsense\n2e-9 1.8\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "garbled.txt")
    (tmp_path / "short.txt").write_text("time clk match0\n0 0 1\n1e-9 1\n2e-9 1 1\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "short.txt")


def pattern_table(tmp_path, record, flip=None):
    """Ideal waveforms of a pattern's expected outputs, with one output optionally wrong."""
    period, first, sample = 20e-9, 5e-9, 9e-9
    samples = [first + record["user_start"] * period + sample]
    rows = [{"match": [0] * 16, "match_valid": 0}]
    for row in record["expected"]:
        samples.append(first + row["cycle"] * period + sample)
        rows.append(row)
    time = np.array(sorted(samples + [t - 1e-9 for t in samples] + [t + 1e-9 for t in samples]))
    columns = {"time": time, "cal_done": np.full_like(time, VDD), "cal_fail": np.zeros_like(time)}
    for word in range(16):
        columns[f"match{word}"] = np.interp(time, samples, [VDD * row["match"][word] for row in rows])
    columns["match_valid"] = np.interp(time, samples, [VDD * row["match_valid"] for row in rows])
    if flip:
        word, index = flip
        columns[f"match{word}"][3 * index:3 * index + 3] = VDD - columns[f"match{word}"][3 * index:3 * index + 3]
    return measure.read_table(write_table(tmp_path / "top.txt", columns))


def typical_record():
    cycles = pattern.typical_pattern()
    return {"period_ns": 20.0, "first_edge_ns": 5.0, "sample_ns": 9.0, "user_start": pattern.USER_START,
            "expected": pattern.expected(cycles)}


def test_pattern_errors_zero_on_the_expected_outputs(tmp_path):
    record = typical_record()
    assert measure.pattern_errors(pattern_table(tmp_path, record), record, VDD) == []


def test_pattern_errors_count_one_wrong_output(tmp_path):
    record = typical_record()
    misses = measure.pattern_errors(pattern_table(tmp_path, record, flip=(15, 3)), record, VDD)
    assert len(misses) == 1 and "match15" in misses[0]


def window_table(first_code, first_pass, codes=4, sweep_first=12):
    """Code inputs and replica outputs of a sweep window from first_code, in which every code from
    first_pass on reads A as a miss and B as a match."""
    record = {"period_ns": 20.0, "first_edge_ns": 5.0, "sample_ns": 9.0, "sweep_first": sweep_first,
              "sweep_codes": codes}
    time = np.arange(0, 5e-9 + 20e-9 * (sweep_first + codes), 1e-9)
    code = first_code + np.maximum(np.floor((time - 5e-9) / 20e-9) - sweep_first, 0)
    table = {"time": time, "rep_o0": np.where(code >= first_pass, 0.0, VDD), "rep_o1": np.full_like(time, VDD)}
    for bit in range(4):
        table[f"code{bit}_i"] = VDD * (np.floor(code / 2 ** bit) % 2)
    return table, record


@pytest.mark.parametrize("first_code, first_pass", [(0, 0), (5, 7), (9, 13), (11, 11)])
def test_window_sweep_reads_each_code_in_its_own_cycle(first_code, first_pass):
    table, record = window_table(first_code, first_pass)
    window = measure.window_sweep(table, record, VDD)
    assert window == [(code, code >= first_pass) for code in range(first_code, first_code + 4)]


def test_window_sweep_fails_without_replica_b_or_a_code_bit():
    for missing in ("rep_o1", "code2_i"):
        table, record = window_table(5, 7)
        del table[missing]
        with pytest.raises(measure.MeasureError):
            measure.window_sweep(table, record, VDD)


def test_window_sweep_fails_when_the_codes_do_not_rise_one_a_cycle():
    table, record = window_table(5, 7)
    table["code1_i"] = np.zeros_like(table["time"])        # codes 5, 4, 5, 4... read 5, 4, 5, 8 -> not rising
    with pytest.raises(measure.MeasureError):
        measure.window_sweep(table, record, VDD)


def test_window_code_exact_and_bounded():
    assert measure.window_code([(5, False), (6, False), (7, True), (8, True)]) == (8, "exact")
    assert measure.window_code([(0, True), (1, True), (2, True), (3, True)]) == (1, "exact")
    assert measure.window_code([(5, True), (6, True), (7, True), (8, True)]) == (6, "at most")
    assert measure.window_code([(5, False), (6, False), (7, False), (8, False)]) == (10, "at least")
    assert measure.window_code([(11, False), (12, False), (13, False), (14, False)]) == (None, "exact")
    assert measure.window_code([(11, False), (12, False), (13, False), (14, True)]) == (15, "exact")


def test_code_error_in_both_directions_and_undecided_bounds():
    assert measure.code_error(8, 7, "exact") == 1 and measure.code_error(7, 8, "exact") == 1
    assert measure.code_error(8, 6, "at most") == 2
    assert measure.code_error(8, 10, "at least") == 2
    with pytest.raises(measure.MeasureError):
        measure.code_error(8, 7, "at most")
    with pytest.raises(measure.MeasureError):
        measure.code_error(8, 9, "at least")


def test_sweep_code_adds_the_guard_step():
    assert measure.sweep_code([False] * 6 + [True] * 10) == 7
    assert measure.sweep_code([True] * 16) == 1
    assert measure.sweep_code([False] * 15 + [True]) is None
    assert measure.sweep_code([False] * 16) is None


def test_committed_cases_match_their_generator(tmp_path):
    import subprocess
    import sys
    from pathlib import Path
    root = Path(__file__).resolve().parent.parent
    subprocess.run([sys.executable, str(root / "scripts/make_stimulus.py"), str(tmp_path)], check=True)
    for made in tmp_path.iterdir():
        assert made.read_text() == (root / "tests/cases" / made.name).read_text(), made.name


def refill_table(tmp_path, miss_cycle, match_cycle, refill_coulomb, switching_coulomb=5e-15):
    """VPRE current: every cycle a switching pulse, and the miss cycle a refill pulse as well."""
    record = {"period_ns": 20.0, "first_edge_ns": 5.0, "miss_cycle": miss_cycle, "match_cycle": match_cycle}
    time = np.linspace(0, 120e-9, 120001)
    current = np.zeros_like(time)
    for cycle in range(6):
        low_phase = 5e-9 + cycle * 20e-9 + 10e-9
        pulse = (time >= low_phase) & (time < low_phase + 1e-9)
        charge = switching_coulomb + (refill_coulomb if cycle == miss_cycle else 0.0)
        current[pulse] -= charge / 1e-9          # a supplying source reads negative
    path = write_table(tmp_path / "refill.txt", {"time": time, "i(vpre)": current})
    return measure.read_table(path), record


@pytest.mark.parametrize("cycles", [(2, 3), (4, 1)])
def test_refill_ratio_known_capacitor_and_step_in_either_order(tmp_path, cycles):
    cm, vdd, step = 40e-15, 1.8, 0.9          # a 40 fF line refilled from 0.9 V to 1.8 V
    table, record = refill_table(tmp_path, *cycles, refill_coulomb=cm * step)
    assert measure.refill_ratio(table, record, cm, vdd) == pytest.approx(0.5, rel=1e-3)


def test_refill_ratio_sign_follows_the_miss(tmp_path):
    table, record = refill_table(tmp_path, 2, 3, refill_coulomb=20e-15)
    swapped = dict(record, miss_cycle=3, match_cycle=2)
    assert measure.refill_ratio(table, swapped, 40e-15, 1.8) < 0 < measure.refill_ratio(table, record, 40e-15, 1.8)


def test_refill_ratio_needs_the_trace_and_cm(tmp_path):
    table, record = refill_table(tmp_path, 2, 3, refill_coulomb=20e-15)
    with pytest.raises(measure.MeasureError):
        measure.refill_ratio({"time": table["time"]}, record, 40e-15, 1.8)
    with pytest.raises(measure.MeasureError):
        measure.refill_ratio(table, record, 0.0, 1.8)
    with pytest.raises(measure.MeasureError):
        measure.refill_ratio(table, dict(record, miss_cycle=9), 40e-15, 1.8)


def test_printed_value_reads_the_last_and_fails_when_absent(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("cm_ff = 3.1e+01\nother = 2\ncm_ff = 4.2e+01\n")
    assert measure.printed_value(log, "cm_ff") == pytest.approx(42.0)
    with pytest.raises(measure.MeasureError):
        measure.printed_value(log, "absent")
    log.write_text("cm_ff = nonsense\n")
    with pytest.raises(measure.MeasureError):
        measure.printed_value(log, "cm_ff")
