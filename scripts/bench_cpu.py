#!/usr/bin/env python3
"""Print the ngspice CPU time of each bench from the logs of a sign-off run ('rusage cputime' lines)."""
import re
import sys
from collections import defaultdict
from pathlib import Path

PATTERN = re.compile(r"Total CPU time \(seconds\) = ([0-9.eE+-]+)")

root = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff")
totals, runs = defaultdict(float), defaultdict(int)
for log in root.glob("*/spec/*/**/*.log"):
    bench = log.relative_to(root).parts[2]
    for match in PATTERN.finditer(log.read_text(errors="replace")):
        totals[bench] += float(match[1])
        runs[bench] += 1
if not totals:
    print("no ngspice CPU time found under", root)
for bench in sorted(totals):
    print(f"{bench:12s} {totals[bench] / 60:8.2f} CPU-minutes over {runs[bench]} ngspice runs")
