import json
import math
import subprocess
from pathlib import Path

import numpy as np

UNSURE_FRACTION = 0.1       # a level within 10 % of VDD of mid-rail is neither 0 nor 1

# Sign-off simulates a kit cell as drawn only where its block is not a listed cell, so the blocks built
# of kit cells reach a command bench's decks through these includes, not through $SIGNOFF_NETLIST.
PERIPHERY_NETLISTS = tuple(Path(__file__).resolve().parent.parent / "netlist" / f"{block}.sp"
                           for block in ("ht_timing", "ht_sldrv", "ht_wrdrv", "ht_dline"))


class MeasureError(Exception):
    pass


# NGSPICE
def periphery_includes():
    """The include lines of the periphery blocks, which must all be there."""
    missing = [str(path) for path in PERIPHERY_NETLISTS if not path.is_file()]
    if missing:
        raise MeasureError("missing periphery netlists: " + ", ".join(missing))
    return [f".include {path}" for path in PERIPHERY_NETLISTS]


def run_deck(folder, name, text):
    """Write a deck, run ngspice in batch mode beside it and return its log. A non-zero exit or an error
    line in the log fails."""
    folder = Path(folder)
    path, log_path = folder / f"{name}.sp", folder / f"{name}.log"
    path.write_text(text)
    with open(log_path, "w") as log:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    log_text = log_path.read_text(errors="replace")
    if done.returncode != 0 or any(line.lstrip().lower().startswith("error") for line in log_text.splitlines()):
        raise MeasureError(f"ngspice failed on {path}, see {log_path.name}")
    return log_text


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by lower-case name; a node
    voltage v(n) is named n, and a current keeps its i(...)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no waveform")
    names = [name.lower()[2:-1] if name.lower().startswith("v(") and name.endswith(")") else name.lower()
             for name in lines[0]]
    if names[0] != "time":
        raise MeasureError(f"{path} has no header naming time and the vectors (set wr_vecnames and wr_singlescale)")
    try:
        rows = np.array([[float(value) for value in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: a value is not a number ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasureError(f"{path}: rows do not match the {len(names)} named columns")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: a value is not finite")
    if np.any(np.diff(rows[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {name: rows[:, index] for index, name in enumerate(names)}


def column(table, name):
    try:
        return table[name.lower()]
    except KeyError:
        raise MeasureError(f"the waveform has no column {name}") from None


def level_at(table, name, time):
    return float(np.interp(time, column(table, "time"), column(table, name)))


def logic_at(table, name, time, vdd):
    """0 or 1, or None where the level is too close to mid-rail to be either."""
    volts = level_at(table, name, time)
    if abs(volts - vdd / 2) < UNSURE_FRACTION * vdd:
        return None
    return int(volts > vdd / 2)


def crossing(table, name, level, start, stop, rising):
    """The first time in [start, stop] at which the signal crosses level in the given direction."""
    time, values = column(table, "time"), column(table, name)
    inside = np.nonzero((time >= start) & (time <= stop))[0]
    for index in inside[:-1]:
        before, after = values[index], values[index + 1]
        if (before < level <= after) if rising else (before > level >= after):
            share = (level - before) / (after - before)
            return float(time[index] + share * (time[index + 1] - time[index]))
    return None


def pattern_errors(table, record, vdd):
    """Wrong match outputs and match_valid levels over the expected cycles, with the list of misses."""
    period, first = record["period_ns"] * 1e-9, record["first_edge_ns"] * 1e-9
    sample = record["sample_ns"] * 1e-9
    misses = []
    start = first + record["user_start"] * period + sample
    if logic_at(table, "cal_done", start, vdd) != 1:
        misses.append("calibration not done when the user pattern starts")
    if logic_at(table, "cal_fail", start, vdd) != 0:
        misses.append("cal_fail set when the user pattern starts")
    for row in record["expected"]:
        when = first + row["cycle"] * period + sample
        for word, wanted in enumerate(row["match"]):
            if logic_at(table, f"match{word}", when, vdd) != wanted:
                misses.append(f"cycle {row['cycle']} ({row['note']}): match{word} should be {wanted}")
        if logic_at(table, "match_valid", when, vdd) != row["match_valid"]:
            misses.append(f"cycle {row['cycle']} ({row['note']}): match_valid should be {row['match_valid']}")
    return misses


def output_delay(table, record, cycle, word, rising, vdd):
    """Time from the clk pin rising in a cycle to a match output's edge in its high phase, each at VDD/2."""
    edge = edge_time(record, cycle)
    clock = crossing(table, "clk", vdd / 2, edge - 1e-9, edge + 2e-9, rising=True)
    if clock is None:
        raise MeasureError(f"no rising clk edge near cycle {cycle}")
    output = crossing(table, f"match{word}", vdd / 2, clock, edge + record["period_ns"] * 0.5e-9, rising)
    if output is None:
        raise MeasureError(f"match{word} does not {'rise' if rising else 'fall'} in the high phase of cycle {cycle}")
    return output - clock


def search_time(table, record, vdd):
    """Worst time from the clk pin rising to a far-end miss's match output falling."""
    delays = [output_delay(table, record, cycle, word, False, vdd) for cycle, word in record["far_end_misses"]]
    if not delays:
        raise MeasureError("the pattern names no far-end miss")
    return max(delays)


EDGES = {"rise": True, "fall": False}


def timed_delays(table, record, vdd):
    """Clock-to-output time of every output that the record lists for a timed cycle, by (cycle, word, edge)."""
    outputs = record.get("timed_outputs")
    if not outputs:
        raise MeasureError("the record names no timed output")
    delays = {}
    for output in outputs:
        try:
            cycle, word, edge = int(output["cycle"]), int(output["word"]), output["edge"]
        except (KeyError, TypeError, ValueError):
            raise MeasureError(f"a timed output is not a cycle, word and edge: {output}") from None
        if edge not in EDGES:
            raise MeasureError(f"a timed output has the edge {edge!r}, not rise or fall")
        delays[(cycle, word, edge)] = output_delay(table, record, cycle, word, EDGES[edge], vdd)
    return delays


def latest_output(table, record, vdd):
    """Search time: the latest output of the timed cycles, either edge, from the clk pin at VDD/2."""
    return max(timed_delays(table, record, vdd).values())


def held_code(table, record, vdd):
    period, first = record["period_ns"] * 1e-9, record["first_edge_ns"] * 1e-9
    when = first + record["user_start"] * period + record["sample_ns"] * 1e-9
    bits = [logic_at(table, f"cal_code{bit}", when, vdd) for bit in range(4)]
    if None in bits:
        raise MeasureError("cal_code is not at a logic level")
    return sum(bit << index for index, bit in enumerate(bits))


def load_record(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path} is not JSON ({error})") from None


def finite(value):
    return value is not None and math.isfinite(value)


def edge_time(record, cycle):
    return (record["first_edge_ns"] + cycle * record["period_ns"]) * 1e-9


def sweep_code(passes):
    """The first passing code plus the guard step, or None where no code passes with a step to spare."""
    first = next((code for code, passed in enumerate(passes) if passed), None)
    if first is None or first >= 15:
        return None
    return first + 1


def window_sweep(table, record, vdd):
    """(code, passed) for each cycle of the sweep window: the code read off the core's code inputs, and
    whether replica A read a miss and replica B a match."""
    if record["sweep_codes"] < 1:
        raise MeasureError("the record names no cycle in the sweep window")
    results = []
    for cycle in range(record["sweep_first"], record["sweep_first"] + record["sweep_codes"]):
        when = edge_time(record, cycle) + record["sample_ns"] * 1e-9
        bits = [logic_at(table, f"code{bit}_i", when, vdd) for bit in range(4)]
        if None in bits:
            raise MeasureError(f"the code inputs are not at a logic level in cycle {cycle}")
        replica_a, replica_b = logic_at(table, "rep_o0", when, vdd), logic_at(table, "rep_o1", when, vdd)
        results.append((sum(bit << index for index, bit in enumerate(bits)), replica_a == 0 and replica_b == 1))
    codes = [code for code, _ in results]
    if codes != list(range(codes[0], codes[0] + len(codes))):
        raise MeasureError(f"the sweep window's codes {codes} do not rise one a cycle")
    return results


def window_code(window, last_code=14):
    """The sweep's code (first pass plus the guard step) from a window of consecutive codes, as (code,
    bound). bound is 'exact'; 'at most' where the window's first code above 0 already passes; 'at least'
    where no code of the window passes and codes up to last_code were left out; and code is None where
    no code up to last_code passes."""
    start = window[0][0]
    swept = sweep_code([False] * start + [passed for _, passed in window])
    if swept is None:
        top = window[-1][0]
        return (None, "exact") if top >= last_code else (top + 2, "at least")
    if swept == start + 1 and start > 0:
        return swept, "at most"
    return swept, "exact"


def first_passing_code(window):
    """The first passing code of a sweep window. It is decided where it is code 0, or where the code
    below it failed inside the window."""
    for index, (code, passed) in enumerate(window):
        if passed:
            if index == 0 and code > 0:
                raise MeasureError(f"code {code} opens the window and passes, so the first passing code is undecided")
            return code
    raise MeasureError("no code of the window passes")


def code_error(held, swept, bound):
    """The distance from the held code to the sweep's, or its lower bound where the sweep's code is a
    bound; a bound that leaves an error of 0 or 1 open is not a figure."""
    if bound == "exact":
        return abs(held - swept)
    error = held - swept if bound == "at most" else swept - held
    if error < 2:
        raise MeasureError(f"a sweep code {bound} {swept} leaves the error from held code {held} undecided")
    return error


def settling_cycles(table, record, release_cycle, vdd):
    """Rising clk edges from the release of reset to the rise of cal_done."""
    release = edge_time(record, release_cycle - 1) + record["input_delay_ns"] * 1e-9
    done = crossing(table, "cal_done", vdd / 2, release, column(table, "time")[-1], rising=True)
    if done is None:
        raise MeasureError("cal_done never rises after the second reset")
    edges, start = 0, release
    while (edge := crossing(table, "clk", vdd / 2, start, done, rising=True)) is not None:
        edges += 1
        start = edge + 1e-12
    return edges


def tag_errors(table, record, first_cycle, last_cycle, vdd):
    """Search cycles in which the code latched at the delay line differs from the code the logic tags."""
    errors = 0
    for cycle in range(first_cycle, last_cycle + 1):
        when = edge_time(record, cycle) + 5e-9
        tagged = [logic_at(table, f"code{bit}_i", when, vdd) for bit in range(4)]
        latched = [logic_at(table, f"xcore.xdl.code{bit}", when, vdd) for bit in range(4)]
        errors += tagged != latched or None in tagged
    return errors


def level_at_strobe(table, record, cycle, node, vdd, strobe_node="xcore.stb"):
    """A node's level over VDD at the rise of the array strobe in a given cycle."""
    edge = edge_time(record, cycle)
    strobe = crossing(table, strobe_node, vdd / 2, edge, edge + record["period_ns"] * 0.5e-9, rising=True)
    if strobe is None:
        raise MeasureError(f"no strobe in cycle {cycle}")
    return level_at(table, node, strobe) / vdd


def delivered_charge(table, name, start, stop):
    """Charge a supply source delivers over [start, stop]; ngspice counts a source's current into its
    positive terminal, so a supplying source reads negative."""
    time, current = column(table, "time"), column(table, name)
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"the window {start:.3e} to {stop:.3e} s lies outside the waveform")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, current)
    return -float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2)


def cycle_charge(table, record, cycle):
    """VPRE charge over one cycle, from its rising edge to the next."""
    start = edge_time(record, cycle)
    return delivered_charge(table, "i(vpre)", start, start + record["period_ns"] * 1e-9)


def refill_ratio(table, record, cm_farad, vdd):
    """VPRE charge over the cycle whose word misses in both segments, less that over the cycle in which
    it matches, over Cm VDD."""
    if not cm_farad > 0:
        raise MeasureError("Cm must be positive")
    miss, match = cycle_charge(table, record, record["miss_cycle"]), cycle_charge(table, record, record["match_cycle"])
    return (miss - match) / (cm_farad * vdd)


def own_refill_ratio(table, record, cm_farad, vdd):
    """The refill ratio less the same difference over the reference pair, in which the key changes as
    between the miss and the match while the word misses in both segments in both cycles, so that what
    the other words' lines and the search lines add to the difference cancels."""
    try:
        reference = (cycle_charge(table, record, record["reference_miss_cycle"])
                     - cycle_charge(table, record, record["reference_match_cycle"]))
    except KeyError as error:
        raise MeasureError(f"the record names no {error.args[0]}") from None
    # refill_ratio comes first, so a bad Cm is refused before the division
    return refill_ratio(table, record, cm_farad, vdd) - reference / (cm_farad * vdd)


def printed_value(log_path, name):
    """The last 'name = number' that ngspice printed in a log."""
    path = Path(log_path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    found = None
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) >= 3 and words[0].lower() == name.lower() and words[1] == "=":
            try:
                found = float(words[2])
            except ValueError:
                raise MeasureError(f"{path}: {name} is not a number: {words[2]}") from None
    if found is None or not math.isfinite(found):
        raise MeasureError(f"{path} prints no {name}")
    return found


def delay(table, trigger, target, vdd, start, stop, trigger_rising=True, target_rising=True,
          trigger_level=0.5, target_level=0.5):
    """Time from the trigger's first crossing in [start, stop] to the target's first crossing after it,
    with levels as fractions of VDD."""
    begin = crossing(table, trigger, trigger_level * vdd, start, stop, trigger_rising)
    if begin is None:
        raise MeasureError(f"{trigger} does not {'rise' if trigger_rising else 'fall'} through "
                           f"{trigger_level:g} VDD between {start:.4e} and {stop:.4e} s")
    end = crossing(table, target, target_level * vdd, begin, stop, target_rising)
    if end is None:
        raise MeasureError(f"{target} does not {'rise' if target_rising else 'fall'} through "
                           f"{target_level:g} VDD after {trigger} by {stop:.4e} s")
    return end - begin


# LATCH SETUP
LATCHES = ("array", "replica")


def setup_value(value, name="setup time"):
    """A setup time in ps. It may be negative where the latch reads a miss whose FML passes 0.2 VDD
    after the strobe's midpoint."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasureError(f"the {name} is not a finite number of ps: {value!r}")
    return float(value)


def setup_figures(found):
    """The setup times of the array and replica latches, checked."""
    if not isinstance(found, dict):
        raise MeasureError(f"the latch setup measurement gave {found!r}, not a setup time for each latch")
    missing = [latch for latch in LATCHES if latch not in found]
    if missing:
        raise MeasureError("the latch setup measurement gave no " + " or ".join(missing) + " setup time")
    return {latch: setup_value(found[latch], f"{latch} latch's setup time") for latch in LATCHES}


def latch_setup_ps(folder, header, netlist, vdd):
    """Setup times of the array and replica latches at a corner and condition, in ps, from the strobe
    sweep of blk_fml. The measurement imports this module, so it is imported here rather than at the
    top."""
    try:
        from heist_tag import latch_setup
    except ImportError as error:
        raise MeasureError(f"the latch setup measurement cannot be loaded: {error}") from error
    Path(folder).mkdir(parents=True, exist_ok=True)
    return setup_figures(latch_setup.setup_ps(Path(folder), str(header), str(netlist), vdd))
