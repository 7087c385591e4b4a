import numbers
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from heist_tag import extraction, measure, model, pattern  # noqa: E402

KEY = pattern.CAL_KEY
PERIOD_NS, FIRST_NS = pattern.PERIOD_NS, pattern.FIRST_EDGE_NS
ROWS = {"crit": KEY ^ 1, "repa": KEY ^ 1, "repb": KEY}
FAR_LINE = "sl0" if KEY & 1 else "slb0"     # the line that turns bit 0 of the critical row into a miss
MACRO_WORD = pattern.MODEL_WORD
MACRO_RECORD = ROOT / "tests/cases/model_expected.json"

# LOADS
# Row and column wiring comes from the extracted array. Rows, drivers and latches that a deck leaves out
# are lumped as device loads, and the periphery wires outside the array are estimates.
ARRAY_ROWS = 18
SL_GATE_FF = 0.75           # one compare gate with its overlaps
LATCH_STROBE_FF = 1.5       # input of one sense latch's local strobe buffer, idle loads only
STROBE_WIRE_FF = 8.0        # STB along the 16 sense latches, not extracted
LATCH_GATE_FF = 1.99        # gate input of one kit latch as drawn
DRIVER_EVAL_FF = 3.5        # EVAL input of one search-line driver
PRECHARGE_GATE_FF = 2.0     # one precharge device on PRE_N, two a row
RESET_GATE_FF = 1.0         # one slave-line reset device on SMLRST, two a row
WRITE_LATCHES = 16 + 18     # write-data and row latches of the write drivers, on LATW
LATG_WIRE_FF = 50.0
LATW_WIRE_FF = 25.0
EVAL_WIRE_FF = 10.0
PHASE_WIRE_FF = 20.0        # PRE_N and SMLRST each
WLEN_LOAD_FF = 50.0         # 18 row gates and wire


def pwl(levels, volts="vdd"):
    """Takes levels[k] (0 or 1) for cycle k, changing in the low phase before it."""
    points = [f"0 {{{levels[0]}*{volts}}}"]
    for cycle in range(1, len(levels)):
        if levels[cycle] != levels[cycle - 1]:
            change = FIRST_NS + (cycle - 1) * PERIOD_NS + pattern.INPUT_DELAY_NS
            points += [f"{change:g}n {{{levels[cycle - 1]}*{volts}}}", f"{change + 0.1:g}n {{{levels[cycle]}*{volts}}}"]
    return "pwl(" + " ".join(points) + ")"


def edge_ns(cycle):
    return FIRST_NS + cycle * PERIOD_NS


# DECK PARTS
def prologue(title, header, netlists):
    return ([f"* model {title}", f".include {header}"] + [f".include {netlist}" for netlist in netlists]
            + measure.periphery_includes() + ["vsupply vpwr 0 {vdd}", "vpre vpre 0 {vdd}"])


def clock_and_timing(rows, drivers):
    latches = 16 - drivers
    left = ARRAY_ROWS - rows
    return ["vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)",
            "xbclk clk_src 0 0 vpwr vpwr clk sky130_fd_sc_hd__clkbuf_4",
            "vse se_src 0 {vdd}", "xbse se_src 0 0 vpwr vpwr se sky130_fd_sc_hd__buf_2",
            "xbwe 0 0 0 vpwr vpwr we sky130_fd_sc_hd__buf_2",
            "xtim clk se we latg latw eval pre_n smlrst wlen start vpwr 0 ht_timing",
            f"clatg latg 0 {latches * LATCH_GATE_FF + LATG_WIRE_FF:g}f",
            f"clatw latw 0 {WRITE_LATCHES * LATCH_GATE_FF + LATW_WIRE_FF:g}f",
            f"ceval eval 0 {(16 - drivers) * DRIVER_EVAL_FF + EVAL_WIRE_FF:g}f",
            f"cpre pre_n 0 {left * 2 * PRECHARGE_GATE_FF + PHASE_WIRE_FF:g}f",
            f"crst smlrst 0 {left * 2 * RESET_GATE_FF + PHASE_WIRE_FF:g}f",
            f"cwlen wlen 0 {WLEN_LOAD_FF:g}f"]


def search_lines(keys, rows, columns):
    """Each line carries its extracted column wiring, and the gates of the rows left out as lumped
    capacitance."""
    gates = (ARRAY_ROWS - rows) * SL_GATE_FF
    lines = []
    for bit in range(16):
        levels = [key >> bit & 1 for key in keys]
        lines += [f"vkey{bit} key_src{bit} 0 {pwl(levels)}",
                  f"xbkey{bit} key_src{bit} 0 0 vpwr vpwr key{bit} sky130_fd_sc_hd__buf_2",
                  f"xsl{bit} key{bit} latg eval sl{bit} slb{bit} vpwr 0 ht_sldrv",
                  f"csl{bit} sl{bit} 0 {columns[f'sl{bit}'] + gates:.3f}f",
                  f"cslb{bit} slb{bit} 0 {columns[f'slb{bit}'] + gates:.3f}f"]
    return lines


def code_inputs(codes):
    lines = []
    for bit in range(4):
        levels = [code >> bit & 1 for code in codes]
        lines += [f"vcode{bit} code_src{bit} 0 {pwl(levels)}",
                  f"xbcode{bit} code_src{bit} 0 0 vpwr vpwr code{bit} sky130_fd_sc_hd__buf_2"]
    return lines


# DRAWN ROWS
ROW_PORTS = ([f"SL{bit}" for bit in range(16)] + [f"SLB{bit}" for bit in range(16)]
             + ["MML", "SML0", "SML1", "FML", "PRE_N", "SMLRST", "VPRE", "VPWR", "VGND"])
STATIC_LINE = re.compile(r"^(BL|BLB|WL)[0-9]+$")


def row_nets(row):
    return {f"mml_{row}": "MML", f"sml0_{row}": "SML0", f"sml1_{row}": "SML1", f"FML{row}": "FML"}


def extracted_row(text, row, name):
    """One row of the extracted array as a subcircuit: its cells and spine with the junctions as drawn,
    and the wiring among its own nets and to the search lines. Bit lines and word lines hold still
    during a search, so they are tied to ground, and so is wiring to nets of other rows."""
    own = row_nets(row)
    cell = f"xc{row}_"
    kept = set(ROW_PORTS)

    def mapped(net):
        if net in own:
            return own[net]
        if net.startswith(cell):
            return net
        if net in kept:
            return net
        if STATIC_LINE.match(net):
            return "VGND"
        return None

    lines, devices = [f".subckt {name} " + " ".join(ROW_PORTS)], 0
    for words in extraction.subckt_lines(text, "ht_array"):
        if not words or words[0][0].lower() not in "xc":
            continue
        if words[0][0].lower() == "c":
            if len(words) < 4:
                raise measure.MeasureError(f"capacitor line {' '.join(words)!r} has no value")
            nets = words[1:3]
            if not any(net in own or net.startswith(cell) for net in nets):
                continue
            ends = [mapped(net) or "VGND" for net in nets]
            if ends[0] != ends[1]:
                lines.append(" ".join([words[0], *ends, *words[3:]]))
            continue
        first = next((index for index, word in enumerate(words) if "=" in word), len(words))
        nets, rest = words[1:first - 1], words[first - 1:]
        if not any(net in own or net.startswith(cell) for net in nets):
            continue
        ends = [mapped(net) for net in nets]
        if None in ends:
            raise measure.MeasureError(f"device {words[0]} of row {row} reaches a net outside the row: "
                                       f"{' '.join(nets)}")
        lines.append(" ".join([words[0], *ends, *rest]))
        devices += 1
    if devices == 0:
        raise measure.MeasureError(f"the extracted array has no device on row {row}")
    return lines + [".ends"]


def critical_row(rows):
    """The word whose own nets carry the most wiring, the farthest from the drivers among equals."""
    words = [int(name[1:]) for name in rows if re.fullmatch(r"o[0-9]+", name)]
    if not words:
        raise measure.MeasureError("the extracted loads name no word row")
    return max(words, key=lambda row: (round(sum(rows[f"o{row}"].values()), 3), row))


def drawn_word(name, data, row, subckt):
    """An instance of a drawn row, and the storage levels to start it from."""
    nets = ([f"sl{bit}" for bit in range(16)] + [f"slb{bit}" for bit in range(16)]
            + [f"mml_{name}", f"sml0_{name}", f"sml1_{name}", f"fml_{name}", "pre_n", "smlrst", "vpre", "vpwr", "0"])
    levels = []
    for bit in range(16):
        high = data >> bit & 1
        cell = f"xrow_{name}.xc{row}_{bit}"
        levels.append(f"v({cell}_q)={{{high}*vdd}} v({cell}_qb)={{{1 - high}*vdd}}")
    return [f"xrow_{name} " + " ".join(nets) + f" {subckt}"], levels


def starting_levels(levels, cards=(".ic",)):
    return [f"{card} " + " ".join(levels[start:start + 8]) for card in cards for start in range(0, len(levels), 8)]


def transient(stop_ns, output, vectors):
    return [f"tran 20p {stop_ns:g}n 0 25p", "set wr_singlescale", "set wr_vecnames",
            f"wrdata {output} " + " ".join(f"v({name})" for name in vectors), "rusage time"]


# DECKS
def front_deck(header, netlists, loads, drawn):
    """Timing, search-line drivers and the critical row as drawn, its sense latch on a strobe tied
    low. A delay line loads START and LATG. The same deck gives Cm and Cs at the precharged operating point."""
    _, columns = loads
    row, subckt = drawn
    keys = [KEY ^ 1, KEY]
    lines = prologue("front end", header, netlists) + clock_and_timing(1, 16) + search_lines(keys, 1, columns)
    # The strobe outputs carry the sense latches as lumped gate loads.
    lines += ["xdl start 0 0 0 0 latg stb_idle stbr_idle vpwr 0 ht_dline",
              f"cstb_idle stb_idle 0 {STROBE_WIRE_FF + 16 * LATCH_STROBE_FF:g}f",
              f"cstbr_idle stbr_idle 0 {2 * LATCH_STROBE_FF:g}f"]
    lines += subckt
    instance, levels = drawn_word("crit", ROWS["crit"], row, subckt[0].split()[1])
    lines += instance + ["xfml_crit fml_crit 0 match0 pre_n vpwr 0 ht_fml", "cload match0 0 20f"]

    lines += ["iacm 0 mml_crit dc 0 ac 1", "iacs 0 sml0_crit dc 0 ac 0"]
    lines += starting_levels(levels, (".nodeset", ".ic"))

    lines += [".options klu bypass=1", ".control",
              "ac lin 1 10meg 10meg", "let cm_ff = imag(1/v(mml_crit))/(2*pi*10e6)*1e15", 'echo "cm_ff = $&cm_ff"',
              "alter iacm acmag=0", "alter iacs acmag=1",
              "ac lin 1 10meg 10meg", "let cs_ff = imag(1/v(sml0_crit))/(2*pi*10e6)*1e15", 'echo "cs_ff = $&cs_ff"']
    vectors = ["clk", "eval", "start", FAR_LINE, "sml0_crit", "fml_crit"]
    lines += transient(edge_ns(1) + PERIOD_NS / 2, "front.txt", vectors) + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def statics_deck(header, netlists):
    """The pull-down threshold is the linear extrapolation of a spine copy's drain current from its
    point of peak transconductance, less half the drain voltage. The ceiling is where a conducting
    compare stack still sources 1 uA into its slave line. Both are kept out of the front-end deck
    because a sweep there solves the whole circuit at every point, which took 100 s."""
    lines = prologue("statics", header, netlists)
    lines += ["vsweep tsml 0 0", "vdrain tfml 0 0.05", "xtsp vpwr tsml 0 tfml vpwr 0 vpwr vpwr 0 ht_spine",
              "xceil 0 0 0 vpwr 0 vpwr csml vpwr 0 ht_cell", "isink csml 0 1u",
              ".nodeset v(xceil.q)=0 v(xceil.qb)={vdd}"]
    lines += [".options klu bypass=1", ".control",
              "dc vsweep 0 1.2 0.005", "let drain = -i(vdrain)", "let gm = deriv(drain)", "let gm_peak = vecmax(gm)",
              "let at_peak = gm ge 0.999*gm_peak", "let vth_line = v(tsml) - drain/gm - 0.025",
              "let vth_pd_v = mean(vth_line*at_peak)/mean(at_peak)", 'echo "vth_pd_v = $&vth_pd_v"',
              "let ceiling_v = v(csml)[0]", 'echo "ceiling_v = $&ceiling_v"',
              "rusage time", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def strobe_deck(header, netlists, loads):
    """Timing and the delay line swept over every code after a warm-up cycle, with two array latches
    whose FML falls early in alternate cycles, so that every strobe turns one output over, and the
    two replica latches on STBR."""
    rows, _ = loads
    codes = [0] + list(range(model.CODES))
    lines = prologue("strobe path", header, netlists) + clock_and_timing(3, 0) + code_inputs(codes)
    lines += ["xdl start code0 code1 code2 code3 latg stb stbr vpwr 0 ht_dline", f"cstbwire stb 0 {STROBE_WIRE_FF:g}f"]
    # The other 14 sense latches are placed as drawn, because the sampling switch's gate made a lumped
    # strobe input too light. Each reads a matching word.
    lines += [f"xfml_idle{index} vpwr stb idle{index} 0 vpwr 0 ht_fml" for index in range(16 - 2)]
    for name, parity in (("x", 1), ("y", 0)):
        points = ["0 0"]
        for cycle in range(1, len(codes)):
            if cycle % 2 == parity:
                edge = edge_ns(cycle)
                points += [f"{edge + 0.1:g}n 0", f"{edge + 0.15:g}n {{vdd}}", f"{edge + 10.2:g}n {{vdd}}",
                           f"{edge + 10.25:g}n 0"]
        lines += [f"vsml_{name} sml_src_{name} 0 pwl({' '.join(points)})", f"rsml_{name} sml_src_{name} sml_{name} 1k",
                  f"xsp_{name} vpwr sml_{name} 0 fml_{name} pre_n smlrst vpre vpwr 0 ht_spine",
                  f"cw_fml_{name} fml_{name} 0 {rows['crit']['fml']:.3f}f",
                  f"xfml_{name} fml_{name} stb out_{name} pre_n vpwr 0 ht_fml", f"cout_{name} out_{name} 0 20f"]
    for name in ("a", "b"):
        lines += [f"xfml_rep{name} fml_rep{name} stbr rep_{name} pre_n vpwr 0 ht_fml",
                  f"cw_fml_rep{name} fml_rep{name} 0 {rows[f'rep{name}']['fml']:.3f}f", f"crep{name} rep_{name} 0 2f"]
    vectors = ["clk", "start", "stbr", "xdl.pulse_array", "stb", "out_x", "out_y"]
    lines += [".options klu bypass=1", ".control"]
    lines += transient(edge_ns(len(codes) - 1) + PERIOD_NS / 2, "strobe.txt", vectors) + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(folder, name, text, waveform=True):
    measure.run_deck(folder, name, text)
    return measure.read_table(folder / f"{name}.txt") if waveform else None


# CHARACTERISATION
def front_stages(folder, table, vdd):
    front, statics = folder / "front.log", folder / "statics.log"
    params = {"vdd": vdd, "mml_ff": measure.printed_value(front, "cm_ff"),
              "sml_ff": measure.printed_value(front, "cs_ff"),
              "pulldown_threshold_v": measure.printed_value(statics, "vth_pd_v"),
              "sml_ceiling_v": measure.printed_value(statics, "ceiling_v")}
    threshold = params["pulldown_threshold_v"] / vdd
    start, stop = edge_ns(1) * 1e-9 - 1e-9, (edge_ns(1) + PERIOD_NS / 2) * 1e-9

    def stage(trigger, target, trigger_rising=True, target_rising=True, trigger_level=0.5, target_level=0.5):
        return 1e9 * measure.delay(table, trigger, target, vdd, start, stop, trigger_rising, target_rising,
                                   trigger_level, target_level)

    params |= {"clock_to_eval_ns": stage("clk", "eval"), "eval_to_start_ns": stage("eval", "start"),
               "search_line_ns": stage("eval", FAR_LINE),
               "share_ns": stage(FAR_LINE, "sml0_crit", target_level=threshold),
               "fml_trip_ns": stage("sml0_crit", "fml_crit", True, False, threshold, 0.5),
               "fml_low_ns": stage("sml0_crit", "fml_crit", True, False, threshold, model.LOW_FRACTION)}
    settled = measure.level_at(table, "sml0_crit", stop - 1e-9)
    return params, settled


def strobe_stages(table, vdd):
    """Per code: START to each tap, the strobe buffer and the array latch's clock to output."""
    rows = []
    for code in range(model.CODES):
        edge = edge_ns(code + 1) * 1e-9
        start, stop = edge, edge + PERIOD_NS / 2 * 1e-9
        output = "out_x" if (code + 1) % 2 else "out_y"

        def stage(trigger, target, target_rising=True):
            return 1e9 * measure.delay(table, trigger, target, vdd, start, stop, True, target_rising)

        rows.append({"replica_tap_ns": stage("start", "stbr"), "delay_line_ns": stage("start", "xdl.pulse_array"),
                     "strobe_buffer_ns": stage("xdl.pulse_array", "stb"), "latch_ns": stage("stb", output, False)})
    return rows


def spread(values):
    return max(values) - min(values)


def setup_stages(folder, header, netlist, vdd):
    """The array and replica latches' setup times in ns, from the strobe sweep of blk_fml in a folder of
    its own."""
    found = measure.latch_setup_ps(Path(folder) / "latch_setup", header, netlist, vdd)
    print(f"latch setup: array {found['array']:.1f} ps, replica {found['replica']:.1f} ps")
    return {"latch_setup_ns": found["array"] / 1e3, "replica_setup_ns": found["replica"] / 1e3}


def characterise(folder, header, netlists, vdd, loads, drawn):
    """Stage delays and levels of the block decks at this corner, and the front end's settled SML."""
    rows, columns = loads
    print(f"extracted wiring (fF): mml {rows['crit']['mml']:.2f}, sml0 {rows['crit']['sml0']:.2f}, "
          f"fml {rows['crit']['fml']:.2f}, {FAR_LINE} {columns[FAR_LINE]:.2f}")
    print(f"critical row as drawn: row {drawn[0]}")
    run(folder, "statics", statics_deck(header, netlists), waveform=False)
    params, settled = front_stages(folder, run(folder, "front", front_deck(header, netlists, loads, drawn)), vdd)
    per_code = strobe_stages(run(folder, "strobe", strobe_deck(header, netlists, loads)), vdd)
    for name in ("delay_line_ns", "replica_tap_ns"):
        params[name] = [row[name] for row in per_code]
    # These stages come after the taps, so the code moves them by a few ps only, and the median is used.
    for name in ("strobe_buffer_ns", "latch_ns"):
        values = sorted(row[name] for row in per_code)
        params[name] = (values[7] + values[8]) / 2
        print(f"{name} spread over the codes: {1e3 * spread(values):.1f} ps")
    # The macro's cells hold the array as extracted, without the spine that the setup deck places, so
    # the setup deck reads every block netlist through one file of includes.
    joined = Path(folder) / "blocks.spice"
    joined.write_text("".join(f".include {netlist}\n" for netlist in netlists))
    params |= setup_stages(folder, header, joined, vdd)
    return params, settled


# MODEL
def predict(params, settled):
    """The model's calibration and held code, with the stages it rests on."""
    timing = model.SearchTiming(params)
    passes, held = timing.calibration()
    print("model sweep: " + " ".join("pass" if passed else "fail" for passed in passes))
    for name in model.STAGES + model.SIGNED_STAGES + model.LEVELS:
        print(f"{name} = {params[name]:.4f}")
    for name in model.TABLES:
        print(f"{name} by code: " + " ".join(f"{value:.4f}" for value in params[name]))
    slacks = [timing.replica_slack_ns(code) for code in range(model.CODES)]
    print("replica latch slack by code, decision point less FML at 0.2 VDD (ps): " + " ".join(f"{1e3 * slack:.0f}" for slack in slacks))
    print(f"balance_v = {timing.balance_v(1):.4f} (settled SML of the front end {settled:.4f})")
    print(f"two_segment_balance_v = {timing.balance_v(2):.4f}")
    if held is None:
        raise measure.MeasureError("the model's calibration holds no code")
    return timing, held


def model_from_blocks(folder, header, netlists, netlist_text, vdd):
    loads = extraction.array_loads(netlist_text)
    row = critical_row(loads[0])
    drawn = (row, extracted_row(netlist_text, row, "ht_row_crit"))
    params, settled = characterise(folder, header, netlists, vdd, loads, drawn)
    return predict(params, settled)


# MACRO
def kit_header(run_deck):
    """The kit and corner lines that signoff put ahead of the cells in a deck bench's run.sp, for the
    block decks that the post runs in the same folder."""
    lines = []
    for line in run_deck.splitlines():
        if line.split()[:2] == [".include", "cells.spice"]:
            if not any(line.startswith(".temp") for line in lines):
                raise measure.MeasureError("run.sp sets no temperature ahead of its cells")
            return "\n".join(lines) + "\n"
        lines.append(line)
    raise measure.MeasureError("run.sp does not include cells.spice")


def calibrated(table, record, vdd):
    """The macro's calibration must be done and not failed when the user cycles start."""
    when = measure.edge_time(record, record["user_start"]) + record["sample_ns"] * 1e-9
    done, failed = measure.logic_at(table, "cal_done", when, vdd), measure.logic_at(table, "cal_fail", when, vdd)
    if done != 1 or failed != 0:
        raise measure.MeasureError(f"the macro's calibration ends with cal_done {done} and cal_fail {failed}")


def macro_events(table, record, cycle, vdd):
    """Times of the search path's nodes in the macro from the clk pin at VDD/2, in ns, as the model
    names its events."""
    events = {"eval": ("xcore.eval", True, 0.5), "start": ("xcore.start", True, 0.5),
              "fml_trip": (f"xcore.fml{MACRO_WORD}", False, 0.5),
              "fml_low": (f"xcore.fml{MACRO_WORD}", False, model.LOW_FRACTION),
              "strobe": ("xcore.stb", True, 0.5), "replica_strobe": ("xcore.stbr", True, 0.5)}
    edge = measure.edge_time(record, cycle)
    clock = measure.crossing(table, "clk", vdd / 2, edge - 1e-9, edge + 2e-9, rising=True)
    if clock is None:
        raise measure.MeasureError(f"no rising clk edge near cycle {cycle}")
    found = {}
    for name, (node, rising, level) in events.items():
        seen = measure.crossing(table, node, level * vdd, clock, edge + record["period_ns"] * 0.5e-9, rising)
        if seen is None:
            raise measure.MeasureError(f"{node} has no {name} edge in cycle {cycle}")
        found[name] = 1e9 * (seen - clock)
    return found


def code_step_error(model_code, macro_code):
    """Trim steps between the model's held code and the macro's."""
    for name, code in (("model", model_code), ("macro", macro_code)):
        if isinstance(code, bool) or not isinstance(code, numbers.Integral) or not 0 <= code < model.CODES:
            raise measure.MeasureError(f"the {name}'s held code {code!r} is not a trim code")
    return abs(int(model_code) - int(macro_code))


def error_pct(model_ns, transistor_ns):
    if not (measure.finite(model_ns) and measure.finite(transistor_ns)) or transistor_ns <= 0:
        raise measure.MeasureError(f"no error from a model time of {model_ns} ns and a transistor time of {transistor_ns} ns")
    return 100 * abs(model_ns - transistor_ns) / transistor_ns


# BENCHES
def margin():
    """Command bench: the block decks and the model alone."""
    folder, vdd = Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    text = Path(netlist).read_text(errors="replace")
    timing, held = model_from_blocks(folder, header, [netlist], text, vdd)
    print(f"held_code_model = {held}")
    print(f"model_ns = {timing.search_ns(held):.4f}")
    print(f"setup_ps = {1e3 * timing.p['latch_setup_ns']:.1f}")
    print(f"margin_ps = {1e3 * timing.margin_ns(held):.1f}")


def agreement():
    """Post of the macro deck: the model against the macro calibrating itself."""
    folder, vdd = Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])
    cells = folder / "cells.spice"
    header = folder / "kit.spice"
    header.write_text(kit_header((folder / "run.sp").read_text(errors="replace")))
    # The macro's cells hold the array as extracted, with no cell or spine subcircuit, so the block decks
    # add those two from the schematic.
    netlists = [cells, ROOT / "netlist/ht_cell.sp", ROOT / "netlist/ht_spine.sp"]
    timing, held = model_from_blocks(folder, header, netlists, cells.read_text(errors="replace"), vdd)
    model_ns = timing.search_ns(held)
    print(f"setup_ps = {1e3 * timing.p['latch_setup_ns']:.1f}")
    print(f"model_margin_ps = {1e3 * timing.margin_ns(held):.1f}")

    table = measure.read_table(folder / "model.txt")
    record = measure.load_record(MACRO_RECORD)
    calibrated(table, record, vdd)
    code = measure.held_code(table, record, vdd)
    for cycle, word in record["far_end_misses"]:
        delay = measure.output_delay(table, record, cycle, word, False, vdd)
        print(f"far-end miss in cycle {cycle}: match{word} falls {1e9 * delay:.4f} ns after clk")
    transistor_ns = 1e9 * measure.search_time(table, record, vdd)
    seen = macro_events(table, record, record["far_end_misses"][0][0], vdd)
    modelled = {"eval": timing.eval_at(), "start": timing.start_at(), "fml_trip": timing.fml_trip_at(),
                "fml_low": timing.fml_low_at(), "strobe": timing.strobe_at(held),
                "replica_strobe": timing.replica_strobe_at(held)}
    for name, value in modelled.items():
        print(f"{name}: model {value:.4f} ns at code {held}, transistors {seen[name]:.4f} ns at code {code}")
    at_macro_code = {"strobe": timing.strobe_at(code), "replica_strobe": timing.replica_strobe_at(code)}
    for name, value in at_macro_code.items():
        print(f"{name}: model {value:.4f} ns at code {code}, transistors {seen[name]:.4f} ns at code {code}")

    print(f"held_code_model = {held}")
    print(f"held_code_transistors = {code}")
    print(f"code_step_error = {code_step_error(held, code)}")
    print(f"margin_macro_code_ps = {1e3 * timing.margin_ns(code):.1f}")
    print(f"model_ns = {model_ns:.4f}")
    print(f"transistor_ns = {transistor_ns:.4f}")
    print(f"error_pct = {error_pct(model_ns, transistor_ns):.2f}")


if __name__ == "__main__":
    try:
        if sys.argv[1:] == ["margin"]:
            margin()
        elif sys.argv[1:]:
            sys.exit(f"model: unknown arguments {sys.argv[1:]}")
        else:
            agreement()
    except (measure.MeasureError, model.ModelError) as error:
        sys.exit(f"model: {error}")
