import json
import sys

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
    cycles, words = pattern.typical_pattern()
    return {"period_ns": 20.0, "first_edge_ns": 5.0, "sample_ns": 9.0, "user_start": pattern.PATTERN_START,
            "expected": pattern.expected(cycles, words, pattern.PATTERN_START)}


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


def test_window_sweep_needs_a_miss_on_replica_a_and_a_match_on_replica_b():
    table, record = window_table(5, 7)
    table["rep_o1"] = np.where(table["code3_i"] > VDD / 2, 0.0, VDD)
    assert measure.window_sweep(table, record, VDD) == [(5, False), (6, False), (7, True), (8, False)]
    table, record = window_table(5, 7)
    table["rep_o0"], table["rep_o1"] = table["rep_o1"], table["rep_o0"]
    assert measure.window_sweep(table, record, VDD) == [(code, False) for code in range(5, 9)]


def test_window_sweep_fails_on_a_mid_rail_code_bit_or_an_empty_window():
    table, record = window_table(5, 7)
    table["code0_i"] = np.full_like(table["time"], VDD / 2)
    with pytest.raises(measure.MeasureError):
        measure.window_sweep(table, record, VDD)
    table, record = window_table(5, 7)
    with pytest.raises(measure.MeasureError):
        measure.window_sweep(table, dict(record, sweep_codes=0), VDD)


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


def refill_table(tmp_path, miss_cycle, match_cycle, refill_coulomb, switching_coulomb=5e-15, extra=None):
    """VPRE current: every cycle a switching pulse, the miss cycle a refill pulse as well, and any cycle
    named in extra that much more charge."""
    record = {"period_ns": 20.0, "first_edge_ns": 5.0, "miss_cycle": miss_cycle, "match_cycle": match_cycle}
    time = np.linspace(0, 160e-9, 160001)
    current = np.zeros_like(time)
    for cycle in range(8):
        low_phase = 5e-9 + cycle * 20e-9 + 10e-9
        pulse = (time >= low_phase) & (time < low_phase + 1e-9)
        charge = switching_coulomb + (refill_coulomb if cycle == miss_cycle else 0.0) + (extra or {}).get(cycle, 0.0)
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


@pytest.mark.parametrize("pairs", [((2, 3), (5, 6)), ((6, 5), (3, 2))])
def test_own_refill_ratio_removes_what_the_reference_pair_adds(tmp_path, pairs):
    (miss, match), (reference_miss, reference_match) = pairs
    cm, vdd = 40e-15, 1.8
    # the other words add 6 fC to the miss cycle and to the reference pair's miss alike
    table, record = refill_table(tmp_path, miss, match, refill_coulomb=cm * 0.9,
                                 extra={miss: 6e-15, reference_miss: 6e-15})
    record |= {"reference_miss_cycle": reference_miss, "reference_match_cycle": reference_match}
    assert measure.refill_ratio(table, record, cm, vdd) == pytest.approx(0.5 + 6e-15 / (cm * vdd), rel=1e-3)
    assert measure.own_refill_ratio(table, record, cm, vdd) == pytest.approx(0.5, rel=1e-3)
    swapped = dict(record, reference_miss_cycle=reference_match, reference_match_cycle=reference_miss)
    assert measure.own_refill_ratio(table, swapped, cm, vdd) == pytest.approx(0.5 + 12e-15 / (cm * vdd), rel=1e-3)


def test_own_refill_ratio_needs_the_reference_pair(tmp_path):
    table, record = refill_table(tmp_path, 2, 3, refill_coulomb=20e-15)
    with pytest.raises(measure.MeasureError):
        measure.own_refill_ratio(table, record, 40e-15, 1.8)
    with pytest.raises(measure.MeasureError):
        measure.own_refill_ratio(table, dict(record, reference_miss_cycle=5, reference_match_cycle=12), 40e-15, 1.8)
    with pytest.raises(measure.MeasureError):
        measure.own_refill_ratio(table, dict(record, reference_miss_cycle=5, reference_match_cycle=6), -1.0, 1.8)


def test_printed_value_reads_the_last_and_fails_when_absent(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("cm_ff = 3.1e+01\nother = 2\ncm_ff = 4.2e+01\n")
    assert measure.printed_value(log, "cm_ff") == pytest.approx(42.0)
    with pytest.raises(measure.MeasureError):
        measure.printed_value(log, "absent")
    log.write_text("cm_ff = nonsense\n")
    with pytest.raises(measure.MeasureError):
        measure.printed_value(log, "cm_ff")


# CALIBRATION BENCH

CAL_RECORD = {"period_ns": 20.0, "first_edge_ns": 5.0, "sample_ns": 9.0, "input_delay_ns": 12.0, "user_start": 12}


def clock(time, cycles):
    return sum(ramp(time, 5e-9 + 20e-9 * k, 0, VDD, 100e-12) - ramp(time, 15e-9 + 20e-9 * k, 0, VDD, 100e-12)
               for k in range(cycles))


def code_columns(time, codes, name, change_ns):
    """Four bit columns named name.format(bit=...) that take codes[k] from change_ns after the edge of
    cycle k, and codes[0] before."""
    cycle = np.clip(np.floor((time - 5e-9 - change_ns * 1e-9) / 20e-9), 0, len(codes) - 1).astype(int)
    code = np.asarray(codes)[cycle]
    return {name.format(bit=bit): VDD * (code >> bit & 1) for bit in range(4)}


def cycle_mask(time, cycle, change_ns):
    start = 5e-9 + 20e-9 * cycle + change_ns * 1e-9
    return (time >= start) & (time < start + 20e-9)


def strobe_table(strobe_ns=4.0, cycle=3, cycles=5):
    """Array strobe pulses of 0.5 ns rising strobe_ns after every edge, and an FML falling linearly from VDD
    at 1 ns to 0 at 5 ns after the edge of one cycle, high in the others."""
    time = np.arange(0, 5e-9 + 20e-9 * cycles, 10e-12)
    edges = [5e-9 + 20e-9 * k for k in range(cycles)]
    rise = strobe_ns * 1e-9 - 25e-12
    stb = sum(ramp(time, edge + rise, 0, VDD) - ramp(time, edge + rise + 0.5e-9, 0, VDD) for edge in edges)
    fml = VDD - ramp(time, edges[cycle] + 1e-9, 0, VDD, 4e-9) + ramp(time, edges[cycle] + 12e-9, 0, VDD)
    return {"time": time, "xcore.stb": stb, "xcore.fml16": fml}


def test_level_at_strobe_known_answer(tmp_path):
    columns = {f"v({name})" if name != "time" else name: values for name, values in strobe_table().items()}
    table = measure.read_table(write_table(tmp_path / "cal.txt", columns))
    assert measure.level_at_strobe(table, CAL_RECORD, 3, "xcore.fml16", VDD) == pytest.approx(0.25, abs=0.005)
    assert measure.level_at_strobe(table, CAL_RECORD, 2, "xcore.fml16", VDD) == pytest.approx(1.0, abs=0.005)


@pytest.mark.parametrize("strobe_ns, level", [(2.0, 0.75), (4.5, 0.125)])
def test_level_at_strobe_follows_the_strobe_rise(strobe_ns, level):
    table = strobe_table(strobe_ns)
    table["stbr"] = table.pop("xcore.stb")
    assert measure.level_at_strobe(table, CAL_RECORD, 3, "xcore.fml16", VDD, "stbr") == pytest.approx(level, abs=0.005)


@pytest.mark.parametrize("garble", ["no strobe", "strobe in the low phase", "no node"])
def test_level_at_strobe_fails_on_missing_or_garbled_input(garble):
    table = strobe_table(12.0 if garble == "strobe in the low phase" else 4.0)
    if garble == "no strobe":
        table["xcore.stb"] = np.zeros_like(table["time"])
    elif garble == "no node":
        del table["xcore.fml16"]
    with pytest.raises(measure.MeasureError):
        measure.level_at_strobe(table, CAL_RECORD, 3, "xcore.fml16", VDD)


def settling_table(settle, release_cycle=3, cycles=14):
    """cal_done rising 0.5 ns after the edge of the settle-th cycle after reset is released, with a stale
    pulse during reset."""
    time = np.arange(0, 5e-9 + 20e-9 * cycles, 20e-12)
    done = 5e-9 + 20e-9 * (release_cycle - 1 + settle) + 0.5e-9
    stale = ramp(time, 6e-9, 0, VDD) - ramp(time, 26e-9, 0, VDD)
    return {"time": time, "clk": clock(time, cycles), "cal_done": stale + ramp(time, done - 25e-12, 0, VDD)}


@pytest.mark.parametrize("settle", [1, 4, 9])
def test_settling_cycles_counts_rising_edges_from_the_release(settle):
    assert measure.settling_cycles(settling_table(settle), CAL_RECORD, 3, VDD) == settle


def test_settling_cycles_counts_from_the_given_release():
    table = settling_table(4, release_cycle=5)
    assert measure.settling_cycles(table, CAL_RECORD, 5, VDD) == 4
    assert measure.settling_cycles(table, CAL_RECORD, 3, VDD) == 6


@pytest.mark.parametrize("garble", ["never done", "no clk", "no cal_done"])
def test_settling_cycles_fails_on_missing_or_garbled_input(garble):
    table = settling_table(4)
    if garble == "never done":
        table["cal_done"] = np.where(table["time"] < 40e-9, table["cal_done"], 0.0)
    else:
        del table[garble[3:]]
    with pytest.raises(measure.MeasureError):
        measure.settling_cycles(table, CAL_RECORD, 3, VDD)


def tag_table(tagged, latched):
    """Code inputs and delay-line latches taking tagged[k] and latched[k] in cycle k, both changing where
    the inputs change in the low phase before it."""
    time = np.arange(0, 5e-9 + 20e-9 * len(tagged), 100e-12)
    return {"time": time, **code_columns(time, tagged, "code{bit}_i", -8.0),
            **code_columns(time, latched, "xcore.xdl.code{bit}", -8.0)}


def test_tag_errors_count_the_wrong_cycles_inside_the_range():
    tagged = [cycle % 16 for cycle in range(14)]
    latched = list(tagged)
    for cycle in (6, 7, 9, 11, 12):
        latched[cycle] ^= 4
    assert measure.tag_errors(tag_table(tagged, latched), CAL_RECORD, 7, 11, VDD) == 3
    assert measure.tag_errors(tag_table(tagged, tagged), CAL_RECORD, 7, 11, VDD) == 0


@pytest.mark.parametrize("names", [["code1_i"], ["xcore.xdl.code1"], ["code1_i", "xcore.xdl.code1"]])
def test_tag_errors_count_a_mid_rail_bit_as_an_error(names):
    codes = [cycle % 16 for cycle in range(14)]
    table = tag_table(codes, codes)
    for name in names:
        table[name][cycle_mask(table["time"], 8, -8.0)] = VDD / 2
    assert measure.tag_errors(table, CAL_RECORD, 7, 11, VDD) == 1


def test_tag_errors_need_every_code_column():
    codes = [cycle % 16 for cycle in range(14)]
    table = tag_table(codes, codes)
    del table["xcore.xdl.code3"]
    with pytest.raises(measure.MeasureError):
        measure.tag_errors(table, CAL_RECORD, 7, 11, VDD)


def held_table(held):
    """cal_code changing 1 ns after every edge, to held in the first user cycle and to other codes around it."""
    start = CAL_RECORD["user_start"]
    codes = [(held + cycle - start) % 16 for cycle in range(start + 3)]
    time = np.arange(0, 5e-9 + 20e-9 * len(codes), 100e-12)
    return {"time": time, **code_columns(time, codes, "cal_code{bit}", 1.0)}


@pytest.mark.parametrize("held", [4, 11])
def test_held_code_reads_the_first_user_cycle(held):
    assert measure.held_code(held_table(held), CAL_RECORD, VDD) == held


@pytest.mark.parametrize("garble", ["mid-rail", "no column"])
def test_held_code_fails_on_a_mid_rail_or_missing_bit(garble):
    table = held_table(11)
    if garble == "mid-rail":
        table["cal_code2"] = np.full_like(table["time"], VDD / 2)
    else:
        del table["cal_code3"]
    with pytest.raises(measure.MeasureError):
        measure.held_code(table, CAL_RECORD, VDD)


@pytest.mark.parametrize("window, first", [([(0, True), (1, True)], 0), ([(3, False), (4, False), (5, True), (6, True)], 5),
                                           ([(11, False), (12, False), (13, False), (14, True)], 14)])
def test_first_passing_code_known_answers(window, first):
    assert measure.first_passing_code(window) == first


@pytest.mark.parametrize("window", [[(4, True), (5, True)], [(2, False), (3, False)], []])
def test_first_passing_code_undecided_or_absent_fails(window):
    with pytest.raises(measure.MeasureError):
        measure.first_passing_code(window)


# LATCH SETUP
class FakeSetup:
    """A stand-in for the strobe sweep that records its call and gives a fixed answer."""

    def __init__(self, answer):
        self.answer, self.calls = answer, []

    def setup_ps(self, folder, header, netlist, vdd):
        self.calls.append((folder, header, netlist, vdd))
        if isinstance(self.answer, Exception):
            raise self.answer
        return self.answer


def with_setup(monkeypatch, module):
    import heist_tag
    monkeypatch.delattr(heist_tag, "latch_setup", raising=False)
    monkeypatch.setitem(sys.modules, "heist_tag.latch_setup", module)


def test_latch_setup_is_passed_through(tmp_path, monkeypatch):
    fake = FakeSetup({"array": 204.5, "replica": 98})
    with_setup(monkeypatch, fake)
    found = measure.latch_setup_ps(tmp_path / "sweep", tmp_path / "h.spice", "cells.spice", 1.62)
    assert found == {"array": 204.5, "replica": 98.0}
    [(folder, header, netlist, vdd)] = fake.calls
    assert folder == tmp_path / "sweep" and folder.is_dir()
    assert (header, netlist, vdd) == (str(tmp_path / "h.spice"), "cells.spice", 1.62)


def test_a_negative_setup_is_kept():
    assert measure.setup_figures({"array": -40.0, "replica": 12.5}) == {"array": -40.0, "replica": 12.5}


@pytest.mark.parametrize("answer", [{"array": 200.0}, {"replica": 90.0}, {"array": float("nan"), "replica": 90.0},
                                    {"array": "200", "replica": 90.0}, {"array": None, "replica": 90.0},
                                    {"array": True, "replica": 90.0}, 200.0, None])
def test_a_garbled_setup_fails(tmp_path, monkeypatch, answer):
    with_setup(monkeypatch, FakeSetup(answer))
    with pytest.raises(measure.MeasureError):
        measure.latch_setup_ps(tmp_path, "h.spice", "cells.spice", 1.8)


def test_a_failed_setup_sweep_fails(tmp_path, monkeypatch):
    with_setup(monkeypatch, FakeSetup(measure.MeasureError("no STB edge")))
    with pytest.raises(measure.MeasureError, match="no STB edge"):
        measure.latch_setup_ps(tmp_path, "h.spice", "cells.spice", 1.8)


def test_a_missing_setup_measurement_fails(tmp_path, monkeypatch):
    with_setup(monkeypatch, None)
    with pytest.raises(measure.MeasureError, match="cannot be loaded"):
        measure.latch_setup_ps(tmp_path, "h.spice", "cells.spice", 1.8)
