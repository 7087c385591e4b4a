import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from heist_tag import measure, pattern  # noqa: E402


def calibration(table, record, vdd):
    """The logic's calibration and the sweep window that follows it under the trim override."""
    release = record["cal_release"]
    cycles = measure.settling_cycles(table, record, release, vdd)
    print(f"cal_cycles = {cycles}")
    held = measure.held_code(table, record, vdd)
    failed = measure.logic_at(table, "cal_fail", measure.edge_time(record, record["sweep_first"]), vdd)
    print(f"held_code = {held}")
    print(f"cal_fail = {failed}")

    # The confirming search runs at the held code with replica A as a far-end single-bit miss, and the
    # array strobe fires with the replica strobe, so replica A's FML stands for the critical row's.
    confirm = release - 1 + cycles
    print(f"tag_errors = {measure.tag_errors(table, record, record['cal_first_search'], confirm, vdd)}")
    print(f"fml_strobe_frac = {measure.level_at_strobe(table, record, confirm, 'xcore.fml16', vdd):.4f}")

    # SWEEP WINDOW
    window = measure.window_sweep(table, record, vdd)
    print("sweep: " + " ".join(f"{code}:{'pass' if passed else 'fail'}" for code, passed in window))
    try:
        print(f"first_code = {measure.first_passing_code(window)}")
    except measure.MeasureError as error:
        print(f"first passing code not given: {error}")
    swept, bound = measure.window_code(window, pattern.SWEEP_LAST_CODE)
    if swept is None:
        print("no code with a spare step in the sweep, so code_error is not given")
    elif failed != 0:
        print("cal_fail is set, so code_error is not given")
    else:
        error = measure.code_error(held, swept, bound)
        if bound != "exact":
            print(f"the sweep code is {bound} the one below, from the window's edge, so code_error is a lower bound")
        print(f"sweep_code = {swept}")
        print(f"code_error = {error}")


def main():
    folder, vdd = Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])
    table = measure.read_table(folder / "top.txt")
    record = measure.load_record(Path(__file__).resolve().parent.parent / "tests/cases/top_expected.json")
    calibration(table, record, vdd)

    # PATTERN
    # The pattern starts after the sweep window, with the trim override released.
    misses = measure.pattern_errors(table, record, vdd)
    for miss in misses:
        print(f"miss: {miss}")
    print(f"errors = {len(misses)}")

    # SEARCH TIME
    # The latest output of the timed cycles, with the latest of each edge for comparison.
    try:
        delays = measure.timed_delays(table, record, vdd)
        search = measure.latest_output(table, record, vdd)
    except measure.MeasureError as error:
        print(f"search time not measured: {error}")
        return
    for (cycle, word, edge), seconds in sorted(delays.items()):
        print(f"cycle {cycle} match{word} {edge}: {seconds * 1e9:.4f} ns")
    for edge in measure.EDGES:
        latest = max((seconds for key, seconds in delays.items() if key[2] == edge), default=None)
        if latest is not None:
            print(f"search_{edge}_ns = {latest * 1e9:.4f}")
    print(f"search_ns = {search * 1e9:.4f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"top_post: {error}")
