#!/usr/bin/env python3
"""Print the ngspice CPU time of each bench from the logs of a sign-off run.

ngspice prints 'Total analysis time (seconds) = X' for 'rusage time' and at the end of a batch run;
the figure is the process's CPU time (getrusage). A log's largest figure is its run's total.
Exits 1 when no log under the folder holds the line, since R11 asks for the figure of every bench."""
import re
import sys
from collections import defaultdict
from pathlib import Path

PATTERN = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$", re.M)


def cpu_by_bench(root):
    totals, runs = defaultdict(float), defaultdict(int)
    for log in sorted(root.glob("*/spec/*/**/*.log")):
        found = [float(match[1]) for match in PATTERN.finditer(log.read_text(errors="replace"))]
        if found:
            bench = log.relative_to(root).parts[2]
            totals[bench] += max(found)
            runs[bench] += 1
    return totals, runs


def main():
    root = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff")
    totals, runs = cpu_by_bench(root)
    if not totals:
        sys.exit(f"no ngspice CPU time found under {root}")
    for bench in sorted(totals):
        print(f"{bench:12s} {totals[bench] / 60:8.2f} CPU-minutes over {runs[bench]} ngspice runs")
    print(f"{'all':12s} {sum(totals.values()) / 60:8.2f} CPU-minutes")


if __name__ == "__main__":
    main()
