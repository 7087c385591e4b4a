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
    timed: bool = False     # its toggling outputs set the search time


def search(stored, key):
    """Match flags of every word for a key: the function that the transistors must reproduce."""
    return [int(word == key) for word in stored]


def mismatched_segments(word, key):
    return sum(bool((word ^ key) & mask) for mask in SEGMENT_MASKS)


# CALIBRATION AND SWEEP
# Reset is released in the low phase of cycle 1 and passes two synchroniser stages. The logic writes the
# replicas in cycles 5 and 6, searches four codes from cycle 7 and confirms the held one in cycle 11.
# A static sweep then runs in user mode under the trim override, on the replicas that the logic wrote,
# over a window of four codes from three below the held code (clamped to codes 0 to 14). The top deck
# reads the held code in cycle 11 and sets the window's codes on the trim inputs, so the codes here
# are placeholders. A first pass at 15 leaves no guard step and gives no sweep code either way.
CAL_RESET = 0
CAL_FIRST_SEARCH = 7
SWEEP_FIRST = USER_START
SWEEP_CODES = 4
SWEEP_LAST_CODE = 14
PATTERN_START = SWEEP_FIRST + SWEEP_CODES


def sweep_window(held):
    """The first code of the sweep window for a held code: the first pass lies one below the held code,
    so a window from three below it decides a code error of 0 or 1 exactly and a larger one as at least 2."""
    return min(max(held - 3, 0), SWEEP_LAST_CODE - SWEEP_CODES + 1)


def calibration_cycles():
    """Reset, the logic's own calibration, then the sweep window under the trim override. The key stays
    at the calibration key throughout, so the search lines see the same key in both."""
    cycles = [Cycle(rst_n=0, key=CAL_KEY, note="reset") for _ in range(RESET_CYCLES)]
    cycles += [Cycle(key=CAL_KEY, note="calibration") for _ in range(USER_START - RESET_CYCLES)]
    cycles += [Cycle(se=1, key=CAL_KEY, trim_en=1, note=f"sweep window code {step}")
               for step in range(SWEEP_CODES)]
    return cycles


# TYPICAL PATTERN
# Words 0 to 11 are one bit off the base key at bits 14 down to 3, word 13 at bit 15, and word 14 is the
# base itself. Word 12 holds the complement of word 13. Word 15 first holds word 13 with bit 2 inverted,
# and the write under the dropped search turns it into the base with bit 0 inverted. Bits 1 and 2 get
# their single-bit misses from words 12 and 15 before that.
WRITTEN_WORDS = (12, 13, 15)


def typical_words(seed=2026):
    base = random.Random(seed).getrandbits(BITS)
    words = [base ^ (1 << (14 - w)) for w in range(12)]
    return base, words + [base ^ 0x7FFF, base ^ 0x8000, base, base ^ 0x8004]


def typical_pattern(seed=2026):
    """Calibration and its sweep, then writes and searches covering zero, one and two mismatched
    segments, a single-bit miss in every position, complementary keys and writes back to back, a search
    dropped under a write, an idle cycle, and two timed cycles in which one word turns into a far-end
    single-bit miss while another turns into a match. Only the words of the write-path cases are
    written. The others are held from power-up, where a written word holds the complement of its data.
    Returns the cycles and the power-up words."""
    base, words = typical_words(seed)
    cycles = calibration_cycles()

    # WRITES
    for w in WRITTEN_WORDS:
        note = f"write word {w}" + (", complement of word 12 in the adjacent row" if w == 13 else "")
        cycles.append(Cycle(we=1, waddr=w, wdata=words[w], note=note))
    held = [word ^ 0xFFFF if w in WRITTEN_WORDS else word for w, word in enumerate(words)]

    # COMPLEMENTARY KEYS
    cycles.append(Cycle(se=1, key=words[12] ^ 0x0002, note="bit-1 miss on word 12"))
    cycles.append(Cycle(se=1, key=words[13], note="match word 13"))
    cycles.append(Cycle(se=1, key=words[12], note="match word 12, complementary key"))
    cycles.append(Cycle(se=1, key=words[13], note="match word 13, complementary key"))

    # DROPPED SEARCH AND IDLE
    cycles.append(Cycle(se=1, we=1, waddr=15, wdata=base ^ 1, key=base ^ 1, note="search and write together"))
    cycles.append(Cycle(note="idle"))
    cycles.append(Cycle(se=1, key=base ^ 1, note="match word 15"))

    # TIMED CYCLES
    # Each turns the word that matched in the cycle before into a far-end single-bit miss, bit 0 and
    # then bit 15, while another word turns into a match.
    cycles.append(Cycle(se=1, key=base, timed=True, note="match word 14, far-end miss on word 15"))
    cycles.append(Cycle(se=1, key=base ^ 0x8000, timed=True, note="match word 13, far-end miss on word 14"))
    return cycles, held


# MODEL PATTERN
# The model bench judges the behavioural model against the macro calibrating itself. One word is written
# after calibration and then turned twice from a match into a far-end single-bit miss, at bit 0 and then
# bit 15. It stores the calibration key with bit 0 inverted, as the model's critical row does.
MODEL_WORD = 15
MODEL_DATA = CAL_KEY ^ 1


def model_pattern():
    cycles = [Cycle(rst_n=0, key=CAL_KEY, note="reset") for _ in range(RESET_CYCLES)]
    cycles += [Cycle(key=CAL_KEY, note="calibration") for _ in range(USER_START - RESET_CYCLES)]
    cycles.append(Cycle(we=1, waddr=MODEL_WORD, wdata=MODEL_DATA, key=CAL_KEY, note=f"write word {MODEL_WORD}"))
    for bit in (0, 15):
        cycles.append(Cycle(se=1, key=MODEL_DATA, note=f"match word {MODEL_WORD}"))
        cycles.append(Cycle(se=1, key=MODEL_DATA ^ 1 << bit, note=f"bit {bit}, far-end miss on word {MODEL_WORD}"))
    return cycles


# POWER AND REFILL PATTERNS
# Neither row names calibration, so these benches drive the core's inputs directly, with no logic and
# no calibration, and hold their words from power-up. The trim inputs carry code 6, the code that the
# calibration holds at tt in the whole-circuit runs, so the strobe comes where it does in use.
DIRECT_CODE = 6
DIRECT_START = 0            # the operating point is taken in the precharge phase before cycle 0
POWER_SEARCHES = 12
REFILL_WORD = 0
BOTH_SEGMENTS = 0x0101      # one bit in each segment
REFERENCE_MISS = 0x0202     # word 0 misses in both segments with or without BOTH_SEGMENTS


def random_words(rng):
    return [rng.getrandbits(BITS) for _ in range(WORDS)]


def power_pattern(seed=50):
    """Random words held from power-up, then a search on a random key every cycle after a warm-up search.
    Returns the cycles and the stored words."""
    rng = random.Random(seed)
    words = random_words(rng)
    keys = [rng.getrandbits(BITS) for _ in range(POWER_SEARCHES)]
    warm_up = rng.getrandbits(BITS)
    cycles = [Cycle(se=1, key=warm_up, note="warm-up search")]
    cycles += [Cycle(se=1, key=key, note="random search") for key in keys]
    return cycles, words


def refill_pattern(seed=51):
    """Word 0 misses in both segments in one cycle and matches in the next, with every other word
    storing the complement of its data. A reference pair follows in which the key changes in the same
    two bits, so the other words and the search lines see the same change, while word 0 misses in both
    segments in both cycles. The difference of the two pairs is word 0's own refill. Each pair's first
    cycle follows a search on the match key. Returns the cycles and the stored words."""
    rng = random.Random(seed)
    data = rng.getrandbits(BITS)
    words = [data if w == REFILL_WORD else data ^ 0xFFFF for w in range(WORDS)]
    reference = data ^ REFERENCE_MISS
    cycles = [Cycle(se=1, key=data, note="warm-up match"),
              Cycle(se=1, key=data ^ BOTH_SEGMENTS, note="miss in both segments"),
              Cycle(se=1, key=data, note="match"),
              Cycle(se=1, key=reference ^ BOTH_SEGMENTS, note="reference miss, key as in the miss"),
              Cycle(se=1, key=reference, note="reference miss, key as in the match")]
    return cycles, words


def expected(cycles, stored=None, start=USER_START):
    """Per cycle from the first search at or after start: the expected match flags and match_valid, from
    the words held at power-up, if any, and the writes."""
    stored = list(stored) if stored else [None] * WORDS
    held, rows = None, []
    for index, cycle in enumerate(cycles):
        if index < start:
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


def timed_outputs(cycles, stored=None, start=USER_START):
    """Every output that toggles in a timed cycle, with its edge, from the expected match flags."""
    if not any(cycle.timed for cycle in cycles):
        return []
    rows = {row["cycle"]: row["match"] for row in expected(cycles, stored, start)}
    found = []
    for index, cycle in enumerate(cycles):
        if cycle.timed:
            before, after = rows[index - 1], rows[index]
            found += [{"cycle": index, "word": word, "edge": "rise" if after[word] else "fall"}
                      for word in range(WORDS) if before[word] != after[word]]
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
        text = " ".join(f"{time:g}n {volts}" for time, volts in level_points(cycles, level))
        lines.append(f"v_{signal} u_{signal} 0 pwl({text})")
    return "\n".join(lines) + "\n"


def level_points(cycles, level):
    """(ns, level) corners of a signal that changes in the low phase before each cycle that needs it."""
    last = level(cycles[0])
    points = [(0.0, last)]
    for index, cycle in enumerate(cycles[1:], start=1):
        if level(cycle) != last:
            change = edge_ns(index - 1) + INPUT_DELAY_NS
            points += [(change, last), (change + 0.1, level(cycle))]
            last = level(cycle)
    return points


def direct_stimulus(cycles, code, name):
    """PWL sources on the core's buffered inputs, at VDD, for benches without the logic: se, we, the row
    of a write, write data, key, and a fixed code on the trim inputs."""
    signals = {"se": lambda c: int(c.se and not c.we), "we": lambda c: c.we}
    signals |= {f"row{r}": (lambda c, r=r: int(bool(c.we) and c.waddr == r)) for r in range(WORDS + 2)}
    signals |= {f"wd{b}": (lambda c, b=b: c.wdata >> b & 1) for b in range(BITS)}
    signals |= {f"key{b}": (lambda c, b=b: c.key >> b & 1) for b in range(BITS)}
    signals |= {f"code{b}": (lambda c, b=b: code >> b & 1) for b in range(4)}
    lines = [f"* Generated by scripts/make_stimulus.py ({name}); edit heist_tag/pattern.py, not this file."]
    for signal, level in signals.items():
        points = level_points(cycles, level)
        if len(points) == 1:
            lines.append(f"v_{signal} a_{signal} 0 {{{points[0][1]}*vdd}}")
        else:
            text = " ".join(f"{time:g}n {{{volts}*vdd}}" for time, volts in points)
            lines.append(f"v_{signal} a_{signal} 0 pwl({text})")
    return "\n".join(lines) + "\n"


def timing_record(cycles, stored=None, start=USER_START):
    record = {"cycles": len(cycles), "period_ns": PERIOD_NS, "first_edge_ns": FIRST_EDGE_NS, "sample_ns": SAMPLE_NS,
              "input_delay_ns": INPUT_DELAY_NS, "far_end_misses": far_end_misses(cycles)}
    timed = timed_outputs(cycles, stored, start)
    if timed:
        record["timed_outputs"] = timed
    return record


def write_case(folder, name, cycles, record, stored=None, start=USER_START, code=None):
    """The stimulus, through the logic, or straight to the core with a fixed trim code, and the record."""
    text = stimulus(cycles, name) if code is None else direct_stimulus(cycles, code, name)
    (folder / f"{name}_stimulus.sp").write_text(text)
    record = timing_record(cycles, stored, start) | record
    (folder / f"{name}_expected.json").write_text(json.dumps(record, indent=1) + "\n")


def powerup(seed=7, rows=18, words=None):
    """A seeded power-up state for every cell, since a symmetric cell left at its metastable point would
    half-open every compare stack. Given words, the user rows hold them from power-up. Only q is set:
    ngspice scans every node of the matrix for each .ic node at every operating-point iteration, so
    setting qb as well cost about 27 s more for each whole-circuit run, and the operating point puts
    qb at the complement anyway."""
    rng = random.Random(seed)
    lines = ["* Generated by scripts/make_stimulus.py; " +
             ("the words of the pattern, and a seeded state in the replicas." if words else
              "seeded power-up state of every cell.")]
    for row in range(rows):
        for half in (range(0, 8), range(8, 16)):
            parts = []
            for bit in half:
                high = rng.getrandbits(1)
                if words and row < len(words):
                    high = words[row] >> bit & 1
                cell = f"xcore.xarr.xc{row}_{bit}"  # flat names of the extracted array
                parts.append(f"v({cell}_q)={{{'vdd' if high else '0'}}}")
            lines.append(".ic " + " ".join(parts))
    return "\n".join(lines) + "\n"
