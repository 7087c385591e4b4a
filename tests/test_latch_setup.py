import pytest

from heist_tag import latch_setup
from heist_tag.measure import MeasureError

VDD = 1.8
STROBE = 3.0e-9
MISS, MATCH = 0.0, VDD


def probe_line(array, replica):
    """A probe line from (shift, crossing, strobe, level) for each latch."""
    return "probe " + " ".join(f"{value:.6e}" for value in array + replica)


def bisection_log(setup_array, setup_replica, crossing_after_lift=0.24e-9):
    """The log that the deck prints for latches whose true setups are given in seconds, bisected as the
    control block does."""
    lines = [probe_line((1e-7, 0, STROBE, MATCH), (1e-7, 0, STROBE - 1e-9, MATCH))]
    bounds = {}
    for name, strobe in (("array", STROBE), ("replica", STROBE - 1e-9)):
        bounds[name] = [strobe - latch_setup.EARLY_NS * 1e-9, strobe + latch_setup.LATE_NS * 1e-9, strobe]
    setups = {"array": setup_array, "replica": setup_replica}
    for step in range(latch_setup.STEPS + 2):
        row = []
        for name in ("array", "replica"):
            low, high, strobe = bounds[name]
            shift = low if step == 0 else high if step == 1 else (low + high) / 2
            crossing = shift + crossing_after_lift
            passed = crossing <= strobe - setups[name]
            row.append((shift, crossing, strobe, MISS if passed else MATCH))
            if step > 1:
                bounds[name][0 if passed else 1] = shift
        lines.append(probe_line(*row))
    return "\n".join(["Circuit: latch setup"] + lines + ["probes done"]) + "\n"


def array_probes(*steps):
    """The array latch's probes: the reference search with no lift, then one probe for each
    (shift, crossing, level), all at the same strobe."""
    probes = [{"latch": "array", "shift": 1e-7, "fml": 0, "strobe": STROBE, "level": VDD}]
    probes += [{"latch": "array", "shift": shift, "fml": fml, "strobe": STROBE, "level": level}
               for shift, fml, level in steps]
    return probes


def test_known_answer():
    found = latch_setup.setups(bisection_log(200e-12, 98e-12), VDD)
    assert found["array"] == pytest.approx(200, abs=1.5)
    assert found["replica"] == pytest.approx(98, abs=1.5)


def test_latches_are_not_swapped():
    found = latch_setup.setups(bisection_log(60e-12, 140e-12), VDD)
    assert found["array"] == pytest.approx(60, abs=1.5)
    assert found["replica"] == pytest.approx(140, abs=1.5)


def test_negative_setup_keeps_its_sign():
    found = latch_setup.setups(bisection_log(-30e-12, 40e-12), VDD)
    assert found["array"] == pytest.approx(-30, abs=1.5)


def test_sign_is_strobe_less_crossing():
    probes = array_probes((2.0e-9, 2.7000e-9, 0.0),
                          (2.1e-9, 2.7015e-9, VDD))
    assert latch_setup.boundary(probes, VDD) == pytest.approx(299.25, abs=0.01)


def test_wide_bracket_fails():
    probes = array_probes((2.0e-9, 2.70e-9, 0.0),
                          (2.1e-9, 2.71e-9, VDD))
    with pytest.raises(MeasureError, match="wide"):
        latch_setup.boundary(probes, VDD)


def test_no_boundary_fails():
    text = bisection_log(200e-12, 98e-12).replace(f"{MATCH:.6e}", f"{MISS:.6e}")
    with pytest.raises(MeasureError):
        latch_setup.setups(text, VDD)


def test_late_pass_after_early_fail_fails():
    probes = array_probes((2.0e-9, 2.7000e-9, VDD),
                          (2.1e-9, 2.7010e-9, 0.0))
    with pytest.raises(MeasureError, match="earlier"):
        latch_setup.boundary(probes, VDD)


def test_mid_rail_output_is_not_a_capture():
    probes = array_probes((2.0e-9, 2.7000e-9, 0.0),
                          (2.1e-9, 2.7010e-9, 0.95),
                          (2.2e-9, 2.7020e-9, VDD))
    assert latch_setup.boundary(probes, VDD) == pytest.approx(299.5, abs=0.01)


def test_output_just_under_the_unsure_band_is_a_capture():
    probes = array_probes((2.0e-9, 2.7000e-9, 0.0),
                          (2.1e-9, 2.7010e-9, 0.7),
                          (2.2e-9, 2.7020e-9, VDD))
    assert latch_setup.boundary(probes, VDD) == pytest.approx(298.5, abs=0.01)


def test_mid_rail_output_ahead_of_a_capture_fails():
    probes = array_probes((2.0e-9, 2.7000e-9, 0.95),
                          (2.1e-9, 2.7010e-9, 0.0))
    with pytest.raises(MeasureError, match="earlier"):
        latch_setup.boundary(probes, VDD)


def test_every_output_at_mid_rail_fails():
    probes = array_probes((2.0e-9, 2.7000e-9, 0.9),
                          (2.1e-9, 2.7010e-9, 0.95))
    with pytest.raises(MeasureError, match="no boundary"):
        latch_setup.boundary(probes, VDD)


def test_failed_crossing_measure_fails():
    text = bisection_log(200e-12, 98e-12).splitlines()
    words = text[3].split()
    words[2] = "0"
    text[3] = " ".join(words)
    with pytest.raises(MeasureError, match="did not fall"):
        latch_setup.setups("\n".join(text), VDD)


def test_garbled_line_fails():
    text = bisection_log(200e-12, 98e-12).replace("probe 1.", "probe x.", 1)
    with pytest.raises(MeasureError, match="not a number"):
        latch_setup.setups(text, VDD)


def test_short_line_fails():
    text = bisection_log(200e-12, 98e-12) + "probe 1 2 3\n"
    with pytest.raises(MeasureError, match="values"):
        latch_setup.setups(text, VDD)


def test_unfinished_run_fails():
    text = bisection_log(200e-12, 98e-12).replace("probes done", "")
    with pytest.raises(MeasureError, match="finish"):
        latch_setup.setups(text, VDD)


def test_empty_log_fails():
    with pytest.raises(MeasureError):
        latch_setup.setups("", VDD)


def test_lost_match_without_miss_fails():
    text = bisection_log(200e-12, 98e-12).splitlines()
    text[1] = probe_line((1e-7, 0, STROBE, MISS), (1e-7, 0, STROBE - 1e-9, MATCH))
    with pytest.raises(MeasureError, match="lost its match"):
        latch_setup.setups("\n".join(text), VDD)


def test_deck_names_both_strobes():
    text = latch_setup.deck("header.spice", "cells.spice")
    assert text.count(" stb match_") == latch_setup.ARRAY_LATCHES
    assert text.count(" stbr match_") == latch_setup.REPLICA_LATCHES
    assert "xdl start code0 code1 code2 code3 latg stb stbr vdd 0 ht_dline" in text


def test_deck_bisects_on_the_capture_threshold():
    text = latch_setup.control()
    assert "let sure = 0.4 * v(vdd)[0]" in text
    assert "if level_a lt sure" in text and "if level_r lt sure" in text
    assert "lt half" not in text
