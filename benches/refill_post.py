import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from heist_tag import extraction, measure  # noqa: E402


def main():
    folder, vdd = Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])
    table = measure.read_table(folder / "refill.txt")
    record = measure.load_record(Path(__file__).resolve().parent.parent / "tests/cases/refill_expected.json")
    for cycle, wanted in ((record["miss_cycle"], 0), (record["match_cycle"], 1)):
        when = measure.edge_time(record, cycle) + record["sample_ns"] * 1e-9
        if measure.logic_at(table, "match0", when, vdd) != wanted:
            raise measure.MeasureError(f"word 0 does not read {wanted} in cycle {cycle}, so the cycles are not a miss and a match")
    cm = measure.printed_value(folder / "run.log", "cm_ff") * 1e-15
    print(f"refill_cm_ff = {cm * 1e15:.3f}")

    # The run's own copy of the extracted array, which the deck simulated
    cells = folder / "cells.spice"
    if not cells.is_file():
        raise measure.MeasureError(f"{cells} is missing")
    print(f"mml_wiring_ff = {extraction.wiring_ff(cells.read_text(), 'ht_array', 'mml_0'):.3f}")
    ratio = measure.refill_ratio(table, record, cm, vdd)
    print(f"ratio = {ratio:.4f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"refill_post: {error}")
