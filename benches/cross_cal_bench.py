import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from heist_tag import measure  # noqa: E402
import yield_bench  # noqa: E402

CONDITIONS = [(1.62, -20), (1.62, 85), (1.98, -20), (1.98, 85)]

# Levels and margins here are read at STB's midpoint, ahead of the array latch's decision point, so the
# verdict is stricter than the latch's own. The setup time moves with supply and temperature, and
# measuring it at each extreme would add four block sweeps a corner, so the drift bench judges the
# worst pair at the latch's own decision point instead.
MIDPOINT_SETUP_PS = 0.0


def header_at(text, vdd, temp):
    """The corner's header with its supply and temperature lines replaced."""
    text, temps = re.subn(r"(?m)^\.temp[ \t]+\S+[ \t]*$", f".temp {temp:g}", text)
    text, supplies = re.subn(r"(?m)^\.param[ \t]+vdd[ \t]*=[ \t]*\S+[ \t]*$", f".param vdd={vdd:g}", text)
    if temps != 1 or supplies != 1:
        raise measure.MeasureError(f"the header has {temps} .temp and {supplies} vdd lines, where one of each is expected")
    return text


def tag(condition):
    vdd, temp = condition
    return f"{vdd:g}v_{temp:g}c".replace("-", "m").replace(".", "p")


def calibration(searched):
    """(held code, first passing code, failed) of a calibration from its probes in the order run. A
    calibration that leaves no code with a spare step hands the macro over at code 15, as the logic does."""
    first = yield_bench.first_pass(searched)
    held = yield_bench.held_code(first)
    if held is None:
        return yield_bench.CODES - 1, first, True
    return held, first, False


def sweep_text(passes):
    return " ".join("p" if passed else "-" if passed is False else "." for passed in passes)


def search_margin(result):
    """The margin of a search in ps. A miss that never reached 0.2 VDD has none and counts as minus infinity."""
    return result["margin_ps"] if result["margin_ps"] is not None else float("-inf")


def verdict(calibrations, searches):
    """Failures over the calibrations and the searches, the worst search margin, and the smallest first
    passing code."""
    failures = sum(failed for _, _, failed in calibrations) + sum(not result["passed"] for result in searches)
    worst = min((search_margin(result) for result in searches), default=None)
    first_min = min((first for _, first, _ in calibrations), default=None)
    return failures, worst, first_min


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header_text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    headers = {}
    for condition in CONDITIONS:
        headers[condition] = folder / f"header_{tag(condition)}.spice"
        headers[condition].write_text(header_at(header_text, *condition))

    # CALIBRATION AT EACH EXTREME
    calibrations = {}
    for condition in CONDITIONS:
        probes = yield_bench.nominal_search(folder, headers[condition], netlist, condition[0], f"cal_{tag(condition)}")
        calibrations[condition] = calibration(probes)
        held, first, failed = calibrations[condition]
        sweep = sweep_text(yield_bench.sweep_passes(probes))
        if failed:
            print(f"calibration at {condition[0]:g} V, {condition[1]:g} C FAILS, first passing code {first}, "
                  f"no code with a spare step ({sweep}); code {held} is used")
        else:
            print(f"held code at {condition[0]:g} V, {condition[1]:g} C: {held}, first passing code {first} ({sweep})")

    # SEARCHES AT THE OTHER EXTREMES
    # Two extremes that hold the same code share one search at a third, since mismatch is off.
    searches, judged = [], {}
    for calibrated in CONDITIONS:
        code = calibrations[calibrated][0]
        for searched in CONDITIONS:
            if searched == calibrated:
                continue
            if (searched, code) not in judged:
                name = f"search_{tag(searched)}_code_{tag(calibrated)}"
                judged[searched, code] = yield_bench.judge_search(folder, headers[searched], netlist, searched[0], code,
                                                                  name, setup_ps=MIDPOINT_SETUP_PS)
            result = judged[searched, code]
            searches.append(result)
            print(f"calibrated at {calibrated[0]:g} V, {calibrated[1]:g} C, searched at {searched[0]:g} V, {searched[1]:g} C: "
                  f"code {code}, miss FML {result['miss_frac']:.3f} VDD, match FML {result['match_frac']:.3f} VDD, "
                  f"margin {search_margin(result):.0f} ps, {'pass' if result['passed'] else 'FAIL'}")

    # SEARCH TIME AT EACH EXTREME
    # Each extreme is searched at its own held code too, for the search time against supply and temperature.
    for condition in CONDITIONS:
        code = calibrations[condition][0]
        if (condition, code) not in judged:
            name = f"search_{tag(condition)}_own_code"
            judged[condition, code] = yield_bench.judge_search(folder, headers[condition], netlist, condition[0], code,
                                                                name, setup_ps=MIDPOINT_SETUP_PS)
        result = judged[condition, code]
        if result["search_ns"] is None:
            print(f"search time at {condition[0]:g} V, {condition[1]:g} C, own code {code}: the miss's output never fell")
        else:
            print(f"search time at {condition[0]:g} V, {condition[1]:g} C, own code {code}: {result['search_ns']:.3f} ns")

    # SUMMARY
    failures, worst, first_min = verdict(list(calibrations.values()), searches)
    print(f"failures = {failures}")
    if worst == float("-inf"):
        print("worst margin: a miss's FML never reached 0.2 VDD before the strobe window ended")
    else:
        print(f"worst_margin_ps = {worst:.1f}")
    print(f"first_passing_code_min = {first_min}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"cross: {error}")
