import math
import sys
from pathlib import Path

import numpy as np
import pytest

from heist_tag import measure, model, pattern

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import model_bench  # noqa: E402

VDD = 1.8


def parameters(**changes):
    params = {"vdd": VDD, "mml_ff": 80.0, "sml_ff": 40.0, "sml_ceiling_v": 1.3, "pulldown_threshold_v": 0.5,
              "clock_to_eval_ns": 0.2, "eval_to_start_ns": 0.1, "search_line_ns": 0.1, "share_ns": 0.15,
              "fml_trip_ns": 0.25, "fml_low_ns": 0.3, "strobe_buffer_ns": 0.12, "latch_ns": 0.2,
              "latch_setup_ns": 0.04, "replica_setup_ns": 0.03,
              "delay_line_ns": [0.3 + 0.05 * code for code in range(16)],
              "replica_tap_ns": [0.41 + 0.05 * code for code in range(16)]}
    params.update(changes)
    return params


# STAGE SUMS
def test_events_add_the_stages():
    timing = model.SearchTiming(parameters())
    assert timing.start_at() == pytest.approx(0.3)
    assert timing.fml_trip_at() == pytest.approx(0.7)
    assert timing.fml_low_at() == pytest.approx(0.75)
    assert timing.strobe_at(5) == pytest.approx(0.3 + 0.55 + 0.12)
    assert timing.replica_strobe_at(5) == pytest.approx(0.3 + 0.66)


def test_search_time_follows_the_strobe_path():
    timing = model.SearchTiming(parameters())
    assert timing.search_ns(5) == pytest.approx(1.17)
    assert timing.margin_ns(5) == pytest.approx(0.97 - 0.04 - 0.75)


def test_search_time_is_the_strobe_path_even_when_the_fml_trips_late():
    # At code 0 the strobe rises at 0.72 ns and the FML trips only at 0.85 ns.
    timing = model.SearchTiming(parameters(fml_trip_ns=0.4))
    assert timing.search_ns(0) == pytest.approx(0.92)
    for code in range(16):
        assert timing.search_ns(code) - timing.strobe_at(code) == pytest.approx(0.2)


def test_a_late_fml_gives_a_negative_margin():
    timing = model.SearchTiming(parameters(fml_low_ns=0.6))
    assert timing.margin_ns(0) == pytest.approx(0.72 - 0.04 - 1.05)


# LATCH SETUP
@pytest.mark.parametrize("setup_ns, margin_ns", [(0.09, 0.13), (-0.03, 0.25), (0.0, 0.22)])
def test_margin_is_read_at_the_latch_decision_point(setup_ns, margin_ns):
    # STB's midpoint is at 0.97 ns at code 5 and the FML passes 0.2 VDD at 0.75 ns.
    timing = model.SearchTiming(parameters(latch_setup_ns=setup_ns))
    assert timing.decision_at(5) == pytest.approx(0.97 - setup_ns)
    assert timing.margin_ns(5) == pytest.approx(margin_ns)


def test_latch_setup_moves_neither_the_search_time_nor_the_calibration():
    early, late = (model.SearchTiming(parameters(latch_setup_ns=value)) for value in (-0.05, 0.2))
    assert early.search_ns(5) == late.search_ns(5) == pytest.approx(1.17)
    assert early.calibration() == late.calibration()


@pytest.mark.parametrize("value", [None, "0.04", float("nan"), math.inf, True, [0.04]])
def test_garbled_latch_setup_is_refused(value):
    with pytest.raises(model.ModelError, match="latch_setup_ns"):
        model.SearchTiming(parameters(latch_setup_ns=value))


def test_missing_latch_setup_is_refused():
    params = parameters()
    del params["latch_setup_ns"]
    with pytest.raises(model.ModelError, match="latch_setup_ns"):
        model.SearchTiming(params)


# MATCH LINES
def test_balance_by_charge_sharing_and_ceiling():
    timing = model.SearchTiming(parameters())
    assert timing.balance_v(1) == pytest.approx(1.2)
    assert timing.balance_v(2) == pytest.approx(0.9)
    assert model.SearchTiming(parameters(sml_ceiling_v=1.0)).balance_v(1) == pytest.approx(1.0)


def test_a_balance_below_the_threshold_never_fires():
    timing = model.SearchTiming(parameters(pulldown_threshold_v=1.25))
    assert not timing.fires(1)
    assert timing.fml_trip_at() == math.inf
    assert timing.margin_ns(15) == -math.inf
    assert timing.replica_slack_ns(15) == -math.inf
    assert timing.calibration() == ([False] * 16, None)


# CALIBRATION
@pytest.mark.parametrize("offset_ns, passed", [(0.001, True), (-0.001, False)])
def test_replica_passes_when_its_fml_is_low_by_its_decision_point(offset_ns, passed):
    # The FML passes 0.2 VDD at 0.75 ns, and replica A decides 0.03 ns before STBR at code 5 rises at
    # 0.3 ns + its tap.
    taps = [0.41 + 0.05 * code for code in range(16)]
    taps[5] = 0.48 + offset_ns
    timing = model.SearchTiming(parameters(replica_tap_ns=taps))
    assert timing.replica_slack_ns(5) == pytest.approx(offset_ns, abs=1e-9)
    assert timing.replica_passes(5) is passed


def test_calibration_holds_the_first_pass_plus_one():
    # Replica A's FML must be low by 0.78 ns, and STBR rises at 0.71 + 0.05 code.
    timing = model.SearchTiming(parameters())
    passes, held = timing.calibration()
    assert passes == [code >= 2 for code in range(16)]
    assert held == 3


def test_calibration_fails_with_no_pass_or_a_last_code_pass():
    never = model.SearchTiming(parameters(replica_setup_ns=5.0))
    assert never.calibration() == ([False] * 16, None)
    last = model.SearchTiming(parameters(replica_tap_ns=[0.2] * 15 + [0.5]))
    passes, held = last.calibration()
    assert passes == [False] * 15 + [True]
    assert held is None


def test_calibration_fails_when_the_confirming_code_fails():
    # Codes 1 and 3 upward pass, code 2 fails: the search takes 1 as the first pass and 2 fails.
    taps = [0.41 + 0.05 * code for code in range(16)]
    taps[1], taps[2] = 0.6, 0.1
    passes, held = model.SearchTiming(parameters(replica_tap_ns=taps)).calibration()
    assert passes[:4] == [False, True, False, True]
    assert held is None


def test_search_follows_the_probes_on_a_non_monotonic_line():
    # Code 2 and codes 4 upward pass. The probes at 7, 3, 5 and 4 never visit code 2, so the
    # search holds 5 and confirms it.
    passes = [code == 2 or code >= 4 for code in range(16)]
    assert model.held_code(passes) == 5


def test_search_holds_the_first_pass_plus_one_at_every_code():
    for first in range(15):
        assert model.held_code([code >= first for code in range(16)]) == first + 1
    assert model.held_code([code >= 15 for code in range(16)]) is None
    assert model.held_code([False] * 16) is None


def test_search_assumes_the_code_above_a_failed_last_probe():
    # Codes 5 upward pass except 6: the search takes 5 as the first pass and confirms 6, which fails.
    passes = [code >= 5 and code != 6 for code in range(16)]
    assert model.held_code(passes) is None
    passes[6] = True
    assert model.held_code(passes) == 6


# PARAMETERS
def test_missing_parameter_is_refused():
    params = parameters()
    del params["latch_ns"]
    with pytest.raises(model.ModelError, match="latch_ns"):
        model.SearchTiming(params)


def test_the_old_sense_stage_does_not_stand_in_for_the_replica_setup():
    params = parameters(sense_ns=0.08)
    del params["replica_setup_ns"]
    with pytest.raises(model.ModelError, match="replica_setup_ns"):
        model.SearchTiming(params)


@pytest.mark.parametrize("name, value", [("latch_ns", "fast"), ("share_ns", float("nan")), ("vdd", -1.8),
                                         ("replica_setup_ns", float("nan")), ("replica_setup_ns", "0.03 ns"),
                                         ("strobe_buffer_ns", None), ("delay_line_ns", [0.3] * 15),
                                         ("replica_tap_ns", "0.2"), ("delay_line_ns", [0.3] * 15 + [math.inf])])
def test_garbled_parameter_is_refused(name, value):
    with pytest.raises(model.ModelError):
        model.SearchTiming(parameters(**{name: value}))


# FUNCTION
def calibrated_cam():
    cam = model.Cam()
    assert cam.calibrate(model.SearchTiming(parameters())) == 3
    assert (cam.cal_done, cam.cal_fail, cam.code) == (1, 0, 3)
    return cam


def test_cam_ignores_accesses_until_calibrated():
    cam = model.Cam()
    assert cam.cycle(we=1, waddr=0, wdata=0x1234) == ([0] * 16, 0)
    assert cam.words[0] is None


def test_cam_failed_calibration_raises_cal_fail_at_the_slowest_code():
    cam = model.Cam()
    assert cam.calibrate(model.SearchTiming(parameters(replica_setup_ns=5.0))) is None
    assert (cam.cal_done, cam.cal_fail, cam.code) == (0, 1, 15)
    cam.cycle(we=1, waddr=0, wdata=0x1234)
    assert cam.words[0] == 0x1234


def test_cam_search_write_wins_and_outputs_hold():
    cam = calibrated_cam()
    for row in range(16):
        cam.cycle(we=1, waddr=row, wdata=0x1000 + row)
    match, valid = cam.cycle(se=1, key=0x1005)
    assert valid == 1 and match == [int(row == 5) for row in range(16)]

    # A write wins over a search, and the outputs hold until the next search.
    match, valid = cam.cycle(se=1, we=1, waddr=7, wdata=0x1005, key=0x1007)
    assert valid == 0 and match == [int(row == 5) for row in range(16)]
    match, valid = cam.cycle()
    assert valid == 0 and match == [int(row == 5) for row in range(16)]
    match, _ = cam.cycle(se=1, key=0x1005)
    assert match == [int(row in (5, 7)) for row in range(16)]


def test_cam_refuses_bad_accesses():
    cam = calibrated_cam()
    with pytest.raises(model.ModelError):
        cam.cycle(se=1, key=0)
    with pytest.raises(model.ModelError):
        cam.write(16, 0)
    with pytest.raises(model.ModelError):
        cam.write(0, 1 << 16)


def test_segments_missed():
    assert model.segments_missed(0xA5C3, 0xA5C3) == 0
    assert model.segments_missed(0xA5C3, 0xA5C2) == 1
    assert model.segments_missed(0xA5C3, 0xA4C2) == 2


# DELAY MEASUREMENT
def edges():
    time = np.linspace(0, 10e-9, 10001)
    rise = np.interp(time, [2e-9, 2.1e-9], [0, VDD])
    fall = VDD - np.interp(time, [3e-9, 3.2e-9], [0, VDD])
    return {"time": time, "a": rise, "b": fall}


def test_delay_known_answer():
    table = edges()
    assert measure.delay(table, "a", "b", VDD, 0, 10e-9, True, False) == pytest.approx(1.05e-9, abs=1e-12)
    assert measure.delay(table, "a", "b", VDD, 0, 10e-9, True, False, 0.5, 0.2) == pytest.approx(1.11e-9, abs=1e-12)


def test_delay_needs_the_right_edges():
    table = edges()
    with pytest.raises(measure.MeasureError):
        measure.delay(table, "a", "b", VDD, 0, 10e-9, True, True)
    with pytest.raises(measure.MeasureError):
        measure.delay(table, "a", "b", VDD, 0, 10e-9, False, False)
    with pytest.raises(measure.MeasureError):
        measure.delay(table, "a", "b", VDD, 0, 2.5e-9, True, False)
    with pytest.raises(measure.MeasureError):
        measure.delay(table, "a", "missing", VDD, 0, 10e-9)


# MODEL BENCH
RECORD = measure.load_record(model_bench.MACRO_RECORD)
TIME = np.arange(0, 340e-9, 10e-12)


def wave(points):
    """A waveform through (ns, volts) corners, flat outside them."""
    times, volts = zip(*points)
    return np.interp(TIME, np.array(times) * 1e-9, volts)


def falls(at_ns, width_ns=0.1):
    """Corners of an edge from VDD to 0 whose VDD/2 crossing is at at_ns."""
    return [(at_ns - width_ns / 2, VDD), (at_ns + width_ns / 2, 0.0)]


def rises(at_ns, width_ns=0.1):
    return [(at_ns - width_ns / 2, 0.0), (at_ns + width_ns / 2, VDD)]


def clock():
    points = [(0.0, 0.0)]
    for cycle in range(RECORD["cycles"]):
        edge = pattern.edge_ns(cycle)
        points += rises(edge) + falls(edge + 10)
    return wave(points)


def macro_table(miss_ns=(1.2, 1.5), code=5, done=VDD, failed=0.0):
    first, second = (pattern.edge_ns(cycle) for cycle, _ in RECORD["far_end_misses"])
    match = wave([(0.0, 0.0)] + rises(first - 18) + falls(first + miss_ns[0]) + rises(first + 21)
                 + falls(second + miss_ns[1]))
    table = {"time": TIME, "clk": clock(), "cal_done": np.full(TIME.size, done), "cal_fail": np.full(TIME.size, failed),
             f"match{model_bench.MACRO_WORD}": match}
    for bit in range(4):
        table[f"cal_code{bit}"] = np.full(TIME.size, VDD * (code >> bit & 1))
    return table


def test_model_pattern_turns_one_word_into_both_far_end_misses():
    cycles = pattern.model_pattern()
    data = pattern.MODEL_DATA
    assert cycles[pattern.USER_START].we == 1 and cycles[pattern.USER_START].wdata == data
    assert [cycle.key ^ data for cycle in cycles[pattern.USER_START + 1:]] == [0, 1, 0, 0x8000]
    assert RECORD["far_end_misses"] == [[14, model_bench.MACRO_WORD], [16, model_bench.MACRO_WORD]]
    assert RECORD["user_start"] == pattern.USER_START


@pytest.mark.parametrize("miss_ns", [(1.2, 1.5), (1.5, 1.2)])
def test_transistor_search_time_is_the_later_far_end_miss(miss_ns):
    table = macro_table(miss_ns)
    assert measure.search_time(table, RECORD, VDD) == pytest.approx(1.5e-9, abs=2e-12)
    assert measure.held_code(table, RECORD, VDD) == 5


def test_a_miss_output_that_never_falls_fails():
    table = macro_table()
    table[f"match{model_bench.MACRO_WORD}"] = np.full(TIME.size, VDD)
    with pytest.raises(measure.MeasureError):
        measure.search_time(table, RECORD, VDD)


def test_macro_calibration_must_be_done_and_not_failed():
    model_bench.calibrated(macro_table(), RECORD, VDD)
    for table in (macro_table(failed=VDD), macro_table(done=0.0), macro_table(done=VDD / 2)):
        with pytest.raises(measure.MeasureError):
            model_bench.calibrated(table, RECORD, VDD)


def event_table(cycle):
    edge = pattern.edge_ns(cycle)
    table = {"time": TIME, "clk": clock()}
    fml = f"xcore.fml{model_bench.MACRO_WORD}"
    # The FML falls linearly from VDD at 1.0 ns to 0 at 1.5 ns, so 0.5 VDD is at 1.25 ns and 0.2 VDD at 1.4 ns.
    table[fml] = wave([(edge + 1.0, VDD), (edge + 1.5, 0.0)])
    for node, at_ns in (("xcore.eval", 0.25), ("xcore.start", 0.38), ("xcore.stb", 1.6), ("xcore.stbr", 1.1)):
        table[node] = wave([(0.0, 0.0)] + rises(edge + at_ns) + falls(edge + at_ns + 1))
    return table


def test_macro_events_known_answer():
    cycle = RECORD["far_end_misses"][0][0]
    found = model_bench.macro_events(event_table(cycle), RECORD, cycle, VDD)
    expected = {"eval": 0.25, "start": 0.38, "fml_trip": 1.25, "fml_low": 1.4, "strobe": 1.6, "replica_strobe": 1.1}
    assert found == pytest.approx(expected, abs=2e-3)


def test_macro_events_need_the_right_edges():
    cycle = RECORD["far_end_misses"][0][0]
    table = event_table(cycle)
    table[f"xcore.fml{model_bench.MACRO_WORD}"] = VDD - table[f"xcore.fml{model_bench.MACRO_WORD}"]
    with pytest.raises(measure.MeasureError):
        model_bench.macro_events(table, RECORD, cycle, VDD)
    table = event_table(cycle)
    del table["xcore.stb"]
    with pytest.raises(measure.MeasureError):
        model_bench.macro_events(table, RECORD, cycle, VDD)


def test_error_is_relative_to_the_transistors():
    assert model_bench.error_pct(1.1, 1.0) == pytest.approx(10.0)
    assert model_bench.error_pct(1.0, 1.1) == pytest.approx(100 / 11)
    assert model_bench.error_pct(0.9, 1.0) == pytest.approx(10.0)


@pytest.mark.parametrize("model_ns, transistor_ns", [(1.0, 0.0), (1.0, -1.0), (math.nan, 1.0), (1.0, None)])
def test_error_refuses_a_missing_or_garbled_time(model_ns, transistor_ns):
    with pytest.raises(measure.MeasureError):
        model_bench.error_pct(model_ns, transistor_ns)


RUN_DECK = """* run at tt, 1.8 V, 25 C
.param MC_MM_SWITCH=0
.include /kit/models_fet.spice
.temp 25
.param vdd=1.8
.include cells.spice
xcore clk heist_tag_core
"""


def test_kit_header_is_what_precedes_the_cells():
    header = model_bench.kit_header(RUN_DECK)
    assert header.splitlines()[-1] == ".param vdd=1.8"
    assert ".include /kit/models_fet.spice" in header and "cells.spice" not in header and "xcore" not in header


@pytest.mark.parametrize("text", [RUN_DECK.replace(".include cells.spice\n", ""), RUN_DECK.replace(".temp 25\n", ""), ""])
def test_kit_header_refuses_a_deck_without_cells_or_temperature(text):
    with pytest.raises(measure.MeasureError):
        model_bench.kit_header(text)


def fake_loads():
    kinds = ("mml", "sml0", "sml1", "fml")
    rows = {row: {kind: 10 * index + offset + 0.125 for offset, kind in enumerate(kinds)}
            for index, row in enumerate(["crit", "repa", "repb"] + [f"o{n}" for n in range(16)], start=1)}
    columns = {f"{line}{bit}": 30.0 + bit + (0.5 if line == "slb" else 0) for line in ("sl", "slb") for bit in range(16)}
    return rows, columns


def test_block_decks_carry_the_extracted_wiring():
    subckt = model_bench.extracted_row(ARRAY, 1, "ht_row_crit")
    front = model_bench.front_deck("h.spice", ["c.spice"], fake_loads(), (1, subckt))
    assert ".subckt ht_row_crit SL0" in front and "X2 xc1_0_m0 xc1_0_qb SML0 VGND" in front
    assert "xrow_crit sl0 sl1" in front and "mml_crit sml0_crit sml1_crit fml_crit pre_n smlrst vpre vpwr 0 ht_row_crit" in front
    # The critical row stores the key with bit 0 inverted.
    assert "v(xrow_crit.xc1_0_q)={0*vdd} v(xrow_crit.xc1_0_qb)={1*vdd}" in front
    assert "v(xrow_crit.xc1_1_q)={1*vdd}" in front
    # The drawn row brings its own wiring, so none is lumped on its nets.
    assert "cw_mml_crit" not in front and "cw_fml_crit" not in front
    # One row is in the deck, so 17 rows of compare gates are lumped on each search line.
    assert f"csl0 sl0 0 {30 + 17 * model_bench.SL_GATE_FF:.3f}f" in front
    assert f"cslb15 slb15 0 {45.5 + 17 * model_bench.SL_GATE_FF:.3f}f" in front
    strobe = model_bench.strobe_deck("h.spice", ["c.spice"], fake_loads())
    assert "cw_fml_repa fml_repa 0 23.125f" in strobe and "cw_fml_repb fml_repb 0 33.125f" in strobe
    assert "cw_fml_x fml_x 0 13.125f" in strobe
    # Every one of the 16 array latches is a sense latch on STB, with only the wire lumped.
    latches = [line for line in strobe.splitlines() if line.startswith("xfml_") and line.split()[2] == "stb"]
    assert len(latches) == 16 and all(line.endswith(" ht_fml") for line in latches)
    assert [line for line in strobe.splitlines() if line.split()[1:2] == ["stb"] and line.startswith("c")] == [
        f"cstbwire stb 0 {model_bench.STROBE_WIRE_FF:g}f"]


def test_front_deck_keeps_the_critical_latch_sampling():
    # STB tied high would hold sense_n low through the sampling switch, and the keeper with it.
    subckt = model_bench.extracted_row(ARRAY, 1, "ht_row_crit")
    front = model_bench.front_deck("h.spice", ["c.spice"], fake_loads(), (1, subckt))
    assert "xfml_crit fml_crit 0 match0 pre_n vpwr 0 ht_fml" in front
    assert "v(fml_crit)" in next(line for line in front.splitlines() if line.startswith("wrdata front.txt"))


# FRONT-END STAGES
def front_table(fml_falling=True):
    """Edges after the clk edge of cycle 1 (ns): eval 0.2, start 0.3, the far line 0.3, SML through
    0.5 V at 0.45, FML through VDD/2 at 0.7 and 0.2 VDD at 0.76."""
    edge = pattern.edge_ns(1)
    time = np.arange(0, 36e-9, 1e-12)

    def ramp(start_ns, stop_ns, low, high):
        return np.interp(time, [(edge + start_ns) * 1e-9, (edge + stop_ns) * 1e-9], [low, high])

    fml = ramp(0.6, 0.8, VDD, 0.0)
    return {"time": time, "clk": ramp(-0.05, 0.05, 0.0, VDD), "eval": ramp(0.15, 0.25, 0.0, VDD),
            "start": ramp(0.25, 0.35, 0.0, VDD), model_bench.FAR_LINE: ramp(0.25, 0.35, 0.0, VDD),
            "sml0_crit": ramp(0.4, 0.5, 0.0, 1.0), "fml_crit": fml if fml_falling else VDD - fml}


def front_logs(folder):
    (folder / "front.log").write_text("cm_ff = 87.0\ncs_ff = 30.2\n")
    (folder / "statics.log").write_text("vth_pd_v = 0.5\nceiling_v = 1.3\n")


def test_front_stages_known_answer(tmp_path):
    front_logs(tmp_path)
    params, settled = model_bench.front_stages(tmp_path, front_table(), VDD)
    expected = {"clock_to_eval_ns": 0.2, "eval_to_start_ns": 0.1, "search_line_ns": 0.1, "share_ns": 0.15,
                "fml_trip_ns": 0.25, "fml_low_ns": 0.31}
    assert {name: params[name] for name in expected} == pytest.approx(expected, abs=2e-3)
    assert (params["mml_ff"], params["sml_ff"], params["pulldown_threshold_v"]) == (87.0, 30.2, 0.5)
    assert settled == pytest.approx(1.0)


def test_front_stages_need_a_falling_fml(tmp_path):
    front_logs(tmp_path)
    with pytest.raises(measure.MeasureError):
        model_bench.front_stages(tmp_path, front_table(fml_falling=False), VDD)
    table = front_table()
    del table["fml_crit"]
    with pytest.raises(measure.MeasureError):
        model_bench.front_stages(tmp_path, table, VDD)


def test_predict_prints_the_replica_slack_by_code(capsys):
    params = parameters()
    timing, held = model_bench.predict(params, 1.2)
    assert held == 3
    line = next(line for line in capsys.readouterr().out.splitlines() if line.startswith("replica latch slack"))
    # STBR at 0.71 + 0.05 code, less the setup of 0.03, less the FML low at 0.75.
    assert [int(value) for value in line.split(":")[1].split()] == [-70 + 50 * code for code in range(16)]


def test_setup_stages_are_both_latches_in_ns(tmp_path, monkeypatch, capsys):
    calls = []

    def fake_setup(folder, header, netlist, vdd):
        calls.append((folder, header, netlist, vdd))
        return {"array": 204.0, "replica": 98.0}

    monkeypatch.setattr(model_bench.measure, "latch_setup_ps", fake_setup)
    assert model_bench.setup_stages(tmp_path, "h.spice", "cells.spice", 1.62) == pytest.approx(
        {"latch_setup_ns": 0.204, "replica_setup_ns": 0.098})
    assert calls == [(tmp_path / "latch_setup", "h.spice", "cells.spice", 1.62)]
    assert "array 204.0 ps, replica 98.0 ps" in capsys.readouterr().out


def test_setup_stage_fails_with_its_measurement(tmp_path, monkeypatch):
    def failing(folder, header, netlist, vdd):
        raise measure.MeasureError("no STB edge")

    monkeypatch.setattr(model_bench.measure, "latch_setup_ps", failing)
    with pytest.raises(measure.MeasureError, match="no STB edge"):
        model_bench.setup_stages(tmp_path, "h.spice", "cells.spice", 1.62)


def test_characterise_adds_the_setup_stages_from_every_netlist(tmp_path, monkeypatch):
    given = []
    monkeypatch.setattr(model_bench, "run", lambda folder, name, text, waveform=True: None)
    monkeypatch.setattr(model_bench, "front_stages", lambda folder, table, vdd: ({"fml_low_ns": 0.3}, 1.2))
    monkeypatch.setattr(model_bench, "strobe_stages", lambda table, vdd: [
        {"replica_tap_ns": 0.4, "delay_line_ns": 0.3, "strobe_buffer_ns": 0.12, "latch_ns": 0.2}] * 16)
    monkeypatch.setattr(model_bench, "setup_stages", lambda *args: given.append(args) or {
        "latch_setup_ns": 0.15, "replica_setup_ns": 0.12})
    monkeypatch.setattr(model_bench, "statics_deck", lambda header, netlists: "")
    monkeypatch.setattr(model_bench, "front_deck", lambda header, netlists, loads, drawn: "")
    monkeypatch.setattr(model_bench, "strobe_deck", lambda header, netlists, loads: "")
    params, _ = model_bench.characterise(tmp_path, "h.spice", ["cells.spice", "cell.sp"], 1.62, fake_loads(), (1, []))
    assert (params["latch_setup_ns"], params["replica_setup_ns"]) == (0.15, 0.12)
    assert given == [(tmp_path, "h.spice", tmp_path / "blocks.spice", 1.62)]
    assert (tmp_path / "blocks.spice").read_text() == ".include cells.spice\n.include cell.sp\n"


def test_predict_prints_the_latch_setup_stage(capsys):
    model_bench.predict(parameters(latch_setup_ns=-0.035), 1.2)
    assert "latch_setup_ns = -0.0350" in capsys.readouterr().out.splitlines()


def test_predict_refuses_a_model_that_holds_no_code():
    with pytest.raises(measure.MeasureError):
        model_bench.predict(parameters(replica_setup_ns=5.0), 1.2)


# DRAWN ROWS
ARRAY = """* extracted
.subckt ht_array SL0 SLB0 BL0 WL0 WL1 FML0 FML1 PRE_N SMLRST VPRE VPWR VGND
X1 mml_1 SL0 xc1_0_m0 VGND sky130_fd_pr__nfet_01v8_lvt ad=0.112 pd=0.99 as=0.1824 ps=1.85 w=0.64 l=0.15
X2 xc1_0_m0 xc1_0_qb sml0_1 VGND sky130_fd_pr__nfet_01v8_lvt ad=0.112 pd=0.99 as=0.112 ps=0.99 w=0.64 l=0.15
X3 BL0 WL1 xc1_0_q VGND sky130_fd_pr__nfet_01v8 ad=0.1197 pd=1.41 as=0.12935 ps=1.125 w=0.42 l=0.15
X4 FML1 sml0_1 VGND VGND sky130_fd_pr__nfet_01v8_lvt ad=0.21 pd=1.78 as=0.4275 ps=3.57 w=1.5 l=0.35
X5 mml_0 SL0 xc0_0_m0 VGND sky130_fd_pr__nfet_01v8_lvt ad=0.112 pd=0.99 as=0.1824 ps=1.85 w=0.64 l=0.15
X6 net_3 net_4 VGND VGND sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
C1 mml_1 sml0_1 3.41f
C2 FML1 FML0 1.03f
C3 sml0_1 BL0 0.05f
C4 SL0 mml_1 0.08f
C5 mml_0 VGND 5.5f
C6 net_3 mml_1 0.02f
.ends
"""


def test_extracted_row_keeps_its_devices_and_maps_its_nets():
    lines = model_bench.extracted_row(ARRAY, 1, "ht_row")
    assert sorted(line.split()[0] for line in lines[1:-1] if line.startswith("X")) == ["X1", "X2", "X3", "X4"]
    assert lines[0] == ".subckt ht_row " + " ".join(model_bench.ROW_PORTS) and lines[-1] == ".ends"
    body = set(lines[1:-1])
    assert "X1 MML SL0 xc1_0_m0 VGND sky130_fd_pr__nfet_01v8_lvt ad=0.112 pd=0.99 as=0.1824 ps=1.85 w=0.64 l=0.15" in body
    assert "X3 VGND VGND xc1_0_q VGND sky130_fd_pr__nfet_01v8 ad=0.1197 pd=1.41 as=0.12935 ps=1.125 w=0.42 l=0.15" in body
    assert "X4 FML SML0 VGND VGND sky130_fd_pr__nfet_01v8_lvt ad=0.21 pd=1.78 as=0.4275 ps=3.57 w=1.5 l=0.35" in body
    # Wiring among its own nets stays floating, to another row's net or a bit line it is grounded.
    assert {"C1 MML SML0 3.41f", "C2 FML VGND 1.03f", "C3 SML0 VGND 0.05f", "C4 SL0 MML 0.08f",
            "C6 VGND MML 0.02f"} <= body
    assert not any(line.split()[0] in ("X5", "X6", "C5") for line in body)


def test_extracted_row_refuses_a_missing_row_or_a_device_leaving_it():
    with pytest.raises(measure.MeasureError):
        model_bench.extracted_row(ARRAY, 2, "ht_row")
    with pytest.raises(measure.MeasureError):
        model_bench.extracted_row(ARRAY.replace("X2 xc1_0_m0 xc1_0_qb", "X2 xc1_0_m0 xc0_0_qb"), 1, "ht_row")
    with pytest.raises(measure.MeasureError):
        model_bench.extracted_row(ARRAY.replace(".subckt ht_array", ".subckt ht_other"), 1, "ht_row")
    with pytest.raises(measure.MeasureError):
        model_bench.extracted_row(ARRAY.replace("C1 mml_1 sml0_1 3.41f", "C1 mml_1 sml0_1"), 1, "ht_row")


@pytest.mark.parametrize("heavier, expected", [(3, 3), (12, 12)])
def test_critical_row_has_the_most_wiring(heavier, expected):
    rows = {f"o{row}": {"mml": 18.7, "sml0": 7.5, "fml": 6.3} for row in range(16)}
    rows["crit"] = {"mml": 99.0, "sml0": 99.0, "fml": 99.0}
    rows[f"o{heavier}"] = {"mml": 18.7, "sml0": 7.5, "fml": 6.4}
    assert model_bench.critical_row(rows) == expected


def test_critical_row_takes_the_farthest_among_equals_and_needs_words():
    rows = {f"o{row}": {"mml": 18.7, "sml0": 7.5, "fml": 6.3} for row in range(16)}
    assert model_bench.critical_row(rows) == 15
    with pytest.raises(measure.MeasureError):
        model_bench.critical_row({"crit": {"mml": 1.0}, "repa": {"mml": 1.0}})


# CODE AGREEMENT
@pytest.mark.parametrize("model_code, macro_code, expected", [(3, 1, 2), (1, 3, 2), (5, 5, 0), (0, 15, 15)])
def test_code_step_error_either_order(model_code, macro_code, expected):
    assert model_bench.code_step_error(model_code, macro_code) == expected


@pytest.mark.parametrize("model_code, macro_code", [(None, 1), (3, None), (-1, 1), (3, 16), (2.5, 1), ("3", 1),
                                                    (True, 1)])
def test_code_step_error_refuses_a_missing_or_garbled_code(model_code, macro_code):
    with pytest.raises(measure.MeasureError):
        model_bench.code_step_error(model_code, macro_code)


def test_margin_is_read_at_either_code():
    # A code below the held one moves the strobe, and so the margin, down by its steps.
    timing = model.SearchTiming(parameters())
    assert timing.margin_ns(3) == pytest.approx(0.87 - 0.04 - 0.75)
    assert timing.margin_ns(1) == pytest.approx(0.77 - 0.04 - 0.75)
