import math

WORDS, BITS, CODES = 16, 16, 16
SEGMENT_MASKS = (0x00FF, 0xFF00)
LOW_FRACTION = 0.2          # a miss must be below 0.2 VDD at the strobe

STAGES = (
    "clock_to_eval_ns",     # clk pin to EVAL, through the clock buffer and phase generation
    "eval_to_start_ns",     # EVAL to START, the delay line's input
    "search_line_ns",       # EVAL to the far-end search line at half swing
    "share_ns",             # search line at half swing to SML past the pull-down threshold
    "fml_trip_ns",          # SML past the threshold to FML at the latch trip point (VDD/2)
    "fml_low_ns",           # SML past the threshold to FML at 0.2 VDD
    "strobe_buffer_ns",     # array tap to STB
    "latch_ns",             # STB to match output, sense_n already high
)
SIGNED_STAGES = (
    "latch_setup_ns",       # array latch: FML at 0.2 VDD ahead of STB at VDD/2 for a miss to be read
    "replica_setup_ns",     # replica latch: the same ahead of STBR at VDD/2
)
LEVELS = ("vdd", "mml_ff", "sml_ff", "sml_ceiling_v", "pulldown_threshold_v")
TABLES = (
    "delay_line_ns",        # START to the array tap, per code
    "replica_tap_ns",       # START to STBR, per code
)


class ModelError(ValueError):
    pass


def _finite(name, value):
    if isinstance(value, (str, bytes, bool)):
        raise ModelError(f"{name} is not a number: {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ModelError(f"{name} must be finite, not {value!r}")
    return number


def _positive(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number) or number <= 0:
        raise ModelError(f"{name} must be positive and finite, not {value!r}")
    return number


class SearchTiming:
    """Search time of a far-end single-bit miss as the sum of characterised stage delays. Every time
    is in ns after the clk pin rises."""

    def __init__(self, params):
        missing = [name for name in STAGES + SIGNED_STAGES + LEVELS + TABLES if name not in params]
        if missing:
            raise ModelError("missing parameters: " + ", ".join(missing))
        self.p = {name: _positive(name, params[name]) for name in STAGES + LEVELS}
        # A fast latch can read a miss whose FML passes 0.2 VDD after STB's midpoint.
        self.p |= {name: _finite(name, params[name]) for name in SIGNED_STAGES}
        for name in TABLES:
            table = params[name]
            if isinstance(table, (str, bytes)) or not hasattr(table, "__len__") or len(table) != CODES:
                raise ModelError(f"{name} must hold one delay for each of the {CODES} codes")
            self.p[name] = [_positive(f"{name}[{code}]", value) for code, value in enumerate(table)]

    # MATCH LINES
    def balance_v(self, segments=1):
        """SML level once the MML has shared its charge into the mismatched segments' slave lines, by
        charge conservation, and never above the compare stack's ceiling."""
        p = self.p
        shared = p["vdd"] * p["mml_ff"] / (p["mml_ff"] + segments * p["sml_ff"])
        return min(shared, p["sml_ceiling_v"])

    def fires(self, segments=1):
        return self.balance_v(segments) > self.p["pulldown_threshold_v"]

    # EVENTS
    def eval_at(self):
        return self.p["clock_to_eval_ns"]

    def start_at(self):
        return self.eval_at() + self.p["eval_to_start_ns"]

    def sml_at(self):
        if not self.fires():
            return math.inf
        return self.eval_at() + self.p["search_line_ns"] + self.p["share_ns"]

    def fml_trip_at(self):
        return self.sml_at() + self.p["fml_trip_ns"]

    def fml_low_at(self):
        return self.sml_at() + self.p["fml_low_ns"]

    def strobe_at(self, code):
        return self.start_at() + self.p["delay_line_ns"][code] + self.p["strobe_buffer_ns"]

    def replica_strobe_at(self, code):
        return self.start_at() + self.p["replica_tap_ns"][code]

    # SEARCH
    def search_ns(self, code):
        """The sense latch samples at the rising edge of its strobe, so the match output follows the
        strobe path alone."""
        return self.strobe_at(code) + self.p["latch_ns"]

    def decision_at(self, code):
        """Where the array latch decides, its setup time ahead of STB's midpoint."""
        return self.strobe_at(code) - self.p["latch_setup_ns"]

    def margin_ns(self, code):
        """The array latch's decision point less the time at which a far-end miss's FML reaches 0.2 VDD.
        A read is safe when this is not negative."""
        return self.decision_at(code) - self.fml_low_at()

    # CALIBRATION
    def replica_slack_ns(self, code):
        """Replica A's decision point, its setup time ahead of STBR's midpoint, less the time its FML
        passes 0.2 VDD."""
        return self.replica_strobe_at(code) - self.p["replica_setup_ns"] - self.fml_low_at()

    def replica_passes(self, code):
        """Replica A reads a miss when its FML has passed 0.2 VDD by its decision point. Replica B's FML
        stays high in this model, so it always reads a match."""
        return self.replica_slack_ns(code) > 0

    def calibration(self):
        """Pass flag of every code and the held code, or None where calibration fails."""
        passes = [self.replica_passes(code) for code in range(CODES)]
        return passes, held_code(passes)


def held_code(passes):
    """The logic's search over the replica pass flags. The probe at base + 2^bit - 1 tells whether the
    first pass lies below base + 2^bit, so four probes find it on a monotonic line. After the last
    probe a fail means the first pass is taken one code higher, untested. The guard step is added and
    the held code is searched once more to confirm it. A first pass at 15 or above, or a failed
    confirmation, fails the calibration."""
    base = 0
    for bit in (3, 2, 1):
        if not passes[base + (1 << bit) - 1]:
            base += 1 << bit
    first = base if passes[base] else base + 1
    if first >= CODES - 1 or not passes[first + 1]:
        return None
    return first + 1


class Cam:
    """Function of the macro as its ports show it: writes, searches, held match outputs, and the
    calibration that gates them."""

    def __init__(self):
        self.words = [None] * WORDS
        self.match = [0] * WORDS
        self.match_valid = 0
        self.code = None
        self.cal_done = self.cal_fail = 0

    def calibrate(self, timing):
        """A failed calibration still hands the macro to the user, at the slowest code."""
        _, held = timing.calibration()
        self.code = CODES - 1 if held is None else held
        self.cal_done, self.cal_fail = int(held is not None), int(held is None)
        return held

    def write(self, row, data):
        if not 0 <= row < WORDS or not 0 <= data < 1 << BITS:
            raise ModelError(f"write of {data!r} to row {row!r} is out of range")
        self.words[row] = data

    def search(self, key):
        if not 0 <= key < 1 << BITS:
            raise ModelError(f"key {key!r} is out of range")
        if None in self.words:
            raise ModelError("a search before every word is written has no defined result")
        return [int(word == key) for word in self.words]

    def cycle(self, se=0, we=0, waddr=0, wdata=0, key=0):
        """One clock cycle. Until calibration is done, user accesses are ignored. A write wins over a
        search, and the outputs hold until the next strobe."""
        self.match_valid = 0
        if self.code is None:
            return list(self.match), self.match_valid
        if we:
            self.write(waddr, wdata)
        elif se:
            self.match = self.search(key)
            self.match_valid = 1
        return list(self.match), self.match_valid


def segments_missed(word, key):
    return sum(bool((word ^ key) & mask) for mask in SEGMENT_MASKS)
