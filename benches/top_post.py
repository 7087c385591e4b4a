import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from heist_tag import measure  # noqa: E402


def main():
    folder, vdd = Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])
    table = measure.read_table(folder / "top.txt")
    record = measure.load_record(Path(__file__).resolve().parent.parent / "tests/cases/top_expected.json")
    misses = measure.pattern_errors(table, record, vdd)
    for miss in misses:
        print(f"miss: {miss}")
    print(f"errors = {len(misses)}")
    print(f"held_code = {measure.held_code(table, record, vdd)}")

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
