"""Calibrate at one supply and temperature extreme, then search at the other three with the held code.

The corner gives the process; the bench replaces the header's supply and temperature. Mismatch is off."""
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


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header_text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    headers = {}
    for condition in CONDITIONS:
        headers[condition] = folder / f"header_{tag(condition)}.spice"
        headers[condition].write_text(header_at(header_text, *condition))

    # CALIBRATION AT EACH EXTREME
    # A failed calibration hands the macro over at code 15, as the logic does, and counts as a failure.
    codes, failures = {}, 0
    for condition in CONDITIONS:
        code, passes = yield_bench.nominal_code(folder, headers[condition], netlist, condition[0], f"cal_{tag(condition)}")
        sweep = " ".join("p" if passed else "-" if passed is False else "." for passed in passes)
        if code is None:
            failures += 1
            code = 15
            print(f"calibration at {condition[0]:g} V, {condition[1]:g} C FAILS, no code with a spare step ({sweep}); code 15 is used")
        else:
            print(f"held code at {condition[0]:g} V, {condition[1]:g} C: {code} ({sweep})")
        codes[condition] = code

    # SEARCHES AT THE OTHER EXTREMES
    worst = None
    for calibrated in CONDITIONS:
        for searched in CONDITIONS:
            if searched == calibrated:
                continue
            name = f"search_{tag(searched)}_code_{tag(calibrated)}"
            result = yield_bench.judge_search(folder, headers[searched], netlist, searched[0], codes[calibrated], name)
            failures += not result["passed"]
            margin = result["margin_ps"] if result["margin_ps"] is not None else float("-inf")
            worst = margin if worst is None else min(worst, margin)
            print(f"calibrated at {calibrated[0]:g} V, {calibrated[1]:g} C, searched at {searched[0]:g} V, {searched[1]:g} C: "
                  f"code {codes[calibrated]}, miss FML {result['miss_frac']:.3f} VDD, match FML {result['match_frac']:.3f} VDD, "
                  f"margin {margin:.0f} ps, {'pass' if result['passed'] else 'FAIL'}")
    print(f"failures = {failures}")
    if worst == float("-inf"):
        print("worst margin: a miss's FML never reached 0.2 VDD before the strobe window ended")
    else:
        print(f"worst_margin_ps = {worst:.1f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"cross: {error}")
