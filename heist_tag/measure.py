"""Measurements on the whole-circuit waveforms that ngspice writes with wrdata."""
import json
import math
from pathlib import Path

import numpy as np

UNSURE_FRACTION = 0.1       # a level within 10 % of VDD of mid-rail is neither 0 nor 1


class MeasureError(Exception):
    pass


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no waveform")
    names = [name.lower() for name in lines[0]]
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


def search_time(table, record, vdd):
    """Worst time from the clk pin rising to a far-end miss's match output falling, each at VDD/2."""
    period, first = record["period_ns"] * 1e-9, record["first_edge_ns"] * 1e-9
    worst = None
    for cycle, word in record["far_end_misses"]:
        edge = first + cycle * period
        clock = crossing(table, "clk", vdd / 2, edge - 1e-9, edge + 2e-9, rising=True)
        if clock is None:
            raise MeasureError(f"no rising clk edge near cycle {cycle}")
        output = crossing(table, f"match{word}", vdd / 2, clock, edge + period / 2, rising=False)
        if output is None:
            raise MeasureError(f"match{word} does not fall in the high phase of cycle {cycle}")
        worst = max(worst or 0.0, output - clock)
    if worst is None:
        raise MeasureError("the pattern names no far-end miss")
    return worst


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
