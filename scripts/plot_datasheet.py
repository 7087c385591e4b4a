#!/usr/bin/env python3
import csv
import re
import sys
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]
CODES = 16


class PlotError(ValueError):
    pass


def delay_table(text):
    """The 16 code delays (s) of the delay-line bench's 'print delay' table."""
    rows = re.findall(r"(?m)^(\d+)\t\S+\t([0-9.eE+-]+)\s*$", text)
    delays = {int(index): float(value) for index, value in rows if int(index) < CODES}
    if sorted(delays) != list(range(CODES)):
        raise PlotError(f"the delay table holds codes {sorted(delays)}, not 0 to {CODES - 1}")
    return [delays[code] for code in range(CODES)]


def row_values(values_csv, row):
    """Value of one specification row at each corner, from a run's spec/values.csv."""
    with open(values_csv, newline="") as handle:
        found = {line["where"]: float(line["value"]) for line in csv.DictReader(handle) if line["row"] == row}
    if not found:
        raise PlotError(f"{values_csv} has no row {row}")
    return found


def printed(text, name):
    values = re.findall(rf"(?m)^{re.escape(name)} = ([0-9.eE+-]+)\s*$", text)
    if len(values) != 1:
        raise PlotError(f"{len(values)} lines print {name}, where one is expected")
    return float(values[0])


EXTREMES = [(1.62, -20.0), (1.62, 85.0), (1.98, -20.0), (1.98, 85.0)]


def extreme_search_times(text):
    """The cross bench's search time (ns) at each supply and temperature extreme, at its own code."""
    lines = re.findall(r"(?m)^search time at ([0-9.]+) V, (-?[0-9.]+) C, own code \d+: (.*)$", text)
    times = {}
    for vdd, temp, value in lines:
        match = re.fullmatch(r"([0-9.]+) ns", value.strip())
        if not match:
            raise PlotError(f"no search time at {vdd} V, {temp} C ({value.strip()})")
        times[float(vdd), float(temp)] = float(match[1])
    if sorted(times) != sorted(EXTREMES) or len(lines) != len(EXTREMES):
        raise PlotError(f"search times at {sorted(times)}, where the four extremes are expected")
    return times


def main():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    run, out = Path(sys.argv[1]), Path(sys.argv[2])
    out.mkdir(parents=True, exist_ok=True)
    style = {"figsize": (5.0, 3.2), "dpi": 100}

    # DELAY LINE
    figure, axes = plt.subplots(**style)
    for corner in CORNERS:
        delays = delay_table((run / "spec" / "blk_dline" / corner / "run.log").read_text(errors="replace"))
        axes.plot(range(CODES), [1e9 * delay for delay in delays], marker="o", markersize=3, label=corner)
    axes.set_xlabel("code")
    axes.set_ylabel("START to STBR (ns)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "dline_delay.png")

    # SEARCH TIME
    search = row_values(run / "spec" / "values.csv", "search_time")
    figure, axes = plt.subplots(**style)
    axes.bar(CORNERS, [search[corner] for corner in CORNERS], color="tab:blue")
    axes.axhline(5.0, color="tab:red", linestyle="--", linewidth=1, label="limit")
    axes.set_ylabel("clk to match (ns)")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "search_time.png")

    # SEARCH TIME AGAINST SUPPLY AND TEMPERATURE
    figure, axes = plt.subplots(**style)
    labels = [f"{vdd:g} V\n{temp:g} C" for vdd, temp in EXTREMES]
    for corner in CORNERS:
        times = extreme_search_times((run / "spec" / "cross" / corner / "command.log").read_text(errors="replace"))
        axes.plot(labels, [times[extreme] for extreme in EXTREMES], marker="o", markersize=3, label=corner[:2])
    axes.set_ylabel("clk to match, reduced deck (ns)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "search_supply_temp.png")

    # YIELD MARGIN
    logs = sorted((run / "spec" / "yield").glob("ss_cold_sample_*/command.log"))
    if not logs:
        raise PlotError("no yield sample logs")
    figure, axes = plt.subplots(**style)
    for segment, color in ((0, "tab:green"), (1, "tab:purple")):
        margins = [printed(log.read_text(errors="replace"), f"margin{segment}_ps") for log in logs]
        axes.hist(margins, bins=12, color=color, alpha=0.6, label=f"segment {segment}")
    axes.legend(fontsize=7)
    axes.axvline(0.0, color="tab:red", linestyle="--", linewidth=1)
    axes.set_xlabel("latch decision after FML at 0.2 VDD (ps), ss_cold")
    axes.set_ylabel("samples")
    figure.tight_layout()
    figure.savefig(out / "yield_margin.png")


if __name__ == "__main__":
    try:
        main()
    except (PlotError, OSError) as error:
        sys.exit(f"plot_datasheet: {error}")
