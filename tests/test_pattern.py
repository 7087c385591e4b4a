import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from heist_tag import pattern  # noqa: E402

FAR_ENDS = {0x0001: 0, 0x8000: 15}


def accepted_searches(cycles):
    """(cycle, key, stored words) of every search that the logic accepts after calibration."""
    stored, found = [None] * pattern.WORDS, []
    for index, cycle in enumerate(cycles):
        if index < pattern.USER_START:
            continue
        if cycle.we:
            stored[cycle.waddr] = cycle.wdata
        elif cycle.se:
            found.append((index, cycle.key, list(stored)))
    return found


def test_pattern_covers_the_required_cases():
    cycles = pattern.typical_pattern()
    searches = accepted_searches(cycles)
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
    user = list(enumerate(cycles))[pattern.USER_START:]
    pairs = [(one, two) for (_, one), (_, two) in zip(user, user[1:])
             if one.we and two.we and not one.se and not two.se and abs(one.waddr - two.waddr) == 1
             and one.wdata ^ two.wdata == 0xFFFF]
    assert pairs
    for one, two in pairs:
        matched = {word for _, key, stored in searches for word in range(16) if stored[word] == key}
        assert {one.waddr, two.waddr} <= matched

    # a search dropped under a write that a later search shows, and an idle cycle
    rows = {row["cycle"]: row for row in pattern.expected(cycles)}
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
    cycles = pattern.typical_pattern()
    rows = {row["cycle"]: row for row in pattern.expected(cycles)}
    stored = {index: words for index, _, words in accepted_searches(cycles)}
    timed = [index for index, cycle in enumerate(cycles) if cycle.timed]
    outputs = pattern.timed_outputs(cycles)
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
    cycles = pattern.typical_pattern()
    record = pattern.timing_record(cycles)
    assert record["timed_outputs"] == pattern.timed_outputs(cycles)
    falling = sorted([output["cycle"], output["word"]] for output in record["timed_outputs"] if output["edge"] == "fall")
    assert sorted(map(list, record["far_end_misses"])) == falling
    assert "timed_outputs" not in pattern.timing_record(pattern.calibration_pattern())


def test_calibration_pattern_calibrates_then_sweeps():
    cycles = pattern.calibration_pattern()
    assert [cycle.rst_n for cycle in cycles[:pattern.RESET_CYCLES + 1]] == [0] * pattern.RESET_CYCLES + [1]
    assert all(cycle.rst_n for cycle in cycles[pattern.RESET_CYCLES:])
    assert all(cycle.key == pattern.CAL_KEY for cycle in cycles)
    assert not any(cycle.trim_en or cycle.se or cycle.we for cycle in cycles[:pattern.CAL_USER_START])
    sweep = cycles[pattern.SWEEP_FIRST:]
    assert [cycle.trim_code for cycle in sweep] == list(range(pattern.SWEEP_CODES))
    assert all(cycle.trim_en and cycle.se and not cycle.we for cycle in sweep)
    assert pattern.SWEEP_CODES == 15 and pattern.CAL_RESET == 0


def tran_stop_ns(deck):
    text = (ROOT / deck).read_text()
    stop = re.search(r"^\.tran\s+\S+\s+([0-9.]+)n\b", text, re.M)
    assert stop, f"{deck} has no .tran with a stop time in ns"
    return float(stop[1]), text


@pytest.mark.parametrize("deck", ["benches/top.sp", "benches/cal.sp"])
def test_decks_run_through_the_last_high_phase_with_the_trtol_of_xspice(deck):
    cycles = pattern.typical_pattern() if "top" in deck else pattern.calibration_pattern()
    stop, text = tran_stop_ns(deck)
    assert pattern.edge_ns(len(cycles) - 1) + pattern.PERIOD_NS / 2 <= stop < pattern.edge_ns(len(cycles))
    control = text[text.index(".control"):]
    assert re.search(r"^unset xtrtol$", control, re.M) and control.index("unset xtrtol") < control.index("\nrun")
