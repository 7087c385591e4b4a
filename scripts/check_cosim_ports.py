#!/usr/bin/env python3
"""Fail unless vlnggen mapped the wrapper's ports in the order that the benches' bridge lists assume."""
import re
import sys
from pathlib import Path

WANTED_INPUTS = ["in_a", "in_b"]
WANTED_OUTPUTS = ["out_a", "out_b", "out_c"]


def ports(path):
    names = re.findall(r"VL_DATA\(\s*\d*\s*,\s*(\w+)\s*,\s*23\s*,\s*0\s*\)", path.read_text())
    if not names:
        sys.exit(f"{path}: no 24-bit port found")
    return names


folder = Path(sys.argv[1])
for name, wanted in (("inputs.h", WANTED_INPUTS), ("outputs.h", WANTED_OUTPUTS)):
    found = ports(folder / name)
    if found != wanted:
        sys.exit(f"{folder / name}: ports {found}, the benches expect {wanted}")
print("cosim ports in the expected order")
