import re

from heist_tag.measure import MeasureError

SCALE = {"": 1.0, "f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"^([0-9.]+(?:e[+-]?[0-9]+)?)([afpnum]?)f?$", re.I)


def farads(text):
    match = VALUE.match(text)
    if not match:
        raise MeasureError(f"capacitor value {text!r} is not a number")
    return float(match[1]) * SCALE[match[2].lower()]


def subckt_lines(text, name):
    lines, inside, found = [], False, False
    for line in text.splitlines():
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt" and words[1:2] == [name]:
            inside, found = True, True
        elif inside and words and words[0].lower() == ".ends":
            inside = False
        elif inside:
            lines.append(words)
    if not found:
        raise MeasureError(f"the netlist has no .subckt {name}")
    return lines


def wiring_ff(text, subckt, net):
    """Sum of the capacitors that touch net inside subckt, in fF; a net with none is an error, since an
    extracted wire always has some."""
    total, count = 0.0, 0
    for words in subckt_lines(text, subckt):
        if not words or words[0][0].lower() != "c":
            continue
        if len(words) < 4:
            raise MeasureError(f"capacitor line {' '.join(words)!r} has no value")
        if net in words[1:3]:
            total += farads(words[3])
            count += 1
    if count == 0:
        raise MeasureError(f"no capacitor touches {net} in {subckt}")
    return total * 1e15
