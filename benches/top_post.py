"""Judges the typical pattern from the waveforms of the top bench and prints errors and search_ns."""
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
    try:
        print(f"search_ns = {measure.search_time(table, record, vdd) * 1e9:.4f}")
    except measure.MeasureError as error:
        print(f"search time not measured: {error}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"top_post: {error}")
