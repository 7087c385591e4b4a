import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import make_array_deck as bench  # noqa: E402

VDD = 1.8


def run_judge(tmp_path, searches, levels, rows=None, stop_ns=None):
    """Runs the bench's judge on FML sources that hold levels[search][row] (fractions of VDD) at each
    read, and returns the printed figures and the log."""
    rows = range(len(searches[0][2])) if rows is None else rows
    lines = ["judge stub", f"vdd vpwr 0 {VDD}"]
    for row in rows:
        points = []
        for number, (cycle, _, _) in enumerate(searches):
            level = levels[number][row] * VDD
            points += [f"{bench.fall_ns(cycle) - 5:g}n {level:g}", f"{bench.fall_ns(cycle) + 5:g}n {level:g}"]
        lines += [f"vf{row} fml{row} 0 pwl(0 0 {' '.join(points)})"]
    stop = bench.fall_ns(searches[-1][0]) + 6 if stop_ns is None else stop_ns
    lines += [".control", f"tran 0.1n {stop:g}n"] + bench.judge(searches, "reads.txt") + [".endc", ".end"]
    (tmp_path / "stub.sp").write_text("\n".join(lines) + "\n")
    run = subprocess.run(["ngspice", "-b", "stub.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    log = run.stdout + run.stderr
    figures = dict(re.findall(r"^(\w+) = (\S+)$", log, re.MULTILINE))
    return figures, log


TWO_SEARCHES = [(5, 0x1234, [1, 0, 0]), (6, 0x1235, [0, 1, 0])]


def test_judge_known_answer(tmp_path):
    figures, _ = run_judge(tmp_path, TWO_SEARCHES, [[0.95, 0.05, 0.15], [0.10, 0.85, 0.02]])
    assert float(figures["errors"]) == 0
    assert float(figures["miss_max_frac"]) == pytest.approx(0.15, abs=1e-3)
    assert float(figures["match_min_frac"]) == pytest.approx(0.85, abs=1e-3)


@pytest.mark.parametrize("levels", [[[0.97, 0.12, 0.04], [0.03, 0.88, 0.18]],
                                    [[0.88, 0.18, 0.03], [0.04, 0.97, 0.12]]])
def test_judge_takes_the_worst_in_either_order(tmp_path, levels):
    figures, _ = run_judge(tmp_path, TWO_SEARCHES, levels)
    assert float(figures["errors"]) == 0
    assert float(figures["miss_max_frac"]) == pytest.approx(0.18, abs=1e-3)
    assert float(figures["match_min_frac"]) == pytest.approx(0.88, abs=1e-3)


@pytest.mark.parametrize("levels", [[[0.45, 0.05, 0.05], [0.05, 0.95, 0.05]],    # a match at half its level
                                    [[0.95, 0.05, 0.05], [0.05, 0.95, 0.25]],    # a miss just above 0.2
                                    [[0.95, 0.05, 0.05], [0.95, 0.95, 0.05]]])   # a match where a miss is due
def test_judge_counts_one_wrong_read(tmp_path, levels):
    figures, _ = run_judge(tmp_path, TWO_SEARCHES, levels)
    assert float(figures["errors"]) == 1


def test_judge_counts_a_swapped_expectation(tmp_path):
    swapped = [(5, 0x1234, [0, 1, 0]), (6, 0x1235, [0, 1, 0])]
    figures, _ = run_judge(tmp_path, swapped, [[0.95, 0.05, 0.15], [0.10, 0.85, 0.02]])
    assert float(figures["errors"]) == 2


def test_judge_fails_on_a_missing_node(tmp_path):
    figures, log = run_judge(tmp_path, TWO_SEARCHES, [[0.95, 0.05, 0.15], [0.10, 0.85, 0.02]], rows=[0, 1])
    assert "Error" in log or "error" in log
    assert float(figures["errors"]) == 2


def test_judge_fails_on_a_short_run(tmp_path):
    figures, log = run_judge(tmp_path, TWO_SEARCHES, [[0.95, 0.05, 0.15], [0.10, 0.85, 0.02]], stop_ns=130)
    assert "failed" in log
    assert float(figures["errors"]) == 3


def test_every_row_sees_every_case():
    searches = bench.expected(bench.cycles())
    stored = bench.stored_words()
    low, high = bench.FAR_END
    for row, word in enumerate(stored):
        differences = {word ^ key for _, key, _ in searches}
        assert {0, low, high, low | high} <= differences, row
    for _, key, flags in searches:
        assert flags == [int(word == key) for word in stored]
    assert sum(sum(flags) for _, _, flags in searches) == bench.ROWS


def test_every_row_is_written_and_flipped():
    schedule = bench.cycles()
    kinds = [kind for kind, _, _ in schedule]
    assert kinds.index("search") == kinds.count("write")
    first_rows, first_word = schedule[0][1], schedule[0][2]
    assert first_rows == list(range(bench.ROWS))
    for row, word in enumerate(bench.stored_words()):
        assert bin(word ^ first_word).count("1") >= bench.BITS - 2, row


def waveform(deck, name):
    """Times (ns) and levels (1 for {vdd}) of a PWL source in the deck."""
    text = deck.replace("\n+ ", " ")
    match = re.search(rf"^v{name} \S+ 0 pwl\(([^)]*)\)", text, re.MULTILINE)
    values = match.group(1).split()
    return [(float(time[:-1]), value == "{vdd}") for time, value in zip(values[::2], values[1::2])]


def level_at(points, time):
    for (start, low), (end, high) in zip(points, points[1:]):
        if start <= time <= end:
            if low == high:
                return float(low)
            return float(low) + (float(high) - float(low)) * (time - start) / (end - start)
    return float(points[-1][1])


def test_phase_order():
    deck = (ROOT / "benches/array.sp").read_text()
    pre_n, smlrst = waveform(deck, "pre_n"), waveform(deck, "smlrst")
    lines = [waveform(deck, f"sl{bit}") for bit in range(bench.BITS)]
    lines += [waveform(deck, f"slb{bit}") for bit in range(bench.BITS)]
    lines += [waveform(deck, f"wl{row}") for row in range(bench.ROWS)]
    for cycle in range(len(bench.cycles())):
        rise, fall = bench.rise_ns(cycle), bench.fall_ns(cycle)
        assert level_at(pre_n, rise - 1) == 0 and level_at(smlrst, rise - 1) == 1
        assert all(level_at(line, rise + bench.EDGE_NS + 0.1) == 0 for line in lines)
        assert level_at(pre_n, rise + bench.EDGE_NS + 0.1) == 1 and level_at(smlrst, rise + bench.EDGE_NS + 0.1) == 0
        assert level_at(pre_n, fall + bench.EDGE_NS + 0.1) == 1
        assert all(level_at(line, fall + bench.EDGE_NS + 0.1) == 0 for line in lines)
    assert sum(level_at(line, bench.rise_ns(0) + 5) for line in lines) == bench.ROWS


def test_deck_is_current():
    assert (ROOT / "benches/array.sp").read_text() == bench.deck(bench.cycles())
