import json
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from heist_tag import pattern  # noqa: E402

FAR_ENDS = {0x0001: 0, 0x8000: 15}


def accepted_searches(cycles, words):
    """(cycle, key, stored words) of every search that the logic accepts after the sweep window."""
    stored, found = list(words), []
    for index, cycle in enumerate(cycles):
        if index < pattern.PATTERN_START:
            continue
        if cycle.we:
            stored[cycle.waddr] = cycle.wdata
        elif cycle.se:
            found.append((index, cycle.key, list(stored)))
    return found


def test_pattern_covers_the_required_cases():
    cycles, words = pattern.typical_pattern()
    searches = accepted_searches(cycles, words)
    segments, single_bits = set(), set()
    for _, key, stored in searches:
        for word in stored:
            segments.add(pattern.mismatched_segments(word, key))
            difference = word ^ key
            if bin(difference).count("1") == 1:
                single_bits.add(difference.bit_length() - 1)
    assert segments == {0, 1, 2}
    assert single_bits == set(range(16))

    # complementary keys back to back, each matching a stored word, in both directions
    complementary = [(first, second) for (first, key, stored), (second, next_key, next_stored)
                     in zip(searches, searches[1:])
                     if second == first + 1 and key ^ next_key == 0xFFFF and key in stored and next_key in next_stored]
    assert len(complementary) >= 2

    # complementary writes to adjacent rows back to back, both searched with a matching key later
    user = list(enumerate(cycles))[pattern.PATTERN_START:]
    pairs = [(one, two) for (_, one), (_, two) in zip(user, user[1:])
             if one.we and two.we and not one.se and not two.se and abs(one.waddr - two.waddr) == 1
             and one.wdata ^ two.wdata == 0xFFFF]
    assert pairs
    for one, two in pairs:
        matched = {word for _, key, stored in searches for word in range(16) if stored[word] == key}
        assert {one.waddr, two.waddr} <= matched

    # a search dropped under a write that a later search shows, and an idle cycle
    rows = {row["cycle"]: row for row in pattern.expected(cycles, words, pattern.PATTERN_START)}
    dropped = [index for index, cycle in user if cycle.se and cycle.we]
    assert dropped and all(rows[index]["match_valid"] == 0 for index in dropped)
    for index in dropped:
        written = cycles[index]
        later = [key for cycle, key, stored in searches if cycle > index and stored[written.waddr] == written.wdata]
        assert written.wdata in later
        assert rows[index]["match"] == rows[index - 1]["match"]
    idle = [index for index, cycle in user if not cycle.se and not cycle.we]
    assert idle and all(rows[index]["match_valid"] == 0 for index in idle)


def test_timed_cycles_turn_a_match_into_a_far_end_miss_while_another_word_matches():
    cycles, words = pattern.typical_pattern()
    rows = {row["cycle"]: row for row in pattern.expected(cycles, words, pattern.PATTERN_START)}
    stored = {index: held for index, _, held in accepted_searches(cycles, words)}
    timed = [index for index, cycle in enumerate(cycles) if cycle.timed]
    outputs = pattern.timed_outputs(cycles, words, pattern.PATTERN_START)
    assert timed and {output["cycle"] for output in outputs} == set(timed)

    far_ends = set()
    for index in timed:
        assert rows[index - 1]["match_valid"] == 1 and rows[index]["match_valid"] == 1
        edges = {output["word"]: output["edge"] for output in outputs if output["cycle"] == index}
        falling = [word for word, edge in edges.items() if edge == "fall"]
        rising = [word for word, edge in edges.items() if edge == "rise"]
        assert falling and rising
        for word in falling:
            difference = stored[index][word] ^ cycles[index].key
            assert difference in FAR_ENDS and rows[index - 1]["match"][word] == 1
            far_ends.add(FAR_ENDS[difference])
        for word in rising:
            assert rows[index - 1]["match"][word] == 0 and rows[index]["match"][word] == 1
        changed = {word for word in range(16) if rows[index]["match"][word] != rows[index - 1]["match"][word]}
        assert changed == set(edges)
    assert far_ends == {0, 15}


def test_record_names_the_timed_outputs_and_far_end_misses():
    cycles, words = pattern.typical_pattern()
    record = pattern.timing_record(cycles, words, pattern.PATTERN_START)
    assert record["timed_outputs"] == pattern.timed_outputs(cycles, words, pattern.PATTERN_START)
    falling = sorted([output["cycle"], output["word"]] for output in record["timed_outputs"] if output["edge"] == "fall")
    assert sorted(map(list, record["far_end_misses"])) == falling
    assert "timed_outputs" not in pattern.timing_record(pattern.calibration_cycles())


def test_top_calibrates_then_sweeps_a_window_then_runs_the_pattern():
    cycles, _ = pattern.typical_pattern()
    assert cycles[:pattern.PATTERN_START] == pattern.calibration_cycles()
    assert [cycle.rst_n for cycle in cycles[:pattern.RESET_CYCLES + 1]] == [0] * pattern.RESET_CYCLES + [1]
    assert all(cycle.rst_n for cycle in cycles[pattern.RESET_CYCLES:])
    assert all(cycle.key == pattern.CAL_KEY for cycle in cycles[:pattern.PATTERN_START])
    assert not any(cycle.trim_en or cycle.se or cycle.we for cycle in cycles[:pattern.USER_START])
    sweep = cycles[pattern.SWEEP_FIRST:pattern.PATTERN_START]
    assert len(sweep) == pattern.SWEEP_CODES == 4
    assert all(cycle.trim_en and cycle.se and not cycle.we for cycle in sweep)
    assert not any(cycle.trim_en for cycle in cycles[pattern.PATTERN_START:])
    assert len(cycles) == 28


def test_top_writes_only_the_write_path_words_and_each_write_flips_every_bit():
    cycles, words = pattern.typical_pattern()
    writes = [cycle for cycle in cycles if cycle.we]
    assert [cycle.waddr for cycle in writes] == [12, 13, 15, 15] and len(writes) == 4
    _, final = pattern.typical_words()
    for word in range(pattern.WORDS):
        if word in pattern.WRITTEN_WORDS:
            first = next(cycle.wdata for cycle in writes if cycle.waddr == word)
            assert words[word] == first ^ 0xFFFF
        else:
            assert words[word] == final[word]
    with pytest.raises(ValueError):
        pattern.expected(cycles, start=pattern.PATTERN_START)


@pytest.mark.parametrize("held, first", [(0, 0), (2, 0), (3, 0), (4, 1), (10, 7), (14, 11), (15, 11)])
def test_sweep_window_starts_three_below_the_held_code_within_the_codes(held, first):
    assert pattern.sweep_window(held) == first


def test_top_deck_sets_the_window_as_the_pattern_places_it():
    text = (ROOT / "benches/top.sp").read_text()
    assert "let first = held - 3" in text and "if first > 11" in text
    assert pattern.sweep_window(99) == 11 and pattern.sweep_window(-5) == 0
    changes = [pattern.edge_ns(pattern.SWEEP_FIRST - 1 + step) + pattern.INPUT_DELAY_NS for step in range(4)]
    for bit in range(4):
        line = re.search(rf"^alter @v_trim{bit}\[pwl\] = \[(.*)\]$", text, re.M)
        assert line, f"no window for trim bit {bit}"
        times = [float(token[:-1]) for token in line[1].split() if token.endswith("n")]
        assert times[0::2] == changes and times[1::2] == [change + 0.1 for change in changes]
        assert re.findall(rf"\$&b{bit}(\d)", line[1]) == ["0", "0", "1", "1", "2", "2", "3"]
    stop = float(re.search(r"^stop when time > ([0-9.]+)n$", text, re.M)[1])
    confirm = pattern.edge_ns(pattern.USER_START - 1)
    assert confirm < stop < confirm + pattern.PERIOD_NS / 2 - 1 and stop < changes[0] - 1


def test_preloaded_patterns_search_the_words_they_hold():
    for cycles, words in (pattern.power_pattern(), pattern.refill_pattern()):
        assert len(words) == pattern.WORDS and not any(cycle.we or cycle.trim_en for cycle in cycles)
        assert all(cycle.se for cycle in cycles)
        rows = pattern.expected(cycles, words, pattern.DIRECT_START)
        assert [row["cycle"] for row in rows] == list(range(pattern.DIRECT_START, len(cycles)))
        for row in rows:
            assert row["match"] == pattern.search(words, cycles[row["cycle"]].key)
    with pytest.raises(ValueError):
        pattern.expected(pattern.power_pattern()[0], start=pattern.DIRECT_START)


def test_refill_reference_pair_changes_the_key_as_the_miss_and_match_do():
    cycles, words = pattern.refill_pattern()
    record = json.loads((ROOT / "tests/cases/refill_expected.json").read_text())
    keys = {name: cycles[record[name]].key for name in
            ("miss_cycle", "match_cycle", "reference_miss_cycle", "reference_match_cycle")}
    data = words[pattern.REFILL_WORD]
    assert keys["match_cycle"] == data
    assert keys["miss_cycle"] ^ keys["match_cycle"] == keys["reference_miss_cycle"] ^ keys["reference_match_cycle"]
    assert pattern.mismatched_segments(data, keys["miss_cycle"]) == 2
    assert pattern.mismatched_segments(data, keys["reference_miss_cycle"]) == 2
    assert pattern.mismatched_segments(data, keys["reference_match_cycle"]) == 2
    # each pair's first cycle follows a search on the match key
    for name in ("miss_cycle", "reference_miss_cycle"):
        assert cycles[record[name] - 1].key == data
    others = [word for index, word in enumerate(words) if index != pattern.REFILL_WORD]
    assert all(word == data ^ 0xFFFF for word in others)


def test_direct_stimulus_holds_the_code_and_drives_each_search():
    cycles = [pattern.Cycle(), pattern.Cycle(se=1, key=0x0001), pattern.Cycle(we=1, waddr=3, wdata=0x8000)]
    text = pattern.direct_stimulus(cycles, 5, "refill")
    assert "v_code0 a_code0 0 {1*vdd}" in text and "v_code1 a_code1 0 {0*vdd}" in text
    assert "v_code2 a_code2 0 {1*vdd}" in text and "v_code3 a_code3 0 {0*vdd}" in text
    assert "v_row0 a_row0 0 {0*vdd}" in text and "v_wd0 a_wd0 0 {0*vdd}" in text
    first, second = (pattern.edge_ns(cycle) + pattern.INPUT_DELAY_NS for cycle in (0, 1))
    assert (f"v_se a_se 0 pwl(0n {{0*vdd}} {first:g}n {{0*vdd}} {first + 0.1:g}n {{1*vdd}} "
            f"{second:g}n {{1*vdd}} {second + 0.1:g}n {{0*vdd}})") in text
    assert f"v_key0 a_key0 0 pwl(0n {{0*vdd}} {first:g}n {{0*vdd}} {first + 0.1:g}n {{1*vdd}}" in text
    assert f"v_row3 a_row3 0 pwl(0n {{0*vdd}} {second:g}n {{0*vdd}} {second + 0.1:g}n {{1*vdd}})" in text
    assert f"v_wd15 a_wd15 0 pwl(0n {{0*vdd}} {second:g}n {{0*vdd}} {second + 0.1:g}n {{1*vdd}})" in text
    assert text.count("\nv_") == 2 + 18 + 16 + 16 + 4


def test_powerup_holds_the_given_words_in_the_user_rows():
    words = [0x0001 << word for word in range(16)]
    text = pattern.powerup(words=words)
    for word in (0, 9, 15):
        for bit in range(16):
            level = "{vdd}" if bit == word else "{0}"
            assert f"v(xcore.xarr.xc{word}_{bit}_q)={level}" in text
    assert text.count("_q)=") == 18 * 16


def tran_stop_ns(deck):
    text = (ROOT / deck).read_text()
    stop = re.search(r"^\.tran\s+\S+\s+([0-9.]+)n\b", text, re.M)
    assert stop, f"{deck} has no .tran with a stop time in ns"
    return float(stop[1]), text


def test_top_deck_runs_through_the_last_high_phase_with_its_trtol():
    cycles, _ = pattern.typical_pattern()
    stop, text = tran_stop_ns("benches/top.sp")
    assert pattern.edge_ns(len(cycles) - 1) + pattern.PERIOD_NS / 2 <= stop < pattern.edge_ns(len(cycles))
    control = text[text.index(".control"):]
    assert re.search(r"^set xtrtol=3$", control, re.M) and control.index("set xtrtol=3") < control.index("\nrun")


def test_power_deck_integrates_over_the_random_searches():
    cycles, _ = pattern.power_pattern()
    stop, text = tran_stop_ns("benches/power.sp")
    first = pattern.DIRECT_START + 1           # after the warm-up search
    start, end = pattern.edge_ns(first), pattern.edge_ns(first + pattern.POWER_SEARCHES)
    assert len(cycles) == first + pattern.POWER_SEARCHES and stop == end
    for supply in ("vdd", "vpre"):
        assert re.search(rf"integ i\({supply}\) from={start:g}n to={end:g}n$", text, re.M)
    assert f"/{(end - start):g}e-9" in text


def test_refill_deck_runs_through_its_last_cycle():
    cycles, _ = pattern.refill_pattern()
    text = (ROOT / "benches/refill.sp").read_text()
    stop = float(re.search(r"^tran\s+\S+\s+([0-9.]+)n\b", text, re.M)[1])
    assert pattern.edge_ns(len(cycles)) < stop < pattern.edge_ns(len(cycles)) + pattern.PERIOD_NS / 2
