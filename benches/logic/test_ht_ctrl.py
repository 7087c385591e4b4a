import functools
import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.types import LogicArray

from heist_tag import model

CAL_KEY = 0xA5C3
PERIOD_NS = 20
STROBE_NS = 3               # replica outputs change this far into the high phase
SETTLE_CYCLES = 16
SEED = 1729

# MODEL CORNERS
# Each corner is the nominal stage set of the model's tests with the search path slowed or sped up
# against the delay line, which moves the first passing code across the whole range. The last two
# put one replica tap out of order, so that a single code fails above the first pass.
NOMINAL = {"vdd": 1.8, "mml_ff": 80.0, "sml_ff": 40.0, "sml_ceiling_v": 1.3, "pulldown_threshold_v": 0.5,
           "clock_to_eval_ns": 0.2, "eval_to_start_ns": 0.1, "search_line_ns": 0.1, "share_ns": 0.15,
           "fml_trip_ns": 0.25, "fml_low_ns": 0.45, "strobe_buffer_ns": 0.12, "latch_ns": 0.2,
           "latch_setup_ns": 0.0, "replica_setup_ns": 0.0,
           "delay_line_ns": [0.3 + 0.05 * code for code in range(16)],
           "replica_tap_ns": [0.51 + 0.05 * code for code in range(16)]}
SEARCH_PATH = ("search_line_ns", "share_ns", "fml_trip_ns", "fml_low_ns")
CORNERS = {                 # search path scale, replica taps moved (ns), first passing code
    "pass_from_0": (0.8, {}, 0),
    "pass_from_5": (1.2, {}, 5),
    "pass_from_9": (1.48, {}, 9),
    "pass_from_14": (1.84, {}, 14),
    "pass_at_15_only": (1.9, {}, 15),
    "no_pass": (2.1, {}, None),
    "dip_at_6": (1.2, {6: 0.73}, 5),
    "dip_at_3": (1.0, {3: 0.59}, 2),
}

failures = 0


def check(condition, message):
    global failures
    if not condition:
        failures += 1
        cocotb.log.error("check failed: %s", message)
    return condition


def counted(test):
    # An exception ends the test, so it is counted as a failure as well as reported by cocotb.
    @functools.wraps(test)
    async def run(dut, **options):
        try:
            await test(dut, **options)
        except Exception:
            check(False, f"{test.__name__} {options} stopped on an exception")
            raise
    return run


def timing_at(corner):
    scale, taps, first = CORNERS[corner]
    params = dict(NOMINAL, replica_tap_ns=list(NOMINAL["replica_tap_ns"]))
    for name in SEARCH_PATH:
        params[name] *= scale
    for code, tap in taps.items():
        params["replica_tap_ns"][code] = tap
    timing = model.SearchTiming(params)
    passes, _ = timing.calibration()
    found = next((code for code, passed in enumerate(passes) if passed), None)
    check(found == first, f"{corner}: model's first passing code is {found}, not {first}")
    return timing


def sample(signal):
    text = str(signal.value)
    return int(text, 2) if text and set(text) <= set("01") else None


# CORE AROUND THE LOGIC
class Core:
    """Array and replica rows as the logic's core inputs drive them. The core latches its inputs at
    the rising edge, and the replica outputs hold the previous search's result until the strobe."""

    def __init__(self, dut, timing):
        self.dut = dut
        self.timing = timing
        self.array = model.Cam()
        self.replica = [None, None]     # replica A, replica B
        self.searched = False           # at the latest rising edge
        self.search_code = None
        self.match = None
        self.calibration_searches = 0

    def replica_outputs(self, code, key):
        if None in self.replica:
            return LogicArray("XX")
        a_miss = self.replica[0] != key and self.timing.replica_passes(code)
        b_match = self.replica[1] == key
        return LogicArray.from_unsigned(int(not a_miss) | int(b_match) << 1, 2)

    def write(self, rows, data):
        for row in rows:
            if row < model.WORDS:
                self.array.write(row, data)
            else:
                self.replica[row - model.WORDS] = data

    def search(self, key):
        try:
            return self.array.search(key)
        except model.ModelError:
            return None

    async def run(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.clk)
            se, we, row, data, key, code = (sample(signal) for signal in
                                            (dut.se_i, dut.we_i, dut.row_i, dut.wd_i, dut.key_i, dut.code_i))
            calibrating = sample(dut.cal_done) == 0 and sample(dut.cal_fail) == 0
            self.searched = False
            if not check(se is not None and we is not None, "se_i and we_i known at a rising edge"):
                continue
            check(not (se and we), "se_i and we_i never together")

            # Write
            if we:
                rows = [index for index in range(model.WORDS + 2) if row is not None and row >> index & 1]
                if check(len(rows) == 1 and data is not None, f"one word line and known data, row_i {row}"):
                    self.write(rows, data)
            elif row is not None and row != 0:
                check(False, f"row_i {row:#x} without a write")
            if not se:
                continue

            # Search
            self.searched = True
            self.search_code = code
            self.match = self.search(key)
            await Timer(STROBE_NS, unit="ns")
            outputs = self.replica_outputs(code, key)
            dut.rep_o.value = outputs

            # Tag of a calibration search
            # The logic judges the replica outputs at the falling edge of the same cycle against the
            # code it holds, which must be the code the delay line was given at the rising edge.
            await Timer(PERIOD_NS // 2 - STROBE_NS - 1, unit="ns")
            await ReadOnly()
            if calibrating and sample(dut.trim_en) == 0:
                self.calibration_searches += 1
                tag = sample(dut.cal_code)
                cocotb.log.info("calibration search at code %s reads rep_o %s", code, outputs)
                check(tag == code, f"calibration search at code {code} judged as code {tag}")


async def start(dut, corner, trim_code=None):
    timing = timing_at(corner)
    dut.rst_n.value = 0
    dut.se.value = 0
    dut.we.value = 0
    dut.waddr.value = 0
    dut.wdata.value = 0
    dut.key.value = 0
    dut.trim_en.value = int(trim_code is not None)
    dut.trim_code.value = trim_code or 0
    dut.rep_o.value = 0b01
    Clock(dut.clk, PERIOD_NS, unit="ns").start()
    core = Core(dut, timing)
    cocotb.start_soon(core.run())

    # Reset
    for _ in range(2):
        await RisingEdge(dut.clk)
        check(sample(dut.se_i) == 0 and sample(dut.we_i) == 0 and sample(dut.row_i) == 0,
              f"{corner}: no access during reset")
    await FallingEdge(dut.clk)
    await Timer(2, unit="ns")
    dut.rst_n.value = 1
    return timing, core


async def settle(dut, corner, limit=40):
    """Rising edges from now until cal_done or cal_fail is seen."""
    for cycles in range(1, limit + 1):
        await RisingEdge(dut.clk)
        if sample(dut.cal_done) or sample(dut.cal_fail):
            return cycles
    check(False, f"{corner}: neither cal_done nor cal_fail within {limit} cycles")
    return None


def check_outcome(dut, corner, timing):
    expected = model.Cam()
    held = expected.calibrate(timing)
    done, fail, code = sample(dut.cal_done), sample(dut.cal_fail), sample(dut.cal_code)
    check((done, fail) == (expected.cal_done, expected.cal_fail),
          f"{corner}: cal_done {done} and cal_fail {fail}, model held code {held}")
    check(code == expected.code, f"{corner}: cal_code {code}, model {expected.code}")
    check(sample(dut.code_i) == code, f"{corner}: code_i {sample(dut.code_i)} is not cal_code {code}")
    return expected


# CALIBRATION
@cocotb.test()
@cocotb.parametrize(corner=list(CORNERS))
@counted
async def calibration(dut, corner):
    timing, core = await start(dut, corner)
    cycles = await settle(dut, corner)
    if cycles is None:
        return
    check(cycles <= SETTLE_CYCLES, f"{corner}: settled after {cycles} cycles")
    check(core.calibration_searches >= 2, f"{corner}: {core.calibration_searches} calibration searches")
    await FallingEdge(dut.clk)
    await ReadOnly()
    check_outcome(dut, corner, timing)
    cocotb.log.info("%s: cal_code %s, cal_fail %s after %d cycles",
                    corner, sample(dut.cal_code), sample(dut.cal_fail), cycles)

    # Outcome holds
    flags = (sample(dut.cal_done), sample(dut.cal_fail), sample(dut.cal_code))
    for _ in range(4):
        await RisingEdge(dut.clk)
        check((sample(dut.cal_done), sample(dut.cal_fail), sample(dut.cal_code)) == flags,
              f"{corner}: calibration outcome changes")


# USER ACCESSES
KINDS = ("idle", "write", "search", "both")


def random_access(generator, stored, kind):
    pool = [word for word in stored if word is not None] or [generator.getrandbits(16)]
    return {"se": int(kind in ("search", "both")), "we": int(kind in ("write", "both")),
            "waddr": generator.randrange(16),
            "wdata": generator.choice([generator.getrandbits(16), generator.choice(pool), CAL_KEY]),
            "key": generator.choice(pool) if generator.random() < 0.6 else generator.getrandbits(16)}


@cocotb.test()
@cocotb.parametrize(corner=["pass_from_5", "no_pass"])
@counted
async def user_accesses(dut, corner):
    timing, core = await start(dut, corner)
    generator = random.Random(SEED)
    reference = model.Cam()
    unwritten = list(range(16))
    remaining = 200
    seen = dict.fromkeys(("ignored", "writes", "searches", "hits", "dropped searches", "idle"), 0)
    while remaining:
        # Drive in the low phase
        # Until calibration ends every kind of access is driven, and it must be ignored. Then every
        # row is written once, some with se, so that no search meets an unwritten word.
        await FallingEdge(dut.clk)
        await Timer(2, unit="ns")
        if not (sample(dut.cal_done) or sample(dut.cal_fail)):
            access = random_access(generator, reference.words, generator.choice(KINDS))
        elif unwritten:
            access = random_access(generator, reference.words, generator.choice(("write", "both")))
            access["waddr"] = unwritten.pop(0)
        else:
            access = random_access(generator, reference.words, generator.choices(KINDS, weights=(2, 3, 3, 2))[0])
            remaining -= 1
        for name, value in access.items():
            getattr(dut, name).value = value

        # Model at the rising edge
        await RisingEdge(dut.clk)
        if reference.code is None and (sample(dut.cal_done) or sample(dut.cal_fail)):
            check_outcome(dut, corner, timing)
            reference.calibrate(timing)
        match, valid = reference.cycle(**access)
        if reference.code is None:
            seen["ignored"] += 1
        else:
            seen["writes"] += access["we"]
            seen["searches"] += valid
            seen["hits"] += valid and any(match)
            seen["dropped searches"] += access["se"] and access["we"]
            seen["idle"] += not (access["se"] or access["we"])

        await Timer(1, unit="ns")
        await ReadOnly()
        what = f"{corner} {access}"
        check(sample(dut.match_valid) == valid, f"{what}: match_valid {sample(dut.match_valid)}, model {valid}")
        if reference.code is not None:
            check(core.searched == bool(valid), f"{what}: core search {core.searched}, model {valid}")
            if valid:
                check(core.match == match, f"{what}: core match {core.match}, model {match}")
                check(core.search_code == reference.code, f"{what}: search at code {core.search_code}")
        check(core.array.words == reference.words, f"{what}: core words {core.array.words}, model {reference.words}")

    cocotb.log.info("%s: %s", corner, ", ".join(f"{count} {name}" for name, count in seen.items()))


# TRIM OVERRIDE
@cocotb.test()
@counted
async def trim_override(dut):
    corner = "pass_from_9"
    timing, core = await start(dut, corner, trim_code=3)

    # Held calibration
    # The override holds the search state, so calibration waits and every search runs at trim_code.
    for cycle in range(30):
        if cycle == 15:
            await FallingEdge(dut.clk)
            await Timer(2, unit="ns")
            dut.trim_code.value = 12
        await RisingEdge(dut.clk)
        await Timer(1, unit="ns")
        await ReadOnly()
        trim = 3 if cycle < 15 else 12
        check(sample(dut.code_i) == trim, f"code_i {sample(dut.code_i)} under the override to {trim}")
        check(not sample(dut.cal_done) and not sample(dut.cal_fail), "calibration ends under the override")
        if cycle >= 6:
            check(core.searched and core.search_code == trim, f"search at code {core.search_code} under the override")

    # Release in the low phase
    await FallingEdge(dut.clk)
    await Timer(5, unit="ns")
    dut.trim_en.value = 0
    cycles = await settle(dut, corner)
    if cycles is None:
        return
    check(cycles <= SETTLE_CYCLES, f"{corner}: settled {cycles} cycles after the override")
    await FallingEdge(dut.clk)
    await ReadOnly()
    expected = check_outcome(dut, corner, timing)

    # Override in user mode
    for code in range(16):
        await FallingEdge(dut.clk)
        await Timer(2, unit="ns")
        dut.trim_en.value = 1
        dut.trim_code.value = code
        dut.se.value = 1
        dut.key.value = CAL_KEY
        await Timer(1, unit="ns")
        check(sample(dut.code_i) == code, f"code_i {sample(dut.code_i)} under the override to {code}")
        await RisingEdge(dut.clk)
        await Timer(1, unit="ns")
        await ReadOnly()
        check(core.searched and core.search_code == code, f"user search at code {core.search_code}, override {code}")
        check(sample(dut.cal_code) == expected.code, f"cal_code {sample(dut.cal_code)} under the override")
        check(sample(dut.match_valid) == 1, "match_valid on a search under the override")
    await FallingEdge(dut.clk)
    await Timer(2, unit="ns")
    dut.trim_en.value = 0
    dut.se.value = 0
    await Timer(1, unit="ns")
    check(sample(dut.code_i) == expected.code, f"code_i {sample(dut.code_i)} after the override, held {expected.code}")


# COUNT
@cocotb.test()
async def report(dut):
    print(f"failures = {failures}", flush=True)
