import fcntl
import functools
import hashlib
import json
import os
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from heist_tag import extraction, measure, pattern  # noqa: E402

KEY = pattern.CAL_KEY
PERIOD_NS, FIRST_NS = pattern.PERIOD_NS, pattern.FIRST_EDGE_NS
RECORD = {"period_ns": PERIOD_NS, "first_edge_ns": FIRST_NS, "sample_ns": pattern.SAMPLE_NS}
ROWS = {"crit": KEY ^ 1, "repa": KEY ^ 1, "repb": KEY}
OTHER_ROWS = 15
SL_GATE_FF = 0.75           # one compare gate with its overlaps, for the 15 rows left out
STROBE_WIRE_FF = 8.0        # periphery wire along the 16 sense latches, not extracted
LOAD_COLUMNS = (0, 15)      # the far ends of the two segments, where the judged misses are
CODES = 16
FIRST_WIDTH = 8             # the first probe splits the 16 codes in half
PROBES = FIRST_WIDTH.bit_length()
SAVED = ["clk", "stb", "rep_a", "rep_b", "fml_crit", "match_crit"] + [f"xdl.code{bit}" for bit in range(4)]

# SAMPLE SEARCHES
# The critical row holds the key with bit 0 inverted. Each miss is preceded by a match, so the latched
# output toggles. Bit 0 is the far end of segment 0 and bit 15 that of segment 1.
MISS0, MISS1 = KEY, KEY ^ 0x8001
SAMPLE_KEYS = [KEY ^ 1, MISS0, KEY ^ 1, MISS1]
JUDGED = {"miss0": 1, "match": 2, "miss1": 3}
LATCHED = {"miss0": 0, "match": 1, "miss1": 0}


def pwl(levels, volts="vdd"):
    """A PWL source that takes levels[k] (0 or 1) for cycle k, changing in the low phase before it."""
    points = [f"0 {{{levels[0]}*{volts}}}"]
    for cycle in range(1, len(levels)):
        if levels[cycle] != levels[cycle - 1]:
            change = FIRST_NS + (cycle - 1) * PERIOD_NS + pattern.INPUT_DELAY_NS
            points += [f"{change:g}n {{{levels[cycle - 1]}*{volts}}}", f"{change + 0.1:g}n {{{levels[cycle]}*{volts}}}"]
    return "pwl(" + " ".join(points) + ")"


def sample_time(cycle):
    """Where the latched outputs of a cycle are read, in seconds."""
    return measure.edge_time(RECORD, cycle) + RECORD["sample_ns"] * 1e-9


@functools.lru_cache(maxsize=4)
def array_loads(netlist):
    return extraction.array_loads(Path(netlist).read_text(errors="replace"))


def other_bit(row, bit):
    """The other words hold every pair of levels in the two load columns."""
    return row >> LOAD_COLUMNS.index(bit) & 1


def deck(header, netlist, keys, code, nominal, control):
    rows, columns = array_loads(netlist)
    lines = [f"* yield run {'nominal' if nominal else 'sample'}", f".include {header}"]
    if nominal:
        lines.append(".param MC_MM_SWITCH=0")
    lines += [f".include {netlist}", *measure.periphery_includes(), "vdd vpwr 0 {vdd}", "vpre vpre 0 {vdd}",
              "vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)",
              "xbclk clk_src 0 0 vpwr vpwr clk sky130_fd_sc_hd__clkbuf_4",
              "vse se_src 0 {vdd}", "xbse se_src 0 0 vpwr vpwr se sky130_fd_sc_hd__buf_2",
              "xbwe 0 0 0 vpwr vpwr we sky130_fd_sc_hd__buf_2",
              "xtim clk se we latg latw eval pre_n smlrst wlen start vpwr 0 ht_timing"]

    # SEARCH-LINE DRIVERS
    # The other words sit on the load columns as real cells, and elsewhere as gate capacitance.
    for bit in range(16):
        gates = 0 if bit in LOAD_COLUMNS else OTHER_ROWS * SL_GATE_FF
        levels = [key >> bit & 1 for key in keys]
        lines += [f"vkey{bit} key_src{bit} 0 {pwl(levels)}",
                  f"xbkey{bit} key_src{bit} 0 0 vpwr vpwr key{bit} sky130_fd_sc_hd__buf_2",
                  f"xsl{bit} key{bit} latg eval sl{bit} slb{bit} vpwr 0 ht_sldrv",
                  f"csl{bit} sl{bit} 0 {columns[f'sl{bit}'] + gates:g}f",
                  f"cslb{bit} slb{bit} 0 {columns[f'slb{bit}'] + gates:g}f"]

    # DELAY LINE
    # The code sources are plain DC, so that the search can alter them between cycles.
    for bit in range(4):
        lines += [f"vcode{bit} code_src{bit} 0 dc {{{code >> bit & 1}*vdd}}",
                  f"xbcode{bit} code_src{bit} 0 0 vpwr vpwr code{bit} sky130_fd_sc_hd__buf_2"]
    lines.append("xdl start code0 code1 code2 code3 latg stb stbr vpwr 0 ht_dline")
    lines.append(f"cstb stb 0 {STROBE_WIRE_FF:g}f")

    # ROWS
    # The critical row and replica A store the key with bit 0, the far end of segment 0, inverted.
    ics = []
    for row, data in ROWS.items():
        for bit in range(16):
            sml = f"sml0_{row}" if bit < 8 else f"sml1_{row}"
            lines.append(f"xc_{row}_{bit} 0 0 0 sl{bit} slb{bit} mml_{row} {sml} vpwr 0 ht_cell")
            high = data >> bit & 1
            ics.append(f"v(xc_{row}_{bit}.q)={{{high}*vdd}} v(xc_{row}_{bit}.qb)={{{1 - high}*vdd}}")
        lines.append(f"xsp_{row} mml_{row} sml0_{row} sml1_{row} fml_{row} pre_n smlrst vpre vpwr 0 ht_spine")
        lines += wires(row, rows[row])
    lines += ["xfml_crit fml_crit stb match_crit pre_n vpwr 0 ht_fml",
              "xfml_repa fml_repa stbr rep_a pre_n vpwr 0 ht_fml",
              "xfml_repb fml_repb stbr rep_b pre_n vpwr 0 ht_fml",
              "cload match_crit 0 20f", "crepa rep_a 0 2f", "crepb rep_b 0 2f"]

    # OTHER WORDS
    # Each keeps its own spine, wiring and sense latch, with cells in the load columns only.
    for other in range(OTHER_ROWS):
        row = f"o{other}"
        for bit in LOAD_COLUMNS:
            sml = f"sml0_{row}" if bit < 8 else f"sml1_{row}"
            lines.append(f"xc_{row}_{bit} 0 0 0 sl{bit} slb{bit} mml_{row} {sml} vpwr 0 ht_cell")
            high = other_bit(other, bit)
            ics.append(f"v(xc_{row}_{bit}.q)={{{high}*vdd}} v(xc_{row}_{bit}.qb)={{{1 - high}*vdd}}")
        lines += [f"xsp_{row} mml_{row} sml0_{row} sml1_{row} fml_{row} pre_n smlrst vpre vpwr 0 ht_spine",
                  f"xfml_{row} fml_{row} stb match_{row} pre_n vpwr 0 ht_fml", f"cload_{row} match_{row} 0 20f"]
        lines += wires(row, rows[row])
    for start in range(0, len(ics), 8):
        lines.append(".ic " + " ".join(ics[start:start + 8]))

    lines += [".save " + " ".join(f"v({name})" for name in SAVED), ".options klu bypass=1", ".control"]
    lines += control
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def wires(row, loads):
    return [f"cw_{kind}_{row} {kind}_{row} 0 {loads[kind]:.3f}f" for kind in ("mml", "sml0", "sml1", "fml")]


def fixed_control(cycles, output):
    stop = FIRST_NS + cycles * PERIOD_NS
    return [f"tran 20p {stop:g}n 0 1n", "set wr_singlescale", "set wr_vecnames",
            f"wrdata {output} " + " ".join(f"v({name})" for name in SAVED), "rusage time"]


def change_time(cycle):
    """Where the inputs change after a cycle, in its low phase, in seconds."""
    return measure.edge_time(RECORD, cycle) + pattern.INPUT_DELAY_NS * 1e-9


def search_control(vdd, output):
    """The logic's search as a .control loop. The run pauses where the inputs change after each probe,
    reads the replica outputs that the latches still hold there, and alters the code for the next probe."""
    lines = ["let base = 0", f"let width = {FIRST_WIDTH}", f"let probe = {FIRST_WIDTH - 1}", "let probed = 0",
             f"stop when time > {change_time(0):.6e}",
             f"tran 20p {change_time(PROBES - 1) * 1e9 + 1:g}n 0 1n",
             f"while probed < {PROBES}",
             "let last = length(time) - 1",
             f"let passed = (v(rep_a)[last] lt {0.4 * vdd:.6g}) * (v(rep_b)[last] gt {0.6 * vdd:.6g})",
             "if passed eq 0",
             "let base = probe + 1",
             "end",
             "let width = floor(width / 2)",
             "let probe = base + width - 1",
             "let probed = probed + 1",
             f"if probed < {PROBES}"]
    for bit in range(4):
        lines += [f"let level = {vdd:.6g} * (floor(probe / {1 << bit}) - 2 * floor(probe / {2 << bit}))",
                  f"alter vcode{bit} dc = $&level"]
    lines += ["delete all",
              f"let when = {change_time(0):.6e} + probed * {PERIOD_NS * 1e-9:.6e}",
              "stop when time > $&when",
              "resume",
              "end",
              "end",
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata {output} " + " ".join(f"v({name})" for name in SAVED), "rusage time"]
    return lines


def first_pass(searched):
    """The first passing code that a successive-approximation search settles on, from its probes as
    (code, passed) in the order run. The probes must be exactly those the logic would choose."""
    base, width = 0, FIRST_WIDTH
    for index, (code, passed) in enumerate(searched):
        if width == 0 or code != base + width - 1:
            raise measure.MeasureError(f"probe {index} ran code {code}, where the search asks for "
                                       f"{base + width - 1 if width else 'none'}")
        if not passed:
            base = code + 1
        width //= 2
    if width:
        raise measure.MeasureError(f"the search stopped after {len(searched)} probes")
    return base


def held_code(first):
    """The first passing code plus the guard step, or None where no code is left to spare."""
    return first + 1 if first < CODES - 1 else None


def replicas_pass(table, cycle, vdd):
    when = sample_time(cycle)
    return measure.logic_at(table, "rep_a", when, vdd) == 0 and measure.logic_at(table, "rep_b", when, vdd) == 1


def code_in_use(table, cycle, vdd):
    """The code held by the delay line's latches in the high phase of a cycle."""
    bits = [measure.logic_at(table, f"xdl.code{bit}", sample_time(cycle), vdd) for bit in range(4)]
    if None in bits:
        raise measure.MeasureError(f"the latched code is not at a logic level in cycle {cycle}")
    return sum(bit << index for index, bit in enumerate(bits))


def searched_codes(table, vdd):
    return [(code_in_use(table, cycle, vdd), replicas_pass(table, cycle, vdd)) for cycle in range(PROBES)]


def run(folder, name, text):
    measure.run_deck(folder, name, text)
    return measure.read_table(folder / f"{name}.txt")


def nominal_search(folder, header, netlist, vdd, name="nominal"):
    """The logic's search of the replicas with mismatch off, as (code, passed) for each probe in the
    order run."""
    control = search_control(vdd, f"{name}.txt")
    table = run(folder, name, deck(header, netlist, [KEY] * PROBES, FIRST_WIDTH - 1, True, control))
    return searched_codes(table, vdd)


def sweep_passes(searched):
    """For each code, whether it passed, or None where the search did not run it."""
    passes = [None] * CODES
    for code, passed in searched:
        passes[code] = passed
    return passes


def nominal_code(folder, header, netlist, vdd, name="nominal"):
    """The code the logic would hold after its search with mismatch off, and for each code whether it
    passed."""
    searched = nominal_search(folder, header, netlist, vdd, name)
    return held_code(first_pass(searched)), sweep_passes(searched)


def corner_lines(header):
    """The corner's header without its title and seed lines, which differ between samples only."""
    return "\n".join(line for line in Path(header).read_text().splitlines()
                     if not line.startswith("*") and not line.lower().replace(" ", "").startswith(".optionseed"))


def digest(parts):
    hashed = hashlib.sha256()
    for part in parts:
        hashed.update(part.encode() + b"\0")
    return hashed.hexdigest()[:16]


def nominal_key(header, netlist, vdd):
    """What the nominal search depends on: the corner's header (mismatch is off in the deck), the netlist
    and the deck itself."""
    text = deck(header, netlist, [KEY] * PROBES, FIRST_WIDTH - 1, True, search_control(vdd, "nominal.txt"))
    text = text.replace(str(header), "HEADER").replace(str(netlist), "NETLIST")
    return digest([corner_lines(header), Path(netlist).read_text(errors="replace"), text])


def read_probes(path):
    """The probes a shared nominal search left, as (code, passed) pairs."""
    try:
        probes = json.loads(path.read_text())["probes"]
        searched = [(int(code), bool(passed)) for code, passed in probes]
    except (ValueError, KeyError, TypeError) as error:
        raise measure.MeasureError(f"{path} is not a nominal search's record: {error}") from error
    if len(searched) != PROBES:
        raise measure.MeasureError(f"{path} holds {len(searched)} probes, where the search runs {PROBES}")
    return searched


def once_for_samples(folder, name, record_name, what, work):
    """Runs work(shared) once for all the samples of a corner, in a folder named name beside the samples'
    own, and returns the path of the record that holds the text it gave. The first sample to get here
    runs it, and the others wait for it and read its record. A failure is recorded, and every sample
    that reads it fails."""
    shared = Path(folder).parent / name
    shared.mkdir(exist_ok=True)
    record, failure = shared / record_name, shared / "failed.txt"
    with open(shared / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not record.exists() and not failure.exists():
            try:
                text = work(shared)
            except measure.MeasureError as error:
                failure.write_text(f"{error}\n")
                raise
            record.write_text(text)
    if failure.exists():
        raise measure.MeasureError(f"the shared {what} in {shared} failed: {failure.read_text().strip()}")
    return record


def shared_nominal_code(folder, header, netlist, vdd):
    """nominal_code, run once for all the samples of a corner. Mismatch is off in its deck, so every sample
    would run the same search."""
    def search(shared):
        shutil.copyfile(header, shared / "header.spice")
        shutil.copyfile(netlist, shared / "cells.spice")
        searched = nominal_search(shared, shared / "header.spice", shared / "cells.spice", vdd)
        return json.dumps({"probes": searched, "run_by": Path(folder).name}) + "\n"

    record = once_for_samples(folder, f"nominal_{nominal_key(header, netlist, vdd)}", "probes.json",
                              "nominal search", search)
    searched = read_probes(record)
    return held_code(first_pass(searched)), sweep_passes(searched), record.parent


def setup_key(header, netlist, vdd):
    """What the latch setup times depend on: the corner's header, the netlist, the supply and the
    measurement's own source."""
    code = (ROOT / "heist_tag" / "latch_setup.py").read_text()
    return digest([corner_lines(header), Path(netlist).read_text(errors="replace"), f"{vdd:.6g}", code])


def read_setup(path):
    try:
        found = json.loads(path.read_text())
    except ValueError as error:
        raise measure.MeasureError(f"{path} is not a latch setup record: {error}") from error
    return measure.setup_figures(found)


def shared_setup_ps(folder, header, netlist, vdd):
    """The latch setup times at a corner and condition, in ps, measured once for all its samples on the
    nominal circuit. Mismatch is turned off because the first sample's seed would otherwise set the
    figure for every other, and which sample runs first is not fixed."""
    def sweep(shared):
        nominal = shared / "header.spice"
        nominal.write_text(Path(header).read_text().rstrip("\n") + "\n.param MC_MM_SWITCH=0\n")
        shutil.copyfile(netlist, shared / "cells.spice")
        found = measure.latch_setup_ps(shared / "sweep", nominal, shared / "cells.spice", vdd)
        return json.dumps(found | {"run_by": Path(folder).name}) + "\n"

    record = once_for_samples(folder, f"setup_{setup_key(header, netlist, vdd)}", "setup.json",
                              "latch setup measurement", sweep)
    return read_setup(record), record.parent


def judge(table, vdd, setup_ps):
    """FML levels, margins of the two far-end misses and the match, and the verdict, all taken at the
    array latch's decision point, which lies setup_ps ahead of STB's midpoint."""
    setup_ps = measure.setup_value(setup_ps, "array latch's setup time")
    result, latched = {"setup_ps": setup_ps}, {}
    for label, cycle in JUDGED.items():
        edge = measure.edge_time(RECORD, cycle)
        strobe = measure.crossing(table, "stb", vdd / 2, edge, edge + 10e-9, rising=True)
        if strobe is None:
            raise measure.MeasureError(f"no strobe in cycle {cycle}")
        result[f"{label}_frac"] = measure.level_at(table, "fml_crit", strobe - setup_ps * 1e-12) / vdd
        if label != "match":
            low = measure.crossing(table, "fml_crit", 0.2 * vdd, edge, edge + 10e-9, rising=False)
            result[f"margin{label[-1]}_ps"] = (strobe - low) * 1e12 - setup_ps if low is not None else None
        latched[label] = measure.logic_at(table, "match_crit", sample_time(cycle), vdd)
    margins = [result["margin0_ps"], result["margin1_ps"]]
    result["margin_ps"] = None if None in margins else min(margins)
    result["miss_frac"] = max(result["miss0_frac"], result["miss1_frac"])
    result["latched"] = latched
    result["passed"] = (result["miss_frac"] < 0.2 and result["match_frac"] > 0.8 and latched == LATCHED)
    return result


def miss_output_ns(table, vdd):
    """The later of the two far-end misses' clock-to-output delays, clk rising to the critical row's
    output falling, both at VDD/2; None where an output does not fall in its cycle."""
    delays = []
    for label in ("miss0", "miss1"):
        edge = measure.edge_time(RECORD, JUDGED[label])
        clock = measure.crossing(table, "clk", vdd / 2, edge - 2e-9, edge + 2e-9, rising=True)
        if clock is None:
            raise measure.MeasureError(f"no rising clk edge in cycle {JUDGED[label]}")
        output = measure.crossing(table, "match_crit", vdd / 2, clock, edge + RECORD["sample_ns"] * 1e-9, rising=False)
        if output is None:
            return None
        delays.append((output - clock) * 1e9)
    return max(delays)


def judge_search(folder, header, netlist, vdd, code, name="sample", *, setup_ps):
    """A far-end single-bit miss in each segment, each after a match, on the critical row at a fixed code."""
    control = fixed_control(len(SAMPLE_KEYS), f"{name}.txt")
    table = run(folder, name, deck(header, netlist, SAMPLE_KEYS, code, False, control))
    result = judge(table, vdd, setup_ps)
    result["search_ns"] = miss_output_ns(table, vdd)
    return result


def print_judged(result):
    print(f"setup_ps = {result['setup_ps']:.1f}")
    for label in JUDGED:
        print(f"fml_{label}_frac = {result[label + '_frac']:.4f}")
    for segment in (0, 1):
        margin = result[f"margin{segment}_ps"]
        if margin is None:
            print(f"margin{segment}: the FML never reaches 0.2 VDD before the strobe window ends")
        else:
            print(f"margin{segment}_ps = {margin:.1f}")
    if result["margin_ps"] is not None:
        print(f"margin_ps = {result['margin_ps']:.1f}")
    print(f"pass = {int(result['passed'])}")


def main():
    folder, vdd = Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    # NOMINAL SEARCH
    code, passes, shared = shared_nominal_code(folder, header, netlist, vdd)
    print(f"nominal search (run once for every sample, in {shared.name}): "
          + ", ".join(f"code {code} {'pass' if passed else 'fail'}" for code, passed in enumerate(passes) if passed is not None))
    if code is None:
        raise measure.MeasureError("the nominal search leaves no code with a spare step")
    print(f"yield_code = {code}")

    # LATCH SETUP
    setup, shared = shared_setup_ps(folder, header, netlist, vdd)
    print(f"latch setup (measured once for every sample, in {shared.name}): array {setup['array']:.1f} ps, "
          f"replica {setup['replica']:.1f} ps")

    # MISMATCH SAMPLE
    print_judged(judge_search(folder, header, netlist, vdd, code, setup_ps=setup["array"]))


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"yield: {error}")
