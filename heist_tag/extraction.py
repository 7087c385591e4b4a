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
    wiring = net_wiring(text, subckt)
    if net not in wiring:
        raise MeasureError(f"no capacitor touches {net} in {subckt}")
    return wiring[net]


def net_wiring(text, subckt):
    """Wiring of every net inside subckt in fF, each capacitor counted at both of its terminals."""
    wiring = {}
    for words in subckt_lines(text, subckt):
        if not words or words[0][0].lower() != "c":
            continue
        if len(words) < 4:
            raise MeasureError(f"capacitor line {' '.join(words)!r} has no value")
        value = farads(words[3]) * 1e15
        for net in set(words[1:3]):
            wiring[net] = wiring.get(net, 0.0) + value
    return wiring


ROW_NETS = {"mml": "mml_{}", "sml0": "sml0_{}", "sml1": "sml1_{}", "fml": "FML{}"}


def array_loads(text, words=16):
    """The extracted wiring that the reduced decks hang on their rows and columns, in fF. The critical
    row takes the largest of the words' own nets, and the replicas the nets of rows 16 and 17."""
    wiring = net_wiring(text, "ht_array")

    def net(name):
        if name not in wiring:
            raise MeasureError(f"no capacitor touches {name} in ht_array")
        return wiring[name]

    rows = {"crit": {kind: max(net(name.format(row)) for row in range(words)) for kind, name in ROW_NETS.items()},
            "repa": {kind: net(name.format(words)) for kind, name in ROW_NETS.items()},
            "repb": {kind: net(name.format(words + 1)) for kind, name in ROW_NETS.items()}}
    for row in range(words):
        rows[f"o{row}"] = {kind: net(name.format(row)) for kind, name in ROW_NETS.items()}
    columns = {f"{line}{bit}": net(f"{line.upper()}{bit}") for line in ("sl", "slb") for bit in range(16)}
    return rows, columns
