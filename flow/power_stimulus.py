import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from heist_tag import pattern  # noqa: E402

# One hex line a cycle, with the fields packed from the top:
# measured, rst_n, se, we, trim_en, trim_code[3:0], waddr[3:0], wdata[15:0], key[15:0].
FIELDS = (("rst_n", 1), ("se", 1), ("we", 1), ("trim_en", 1), ("trim_code", 4), ("waddr", 4),
          ("wdata", 16), ("key", 16))


def cycles():
    """Reset, the logic's own calibration, then the power pattern's warm-up search and its measured
    searches, each with its measured flag."""
    power, _ = pattern.power_pattern()
    if len(power) != pattern.POWER_SEARCHES + 1:
        raise ValueError(f"the power pattern has {len(power)} cycles, not a warm-up and {pattern.POWER_SEARCHES}")
    for cycle in power:
        if not (cycle.rst_n and cycle.se) or cycle.we or cycle.trim_en:
            raise ValueError(f"the power pattern holds a cycle that is not a plain search: {cycle}")

    # The flow checks that every key_i bit switches in the window.
    every_bit = (1 << pattern.BITS) - 1
    changed = 0
    for before, after in zip(power, power[1:]):
        changed |= before.key ^ after.key
    if changed != every_bit:
        raise ValueError(f"the measured keys leave bits {every_bit & ~changed:04x} unchanged")

    rows = [(0, pattern.Cycle(rst_n=0, note="reset")) for _ in range(pattern.RESET_CYCLES)]
    rows += [(0, pattern.Cycle(note="calibration")) for _ in range(pattern.USER_START - pattern.RESET_CYCLES)]
    rows.append((0, power[0]))
    rows += [(1, cycle) for cycle in power[1:]]
    return rows


def line(measured, cycle):
    value = measured
    for name, width in FIELDS:
        field = getattr(cycle, name)
        if not 0 <= field < 1 << width:
            raise ValueError(f"{name} = {field} does not fit in {width} bits")
        value = value << width | field
    return f"{value:012x}"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("output", type=Path)
    args = parser.parse_args(argv)
    args.output.write_text("".join(line(measured, cycle) + "\n" for measured, cycle in cycles()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
