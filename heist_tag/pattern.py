"""Access pattern of the whole-circuit benches and the CAM function that gives its expected outputs."""
import dataclasses
import json
import random

WORDS, BITS = 16, 16
CAL_KEY = 0xA5C3
PERIOD_NS = 20.0
FIRST_EDGE_NS = 5.0
INPUT_DELAY_NS = 12.0       # inputs change in the low phase, 2 ns after the falling edge
SAMPLE_NS = 9.0             # outputs are read just before the falling edge
RESET_CYCLES = 2
USER_START = 12             # calibration is confirmed in cycle 11
SEGMENT_MASKS = (0x00FF, 0xFF00)


@dataclasses.dataclass
class Cycle:
    rst_n: int = 1
    se: int = 0
    we: int = 0
    waddr: int = 0
    wdata: int = 0
    key: int = 0
    trim_en: int = 0
    trim_code: int = 0
    note: str = ""


def search(stored, key):
    """Match flags of every word for a key: the function that the transistors must reproduce."""
    return [int(word == key) for word in stored]


def mismatched_segments(word, key):
    return sum(bool((word ^ key) & mask) for mask in SEGMENT_MASKS)


def typical_pattern(seed=2026):
    """Writes and searches covering zero, one and two mismatched segments, a single-bit miss in every
    position, complementary keys and writes back to back, a search dropped under a write, and idle cycles."""
    rng = random.Random(seed)
    cycles = [Cycle(rst_n=0, note="reset") for _ in range(RESET_CYCLES)]
    cycles += [Cycle(note="calibration") for _ in range(USER_START - RESET_CYCLES)]

    # Every word one bit away from the base key, word 15 at bit 0 and word 0 at bit 15.
    base = rng.getrandbits(BITS)
    words = [base ^ (1 << (BITS - 1 - w)) for w in range(WORDS)]
    for w, word in enumerate(words):
        cycles.append(Cycle(we=1, waddr=w, wdata=word, note=f"write word {w}"))

    cycles.append(Cycle(se=1, key=base, note="single-bit miss in every position"))
    for w in (15, 0, 8, 7):
        cycles.append(Cycle(se=1, key=words[w], note=f"match word {w}"))
        cycles.append(Cycle(se=1, key=base, note=f"far-end miss on word {w}" if w in (15, 0) else f"miss on word {w}"))

    # Complementary data to adjacent rows, then complementary keys, both back to back.
    other = rng.getrandbits(BITS)
    cycles.append(Cycle(we=1, waddr=13, wdata=other, note="write word 13"))
    cycles.append(Cycle(we=1, waddr=14, wdata=other ^ 0xFFFF, note="write word 14, complement"))
    cycles.append(Cycle(se=1, key=other, note="match word 13"))
    cycles.append(Cycle(se=1, key=other ^ 0xFFFF, note="match word 14, complementary key"))
    cycles.append(Cycle(se=1, key=other, note="match word 13, complementary key"))

    # A search dropped under a write, then idle cycles.
    third = rng.getrandbits(BITS)
    cycles.append(Cycle(se=1, we=1, waddr=3, wdata=third, key=third, note="search and write together"))
    cycles.append(Cycle(note="idle"))
    cycles.append(Cycle(se=1, key=third, note="match word 3"))
    cycles.append(Cycle(note="idle"))
    cycles.append(Cycle(se=1, key=words[15], note="match word 15"))
    return cycles


# CALIBRATION PATTERN
# Reset is released in the low phase of cycle 1 and passes two synchroniser stages, and the replicas
# are written in cycles 5 and 6. Under the trim override the search of code n runs in cycle 7 + n;
# the logic's own calibration searches four codes from cycle 7 and confirms the held one in cycle 11.
SWEEP_FIRST = 7
SECOND_RESET = 23
CAL_USER_START = 35


def calibration_pattern():
    """A static sweep of the code under the trim override, a reset, the logic's own calibration, then
    a far-end miss on word 15 at the held code."""
    cycles = [Cycle(rst_n=0, trim_en=1, note="reset") for _ in range(RESET_CYCLES)]
    cycles += [Cycle(trim_en=1, note="replica writes") for _ in range(SWEEP_FIRST - RESET_CYCLES)]
    cycles += [Cycle(trim_en=1, trim_code=code, note=f"sweep code {code}") for code in range(16)]
    cycles += [Cycle(rst_n=0, note="reset") for _ in range(RESET_CYCLES)]
    cycles += [Cycle(note="calibration") for _ in range(CAL_USER_START - len(cycles))]
    cycles.append(Cycle(we=1, waddr=15, wdata=CAL_KEY ^ 1, note="write word 15"))
    cycles.append(Cycle(se=1, key=CAL_KEY, note="far-end miss on word 15"))
    cycles.append(Cycle(se=1, key=CAL_KEY ^ 1, note="match word 15"))
    cycles.append(Cycle(note="idle"))
    return cycles


# POWER AND REFILL PATTERNS
POWER_SEARCHES = 12
REFILL_WORD = 0
BOTH_SEGMENTS = 0x0101      # one bit in each segment


def random_words(rng):
    return [rng.getrandbits(BITS) for _ in range(WORDS)]


def power_pattern(seed=50):
    """Random words, then a search on a random key every cycle."""
    rng = random.Random(seed)
    cycles = [Cycle(rst_n=0, note="reset") for _ in range(RESET_CYCLES)]
    cycles += [Cycle(note="calibration") for _ in range(USER_START - RESET_CYCLES)]
    cycles += [Cycle(we=1, waddr=w, wdata=word, note=f"write word {w}") for w, word in enumerate(random_words(rng))]
    cycles += [Cycle(se=1, key=rng.getrandbits(BITS), note="random search") for _ in range(POWER_SEARCHES)]
    return cycles


def refill_pattern(seed=51):
    """Word 0 misses in both segments in one cycle and matches in the next, with every other word
    storing the complement of its data, so the two cycles differ only in word 0."""
    rng = random.Random(seed)
    data = rng.getrandbits(BITS)
    cycles = [Cycle(rst_n=0, note="reset") for _ in range(RESET_CYCLES)]
    cycles += [Cycle(note="calibration") for _ in range(USER_START - RESET_CYCLES)]
    for w in range(WORDS):
        cycles.append(Cycle(we=1, waddr=w, wdata=data if w == REFILL_WORD else data ^ 0xFFFF, note=f"write word {w}"))
    cycles.append(Cycle(se=1, key=data, note="warm-up match"))
    cycles.append(Cycle(se=1, key=data ^ BOTH_SEGMENTS, note="miss in both segments"))
    cycles.append(Cycle(se=1, key=data, note="match"))
    cycles.append(Cycle(se=1, key=data, note="match"))
    return cycles


def expected(cycles):
    """Per cycle from the first user search on: the expected match flags and match_valid."""
    stored = [None] * WORDS
    held, rows = None, []
    for index, cycle in enumerate(cycles):
        if index < USER_START:
            continue
        valid = int(bool(cycle.se and not cycle.we))
        if cycle.we:
            stored[cycle.waddr] = cycle.wdata
        elif cycle.se:
            if None in stored:
                raise ValueError(f"cycle {index} searches before every word is written")
            held = search(stored, cycle.key)
        if held is not None:
            rows.append({"cycle": index, "match": held, "match_valid": valid, "note": cycle.note})
    return rows


def far_end_misses(cycles):
    """Cycles whose search turns a matching word into a far-end single-bit miss: (cycle, word)."""
    found = []
    for index, cycle in enumerate(cycles):
        if "far-end miss on word" in cycle.note:
            found.append((index, int(cycle.note.rsplit(" ", 1)[1])))
    return found


def edge_ns(cycle):
    return FIRST_EDGE_NS + cycle * PERIOD_NS


def stimulus(cycles, name="top"):
    """PWL sources for the logic's user inputs, one per bit, in volts of a 1 V digital level."""
    signals = {"rst_n": lambda c: c.rst_n, "se": lambda c: c.se, "we": lambda c: c.we}
    signals |= {f"waddr{b}": (lambda c, b=b: c.waddr >> b & 1) for b in range(4)}
    signals |= {f"wdata{b}": (lambda c, b=b: c.wdata >> b & 1) for b in range(BITS)}
    signals |= {f"key{b}": (lambda c, b=b: c.key >> b & 1) for b in range(BITS)}
    signals |= {"trim_en": lambda c: c.trim_en}
    signals |= {f"trim{b}": (lambda c, b=b: c.trim_code >> b & 1) for b in range(4)}
    lines = [f"* Generated by scripts/make_stimulus.py ({name}); edit heist_tag/pattern.py, not this file."]
    for signal, level in signals.items():
        last = level(cycles[0])
        points = [(0.0, last)]
        for index, cycle in enumerate(cycles[1:], start=1):
            if level(cycle) != last:
                change = edge_ns(index - 1) + INPUT_DELAY_NS
                points += [(change, last), (change + 0.1, level(cycle))]
                last = level(cycle)
        text = " ".join(f"{time:g}n {volts}" for time, volts in points)
        lines.append(f"v_{signal} u_{signal} 0 pwl({text})")
    return "\n".join(lines) + "\n"


def timing_record(cycles):
    return {"cycles": len(cycles), "period_ns": PERIOD_NS, "first_edge_ns": FIRST_EDGE_NS, "sample_ns": SAMPLE_NS,
            "input_delay_ns": INPUT_DELAY_NS, "far_end_misses": far_end_misses(cycles)}


def write_case(folder, name, cycles, record):
    (folder / f"{name}_stimulus.sp").write_text(stimulus(cycles, name))
    (folder / f"{name}_expected.json").write_text(json.dumps(timing_record(cycles) | record, indent=1) + "\n")


def powerup(seed=7, rows=18):
    """A seeded power-up state for every storage node, since a symmetric cell left at its metastable
    point would half-open every compare stack."""
    rng = random.Random(seed)
    lines = ["* Generated by scripts/make_stimulus.py; seeded power-up state of every storage node."]
    for row in range(rows):
        for half in (range(0, 8), range(8, 16)):
            parts = []
            for bit in half:
                high = rng.getrandbits(1)
                cell = f"xcore.xarr.xc{row}_{bit}"
                parts.append(f"v({cell}.q)={{{'vdd' if high else '0'}}} v({cell}.qb)={{{'0' if high else 'vdd'}}}")
            lines.append(".ic " + " ".join(parts))
    return "\n".join(lines) + "\n"
