import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from heist_tag import extraction, measure  # noqa: E402

# Word 0's output in each cycle: a miss, a match, and a miss in both cycles of the reference pair
WANTED = {"miss_cycle": 0, "match_cycle": 1, "reference_miss_cycle": 0, "reference_match_cycle": 0}


def main():
    folder, vdd = Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])
    table = measure.read_table(folder / "refill.txt")
    record = measure.load_record(Path(__file__).resolve().parent.parent / "tests/cases/refill_expected.json")
    for key, wanted in WANTED.items():
        cycle = record[key]
        when = measure.edge_time(record, cycle) + record["sample_ns"] * 1e-9
        if measure.logic_at(table, "match0", when, vdd) != wanted:
            raise measure.MeasureError(f"word 0 does not read {wanted} in cycle {cycle} ({key.replace('_', ' ')})")
    cm = measure.printed_value(folder / "run.log", "cm_ff") * 1e-15
    print(f"refill_cm_ff = {cm * 1e15:.3f}")

    # The run's own copy of the extracted array, which the deck simulated
    cells = folder / "cells.spice"
    if not cells.is_file():
        raise measure.MeasureError(f"{cells} is missing")
    print(f"mml_wiring_ff = {extraction.wiring_ff(cells.read_text(), 'ht_array', 'mml_0'):.3f}")
    print(f"pair_ratio = {measure.refill_ratio(table, record, cm, vdd):.4f}")
    print(f"ratio = {measure.own_refill_ratio(table, record, cm, vdd):.4f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"refill_post: {error}")
