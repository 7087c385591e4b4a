import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import yield_bench  # noqa: E402
from heist_tag import measure  # noqa: E402

VDD = 1.62
STEP = 5e-12


def extracted_array(rows=18):
    """An extracted ht_array with one ground capacitor on each net the reduced decks load."""
    nets = [f"{kind}_{row}" for row in range(rows) for kind in ("mml", "sml0", "sml1")]
    nets += [f"FML{row}" for row in range(rows)] + [f"{line}{bit}" for line in ("SL", "SLB") for bit in range(16)]
    lines = [".subckt ht_array " + " ".join(nets) + " VGND"]
    lines += [f"C{index} {net} VGND {index + 1}f" for index, net in enumerate(nets)]
    return "\n".join(lines + [".ends ht_array", ""]), {net: index + 1.0 for index, net in enumerate(nets)}


@pytest.fixture(autouse=True)
def loads_from_a_small_extraction(monkeypatch):
    text, _ = extracted_array()
    monkeypatch.setattr(yield_bench, "array_loads", lambda netlist: yield_bench.extraction.array_loads(text))


def logic_search(first):
    """The logic's calibration written as in the RTL, for a circuit whose first passing code is first."""
    base, bit_index, probe, searched = 0, 3, 7, []
    while True:
        passed = probe >= first
        searched.append((probe, passed))
        if bit_index == 0:
            if passed and base != 15:
                return searched, base + 1
            if not passed and base < 14:
                return searched, base + 2
            return searched, None
        next_base = base if passed else base + (1 << bit_index)
        base, probe, bit_index = next_base, next_base + ((1 << bit_index) >> 1) - 1, bit_index - 1


# SEARCH

def test_first_pass_known_answers():
    assert yield_bench.first_pass([(7, False), (11, True), (9, True), (8, True)]) == 8
    assert yield_bench.first_pass([(7, True), (3, True), (1, True), (0, True)]) == 0
    assert yield_bench.first_pass([(7, False), (11, False), (13, False), (14, False)]) == 15
    assert yield_bench.held_code(8) == 9
    assert yield_bench.held_code(14) == 15
    assert yield_bench.held_code(15) is None


@pytest.mark.parametrize("first", range(17))
def test_search_agrees_with_the_logic_and_the_sweep(first):
    searched, logic_code = logic_search(first)
    held = yield_bench.held_code(yield_bench.first_pass(searched))
    sweep = measure.sweep_code([code >= first for code in range(16)])
    assert held == logic_code == sweep


@pytest.mark.parametrize("searched", [
    [(3, False), (11, True), (9, True), (8, True)],
    [(7, False), (3, True), (9, True), (8, True)],
    [(7, False), (11, True), (9, True)],
    [(7, False), (11, True), (9, True), (8, True), (8, True)],
    [],
])
def test_search_refuses_probes_the_logic_would_not_run(searched):
    with pytest.raises(measure.MeasureError):
        yield_bench.first_pass(searched)


def test_control_loop_sets_each_code_bit_in_order():
    lines = yield_bench.search_control(VDD, "out.txt")
    levels = [line for line in lines if line.startswith("let level")]
    alters = [line for line in lines if line.startswith("alter")]
    assert [line.split()[1] for line in alters] == [f"vcode{bit}" for bit in range(4)]
    for bit, line in enumerate(levels):
        expression = line.split("=", 1)[1].replace("floor", "math.floor")
        for code in range(16):
            value = eval(expression, {"math": math, "probe": code})
            assert value == pytest.approx(VDD * (code >> bit & 1))


def test_control_loop_pauses_where_the_inputs_change():
    lines = yield_bench.search_control(VDD, "out.txt")
    first_stop = float(re.search(r"time > (\S+)", lines[4]).group(1))
    assert first_stop == pytest.approx(17e-9)
    assert yield_bench.change_time(3) - yield_bench.sample_time(3) == pytest.approx(3e-9)


def code_table(codes, passes):
    time = np.arange(0, 85e-9, STEP)
    table = {"time": time}
    edges = [measure.edge_time(yield_bench.RECORD, cycle) for cycle in range(len(codes))]
    for bit in range(4):
        points = [(point, codes[cycle] >> bit & 1) for cycle, edge in enumerate(edges)
                  for point in (edge - 2e-9, edge + 11e-9)]
        table[f"xdl.code{bit}"] = VDD * np.interp(time, *zip(*points))
    points = [(point, 0 if passed else 1) for edge, passed in zip(edges, passes) for point in (edge + 1e-9, edge + 19e-9)]
    table["rep_a"] = VDD * np.interp(time, *zip(*points))
    table["rep_b"] = np.full_like(time, VDD)
    return table


def test_searched_codes_read_from_the_waveform():
    table = code_table([7, 11, 9, 8], [False, True, True, True])
    assert yield_bench.searched_codes(table, VDD) == [(7, False), (11, True), (9, True), (8, True)]


def nominal_run(monkeypatch, codes, passes):
    """Runs nominal_code on a stand-in for ngspice that returns code_table(codes, passes), and returns
    its answer with the deck it was given."""
    decks = []

    def fake_run(folder, name, text):
        decks.append(text)
        return code_table(codes, passes)

    monkeypatch.setattr(yield_bench, "run", fake_run)
    return yield_bench.nominal_code(Path("."), "header.spice", "netlist.spice", VDD), decks[0]


def test_nominal_code_holds_the_first_pass_plus_one(monkeypatch):
    (held, passes), text = nominal_run(monkeypatch, [7, 3, 5, 4], [True, False, True, True])
    assert held == 5
    assert passes == [None] * 3 + [False, True, True, None, True] + [None] * 8
    assert ".param MC_MM_SWITCH=0" in text


def test_nominal_code_fails_when_no_code_is_left_to_spare(monkeypatch):
    (held, passes), _ = nominal_run(monkeypatch, [7, 11, 13, 14], [False] * 4)
    assert held is None
    assert [code for code, passed in enumerate(passes) if passed is False] == [7, 11, 13, 14]


HEADER = "* ss_cold sample {seed}\n.param MC_MM_SWITCH=1\n.include models_{process}.spice\n.option seed={seed} \n.temp -20\n"


def shared_setup(tmp_path, monkeypatch, outcomes):
    """Two sample folders under one bench folder, and a stand-in for the nominal search that answers from
    outcomes in turn (a list of probes, or an exception) and counts its runs."""
    text, _ = extracted_array()
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    runs = []

    def fake_search(folder, header, netlist_path, vdd, name="nominal"):
        runs.append(Path(folder))
        outcome = outcomes[len(runs) - 1]
        if isinstance(outcome, Exception):
            raise outcome
        return outcome

    monkeypatch.setattr(yield_bench, "nominal_search", fake_search)
    folders = []
    for seed in (1, 2):
        folder = tmp_path / "yield" / f"ss_cold_sample_{seed}"
        folder.mkdir(parents=True)
        folders.append(folder)
    return netlist, folders, runs


def write_header(folder, seed=1, process="ss"):
    path = folder / "header.spice"
    path.write_text(HEADER.format(seed=seed, process=process))
    return path


def test_shared_nominal_search_runs_once_for_samples_that_differ_only_in_seed(tmp_path, monkeypatch):
    probes = [(7, True), (3, False), (5, True), (4, True)]
    netlist, folders, runs = shared_setup(tmp_path, monkeypatch, [probes])
    first = yield_bench.shared_nominal_code(folders[0], write_header(folders[0], 1), netlist, VDD)
    second = yield_bench.shared_nominal_code(folders[1], write_header(folders[1], 2), netlist, VDD)
    assert len(runs) == 1 and runs[0].parent == folders[0].parent
    assert first[:2] == second[:2] and first[0] == 5
    assert (runs[0] / "header.spice").read_text() == HEADER.format(seed=1, process="ss")


def test_shared_nominal_search_runs_again_for_another_corner_or_supply(tmp_path, monkeypatch):
    fast = [(7, True), (3, True), (1, True), (0, True)]
    slow = [(7, False), (11, True), (9, False), (10, True)]
    netlist, folders, runs = shared_setup(tmp_path, monkeypatch, [fast, slow, slow])
    assert yield_bench.shared_nominal_code(folders[0], write_header(folders[0], 1, "ff"), netlist, VDD)[0] == 1
    assert yield_bench.shared_nominal_code(folders[1], write_header(folders[1], 2, "ss"), netlist, VDD)[0] == 11
    assert yield_bench.shared_nominal_code(folders[1], folders[1] / "header.spice", netlist, 1.98)[0] == 11
    assert len(runs) == 3 and len(set(runs)) == 3


def test_a_failed_shared_nominal_search_fails_every_sample_without_rerunning(tmp_path, monkeypatch):
    netlist, folders, runs = shared_setup(tmp_path, monkeypatch, [measure.MeasureError("ngspice failed")])
    with pytest.raises(measure.MeasureError, match="ngspice failed"):
        yield_bench.shared_nominal_code(folders[0], write_header(folders[0], 1), netlist, VDD)
    with pytest.raises(measure.MeasureError, match="shared nominal search .* failed: ngspice failed"):
        yield_bench.shared_nominal_code(folders[1], write_header(folders[1], 2), netlist, VDD)
    assert len(runs) == 1


@pytest.mark.parametrize("record", ["", "{}", '{"probes": [[7, true], [3]]}', '{"probes": [[7, true], [3, false]]}'])
def test_a_garbled_or_short_shared_record_fails(tmp_path, monkeypatch, record):
    netlist, folders, runs = shared_setup(tmp_path, monkeypatch, [])
    header = write_header(folders[0])
    shared = folders[0].parent / f"nominal_{yield_bench.nominal_key(header, netlist, VDD)}"
    shared.mkdir()
    (shared / "probes.json").write_text(record)
    with pytest.raises(measure.MeasureError):
        yield_bench.shared_nominal_code(folders[0], header, netlist, VDD)
    assert runs == []


def setup_stand_in(monkeypatch, outcomes):
    """A stand-in for the latch setup measurement that answers from outcomes in turn (figures, or an
    exception) and records what it was given."""
    calls = []

    def fake_setup(folder, header, netlist, vdd):
        calls.append((Path(folder), Path(header).read_text(), vdd))
        outcome = outcomes[len(calls) - 1]
        if isinstance(outcome, Exception):
            raise outcome
        return outcome

    monkeypatch.setattr(yield_bench.measure, "latch_setup_ps", fake_setup)
    return calls


def test_shared_setup_runs_once_on_the_nominal_circuit_for_samples_that_differ_only_in_seed(tmp_path, monkeypatch):
    netlist, folders, _ = shared_setup(tmp_path, monkeypatch, [])
    calls = setup_stand_in(monkeypatch, [{"array": 204.0, "replica": 98.0}])
    first = yield_bench.shared_setup_ps(folders[0], write_header(folders[0], 1), netlist, VDD)
    second = yield_bench.shared_setup_ps(folders[1], write_header(folders[1], 2), netlist, VDD)
    assert first == second and first[0] == {"array": 204.0, "replica": 98.0}
    [(folder, header, vdd)] = calls
    assert folder.parent == first[1] and first[1].parent == folders[0].parent and vdd == VDD
    assert header.startswith(HEADER.format(seed=1, process="ss")) and header.endswith("\n.param MC_MM_SWITCH=0\n")


def test_shared_setup_runs_again_for_another_condition(tmp_path, monkeypatch):
    netlist, folders, _ = shared_setup(tmp_path, monkeypatch, [])
    calls = setup_stand_in(monkeypatch, [{"array": 204.0, "replica": 98.0}, {"array": -38.0, "replica": 5.0}])
    cold = write_header(folders[0], 1)
    hot = folders[1] / "hot.spice"
    hot.write_text(HEADER.format(seed=2, process="ss").replace(".temp -20", ".temp 85"))
    assert yield_bench.shared_setup_ps(folders[0], cold, netlist, VDD)[0]["array"] == 204.0
    assert yield_bench.shared_setup_ps(folders[1], hot, netlist, VDD)[0]["array"] == -38.0
    assert yield_bench.shared_setup_ps(folders[1], cold, netlist, VDD)[0]["array"] == 204.0
    assert len(calls) == 2


def test_a_failed_shared_setup_fails_every_sample_without_rerunning(tmp_path, monkeypatch):
    netlist, folders, _ = shared_setup(tmp_path, monkeypatch, [])
    calls = setup_stand_in(monkeypatch, [measure.MeasureError("no STB edge")])
    with pytest.raises(measure.MeasureError, match="no STB edge"):
        yield_bench.shared_setup_ps(folders[0], write_header(folders[0], 1), netlist, VDD)
    with pytest.raises(measure.MeasureError, match="shared latch setup measurement .* failed: no STB edge"):
        yield_bench.shared_setup_ps(folders[1], write_header(folders[1], 2), netlist, VDD)
    assert len(calls) == 1


@pytest.mark.parametrize("record", ["", "{}", '{"array": 204.0}', '{"array": "fast", "replica": 98.0}',
                                    '{"array": NaN, "replica": 98.0}'])
def test_a_garbled_shared_setup_record_fails(tmp_path, monkeypatch, record):
    netlist, folders, _ = shared_setup(tmp_path, monkeypatch, [])
    calls = setup_stand_in(monkeypatch, [])
    header = write_header(folders[0])
    shared = folders[0].parent / f"setup_{yield_bench.setup_key(header, netlist, VDD)}"
    shared.mkdir()
    (shared / "setup.json").write_text(record)
    with pytest.raises(measure.MeasureError):
        yield_bench.shared_setup_ps(folders[0], header, netlist, VDD)
    assert calls == []


def test_a_sample_prints_the_setup_time_it_used(capsys):
    result = yield_bench.judge(sample_table([3.0, 3.0, 3.0], [2.5, None, 2.0]), VDD, 204.0)
    yield_bench.print_judged(result)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["setup_ps"]) == 204.0
    assert float(printed["margin0_ps"]) == pytest.approx(296, abs=2)
    assert float(printed["margin_ps"]) == pytest.approx(296, abs=2)


def test_searched_codes_refuse_a_code_at_mid_rail():
    table = code_table([7, 11, 9, 8], [False, True, True, True])
    table["xdl.code2"] = np.full_like(table["time"], VDD / 2)
    with pytest.raises(measure.MeasureError):
        yield_bench.searched_codes(table, VDD)


def test_searched_codes_need_the_replica_outputs():
    table = code_table([7, 11, 9, 8], [False, True, True, True])
    del table["rep_b"]
    with pytest.raises(measure.MeasureError):
        yield_bench.searched_codes(table, VDD)


# SAMPLE

def sample_table(strobes_ns, lows_ns, latched=(1, 0, 1, 0), floor_frac=0.0):
    """Critical-row waveforms: strobes_ns and lows_ns give, for cycles 1 to 3, the strobe rise and the FML's
    crossing of 0.2 VDD after the edge (None for no fall). FML falls linearly from VDD to floor_frac VDD."""
    time = np.arange(0, 85e-9, STEP)
    stb, fml, match = [(0.0, 0.0)], [(0.0, VDD)], [(0.0, latched[0] * VDD)]
    for cycle in (1, 2, 3):
        edge = measure.edge_time(yield_bench.RECORD, cycle)
        rise = edge + strobes_ns[cycle - 1] * 1e-9
        stb += [(rise - 25e-12, 0.0), (rise + 25e-12, VDD), (rise + 0.5e-9, VDD), (rise + 0.55e-9, 0.0)]
        match += [(rise + 0.6e-9, match[-1][1]), (rise + 0.7e-9, latched[cycle] * VDD)]
        low = lows_ns[cycle - 1]
        if low is not None:
            # 1 ns from VDD to the floor, through 0.2 VDD at the given time
            start = edge + low * 1e-9 - (0.8 - floor_frac) / (1 - floor_frac) * 1e-9
            fml += [(start, VDD), (start + 1e-9, floor_frac * VDD), (edge + 10.5e-9, floor_frac * VDD),
                    (edge + 10.6e-9, VDD)]
    clk = [(0.0, 0.0)]
    for cycle in range(4):
        edge = measure.edge_time(yield_bench.RECORD, cycle)
        clk += [(edge - 25e-12, 0.0), (edge + 25e-12, VDD), (edge + 10e-9, VDD), (edge + 10.05e-9, 0.0)]
    return {"time": time, "stb": np.interp(time, *zip(*stb)), "fml_crit": np.interp(time, *zip(*fml)),
            "match_crit": np.interp(time, *zip(*match)), "clk": np.interp(time, *zip(*clk))}


def test_judge_known_margins():
    result = yield_bench.judge(sample_table([3.0, 3.0, 3.2], [2.5, None, 2.0]), VDD, 150.0)
    assert result["margin0_ps"] == pytest.approx(350, abs=2)
    assert result["margin1_ps"] == pytest.approx(1050, abs=2)
    assert result["margin_ps"] == pytest.approx(350, abs=2)
    assert result["setup_ps"] == 150.0
    assert result["miss0_frac"] < 0.01 and result["miss1_frac"] < 0.01
    assert result["match_frac"] == pytest.approx(1.0)
    assert result["passed"]


@pytest.mark.parametrize("lows, worst_key", [([2.5, None, 2.8], "margin1_ps"), ([2.8, None, 2.5], "margin0_ps")])
def test_judge_takes_the_smaller_margin_in_either_order(lows, worst_key):
    result = yield_bench.judge(sample_table([3.0, 3.0, 3.0], lows), VDD, 30.0)
    assert result["margin_ps"] == pytest.approx(170, abs=2)
    assert result[worst_key] == pytest.approx(170, abs=2)


def test_judge_fails_a_slow_segment_one():
    result = yield_bench.judge(sample_table([3.0, 3.0, 3.0], [2.0, None, 3.4]), VDD, 0.0)
    assert result["margin0_ps"] == pytest.approx(1000, abs=2)
    assert result["margin1_ps"] == pytest.approx(-400, abs=2)
    assert result["miss1_frac"] > 0.2
    assert not result["passed"]


def test_judge_fails_a_miss_that_stops_above_the_limit():
    result = yield_bench.judge(sample_table([3.0, 3.0, 3.0], [2.0, None, 2.0], floor_frac=0.25), VDD, 0.0)
    assert result["margin_ps"] is None
    assert result["miss0_frac"] == pytest.approx(0.25, abs=0.01)
    assert not result["passed"]


def test_judge_fails_a_sagging_match():
    table = sample_table([3.0, 3.0, 3.0], [2.0, None, 2.0])
    edge = measure.edge_time(yield_bench.RECORD, 2)
    sag = (table["time"] > edge) & (table["time"] < edge + 10e-9)
    table["fml_crit"][sag] = 0.75 * VDD
    result = yield_bench.judge(table, VDD, 0.0)
    assert result["match_frac"] == pytest.approx(0.75)
    assert not result["passed"]


@pytest.mark.parametrize("latched", [(1, 1, 1, 0), (1, 0, 0, 0), (1, 0, 1, 1)])
def test_judge_fails_a_wrong_latched_output(latched):
    result = yield_bench.judge(sample_table([3.0, 3.0, 3.0], [2.0, None, 2.0], latched), VDD, 0.0)
    assert not result["passed"]


@pytest.mark.parametrize("setup_ps, margins", [(200.0, (300, 800)), (-40.0, (540, 1040))])
def test_judge_reads_the_margins_at_the_latch_decision_point(setup_ps, margins):
    # STB's midpoint is 3.0 ns after each edge, the FML passes 0.2 VDD at 2.5 and 2.0 ns.
    result = yield_bench.judge(sample_table([3.0, 3.0, 3.0], [2.5, None, 2.0]), VDD, setup_ps)
    assert (result["margin0_ps"], result["margin1_ps"]) == pytest.approx(margins, abs=2)
    assert result["margin_ps"] == pytest.approx(margins[0], abs=2)


def test_the_verdict_is_read_at_the_latch_decision_point():
    # STB's midpoint is 3.0 ns after each edge, and the FML falls by VDD in a ns.
    early = yield_bench.judge(sample_table([3.0, 3.0, 3.0], [2.5, None, 2.0]), VDD, 700.0)
    assert early["margin_ps"] == pytest.approx(-200, abs=2)
    assert early["miss0_frac"] == pytest.approx(0.4, abs=0.01) and not early["passed"]
    late = yield_bench.judge(sample_table([3.0, 3.0, 3.0], [3.2, None, 3.1]), VDD, -300.0)
    assert late["margin_ps"] == pytest.approx(100, abs=2)
    assert late["miss0_frac"] == pytest.approx(0.1, abs=0.01) and late["passed"]
    assert not yield_bench.judge(sample_table([3.0, 3.0, 3.0], [3.2, None, 3.1]), VDD, 0.0)["passed"]


@pytest.mark.parametrize("setup_ps", [None, float("nan"), "150", True])
def test_judge_refuses_a_missing_or_garbled_setup_time(setup_ps):
    with pytest.raises(measure.MeasureError):
        yield_bench.judge(sample_table([3.0, 3.0, 3.0], [2.0, None, 2.0]), VDD, setup_ps)


def test_judge_fails_without_a_strobe_or_a_column(tmp_path):
    table = sample_table([3.0, 3.0, 3.0], [2.0, None, 2.0])
    table["stb"] = np.zeros_like(table["time"])
    with pytest.raises(measure.MeasureError):
        yield_bench.judge(table, VDD, 0.0)
    table = sample_table([3.0, 3.0, 3.0], [2.0, None, 2.0])
    del table["match_crit"]
    with pytest.raises(measure.MeasureError):
        yield_bench.judge(table, VDD, 0.0)
    garbled = tmp_path / "sample.txt"
    garbled.write_text("time v(stb)\n0 0\n1e-9 x\n2e-9 0\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(garbled)


def test_sample_keys_miss_each_segment_at_its_far_end():
    stored = yield_bench.ROWS["crit"]
    assert yield_bench.SAMPLE_KEYS[yield_bench.JUDGED["miss0"]] ^ stored == 1 << 0
    assert yield_bench.SAMPLE_KEYS[yield_bench.JUDGED["miss1"]] ^ stored == 1 << 15
    assert yield_bench.SAMPLE_KEYS[yield_bench.JUDGED["match"]] == stored
    assert yield_bench.SAMPLE_KEYS[0] == stored


def deck_keys(text, cycles):
    """The key that the deck's search-line sources drive in each cycle, at its sample time."""
    keys = [0] * cycles
    for bit in range(16):
        points = re.search(rf"^vkey{bit} \S+ 0 pwl\((.*)\)$", text, re.M).group(1)
        steps = [(float(time.rstrip("n")), int(level)) for time, level in re.findall(r"(\S+) \{(\d)\*vdd\}", points)]
        for cycle in range(cycles):
            when = yield_bench.sample_time(cycle) * 1e9
            keys[cycle] |= [level for time, level in steps if time <= when][-1] << bit
    return keys


def deck_code(text):
    return sum(int(level) << int(bit) for bit, level in re.findall(r"^vcode(\d) \S+ 0 dc \{(\d)\*vdd\}$", text, re.M))


def test_judge_search_runs_the_sample_keys_at_the_code_and_judges_the_table(monkeypatch, tmp_path):
    runs = []

    def fake_run(folder, name, text):
        runs.append((folder, name, text))
        return sample_table([3.0, 3.0, 3.2], [2.5, None, 2.0])

    monkeypatch.setattr(yield_bench, "run", fake_run)
    result = yield_bench.judge_search(tmp_path, "corner.spice", "array.spice", VDD, 11, "search_a", setup_ps=100.0)
    [(folder, name, text)] = runs
    assert (folder, name) == (tmp_path, "search_a")
    assert deck_keys(text, 4) == yield_bench.SAMPLE_KEYS
    assert deck_code(text) == 11
    assert "MC_MM_SWITCH" not in text and ".include corner.spice" in text
    assert re.search(r"^tran 20p 85n ", text, re.M) and "wrdata search_a.txt" in text
    assert result["margin_ps"] == pytest.approx(400, abs=2)
    assert result["match_frac"] == pytest.approx(1.0)
    assert result["search_ns"] == pytest.approx(3.85, abs=0.01)
    assert result["passed"]


@pytest.mark.parametrize("strobes, latest", [([3.0, 3.0, 3.2], 3.85), ([3.4, 3.0, 3.1], 4.05)])
def test_miss_output_takes_the_later_miss_in_either_order(strobes, latest):
    assert yield_bench.miss_output_ns(sample_table(strobes, [2.0, None, 2.0]), VDD) == pytest.approx(latest, abs=0.01)


def test_miss_output_is_none_for_an_output_that_never_falls():
    table = sample_table([3.0, 3.0, 3.0], [2.0, None, 2.0], latched=(1, 0, 1, 1))
    assert yield_bench.miss_output_ns(table, VDD) is None


@pytest.mark.parametrize("garble", ["inverted clk", "no clk"])
def test_miss_output_needs_the_rising_clock(garble):
    table = sample_table([3.0, 3.0, 3.0], [2.0, None, 2.0])
    if garble == "no clk":
        del table["clk"]
    else:
        table["clk"] = VDD - table["clk"]
    with pytest.raises(measure.MeasureError):
        yield_bench.miss_output_ns(table, VDD)


def write_wrdata(path, table):
    names = ["time"] + [f"v({name})" for name in table if name != "time"]
    rows = np.column_stack([table["time"]] + [values for name, values in table.items() if name != "time"])
    np.savetxt(path, rows, header=" ".join(names), comments="")


@pytest.mark.parametrize("outcome", ["clean", "exit status", "error line", "no waveform"])
def test_judge_search_reads_what_ngspice_leaves(monkeypatch, tmp_path, outcome):
    def fake_ngspice(command, cwd, stdout, stderr):
        stdout.write("Error: no such subcircuit\n" if outcome == "error line" else "run done\n")
        if outcome != "no waveform":
            write_wrdata(Path(cwd) / "sample.txt", sample_table([3.0, 3.0, 3.0], [2.0, None, 2.0]))
        return subprocess.CompletedProcess(command, 1 if outcome == "exit status" else 0)

    monkeypatch.setattr(measure.subprocess, "run", fake_ngspice)
    if outcome == "clean":
        assert yield_bench.judge_search(tmp_path, "corner.spice", "array.spice", VDD, 4, setup_ps=0.0)["passed"]
    else:
        with pytest.raises(measure.MeasureError):
            yield_bench.judge_search(tmp_path, "corner.spice", "array.spice", VDD, 4, setup_ps=0.0)
    assert (tmp_path / "sample.sp").is_file()


# EXTRACTED LOADS
def test_deck_hangs_the_extracted_wiring_on_its_nets():
    _, wiring = extracted_array()
    text = yield_bench.deck("corner.spice", "array.spice", [yield_bench.KEY], 3, False, [])
    caps = dict(re.findall(r"(?m)^(c\S+) \S+ 0 ([0-9.]+)f$", text))
    worst_mml = max(wiring[f"mml_{row}"] for row in range(16))
    assert float(caps["cw_mml_crit"]) == pytest.approx(worst_mml)
    assert float(caps["cw_fml_repa"]) == pytest.approx(wiring["FML16"])
    assert float(caps["cw_sml1_repb"]) == pytest.approx(wiring["sml1_17"])
    assert float(caps["cw_mml_o3"]) == pytest.approx(wiring["mml_3"])
    assert float(caps["csl0"]) == pytest.approx(wiring["SL0"])
    assert float(caps["cslb5"]) == pytest.approx(wiring["SLB5"] + 15 * yield_bench.SL_GATE_FF)


def test_deck_puts_the_other_words_on_the_load_columns_only():
    text = yield_bench.deck("corner.spice", "array.spice", [yield_bench.KEY], 3, False, [])
    others = re.findall(r"(?m)^xc_o(\d+)_(\d+) ", text)
    assert len(others) == 15 * len(yield_bench.LOAD_COLUMNS)
    assert {int(bit) for _, bit in others} == set(yield_bench.LOAD_COLUMNS)
    assert len(re.findall(r"(?m)^xfml_o\d+ fml_o\d+ stb ", text)) == 15
    assert "cstbload" not in text
    levels = {(row, bit) for row in range(15) for bit in yield_bench.LOAD_COLUMNS if yield_bench.other_bit(row, bit)}
    assert 0 < len(levels) < 30
