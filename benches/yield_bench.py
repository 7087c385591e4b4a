"""Yield of the critical row at one mismatch sample, with the code calibrated on the nominal circuit.

Runs a reduced deck twice: a static code sweep on the nominal circuit (mismatch switched off after the
header), then the sample itself at the code the logic would hold (first passing code plus one)."""
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from heist_tag import measure, pattern  # noqa: E402

KEY = pattern.CAL_KEY
PERIOD_NS, FIRST_NS = pattern.PERIOD_NS, pattern.FIRST_EDGE_NS
ROWS = {"crit": KEY ^ 1, "repa": KEY ^ 1, "repb": KEY}
OTHER_ROWS = 15
SL_GATE_FF = 0.75           # one compare gate with its overlaps, for the 15 rows left out
COLUMN_WIRE_FF = 8.1


def pwl(levels, volts="vdd"):
    """A PWL source that takes levels[k] (0 or 1) for cycle k, changing in the low phase before it."""
    points = [f"0 {{{levels[0]}*{volts}}}"]
    for cycle in range(1, len(levels)):
        if levels[cycle] != levels[cycle - 1]:
            change = FIRST_NS + (cycle - 1) * PERIOD_NS + pattern.INPUT_DELAY_NS
            points += [f"{change:g}n {{{levels[cycle - 1]}*{volts}}}", f"{change + 0.1:g}n {{{levels[cycle]}*{volts}}}"]
    return "pwl(" + " ".join(points) + ")"


def deck(header, netlist, keys, codes, nominal, output):
    lines = [f"* yield run {'nominal' if nominal else 'sample'}", f".include {header}"]
    if nominal:
        lines.append(".param MC_MM_SWITCH=0")
    lines += [f".include {netlist}", "vdd vpwr 0 {vdd}", "vpre vpre 0 {vdd}",
              "vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)",
              "xbclk clk_src 0 0 vpwr vpwr clk sky130_fd_sc_hd__clkbuf_4",
              "vse se_src 0 {vdd}", "xbse se_src 0 0 vpwr vpwr se sky130_fd_sc_hd__buf_2",
              "xbwe 0 0 0 vpwr vpwr we sky130_fd_sc_hd__buf_2",
              "xtim clk se we latg eval pre_n smlrst wlen start vpwr 0 ht_timing"]

    # SEARCH-LINE DRIVERS
    for bit in range(16):
        levels = [key >> bit & 1 for key in keys]
        lines += [f"vkey{bit} key_src{bit} 0 {pwl(levels)}",
                  f"xbkey{bit} key_src{bit} 0 0 vpwr vpwr key{bit} sky130_fd_sc_hd__buf_2",
                  f"xsl{bit} key{bit} latg eval sl{bit} slb{bit} vpwr 0 ht_sldrv",
                  f"csl{bit} sl{bit} 0 {OTHER_ROWS * SL_GATE_FF + COLUMN_WIRE_FF:g}f",
                  f"cslb{bit} slb{bit} 0 {OTHER_ROWS * SL_GATE_FF + COLUMN_WIRE_FF:g}f"]

    # DELAY LINE
    for bit in range(4):
        levels = [code >> bit & 1 for code in codes]
        lines += [f"vcode{bit} code_src{bit} 0 {pwl(levels)}",
                  f"xbcode{bit} code_src{bit} 0 0 vpwr vpwr code{bit} sky130_fd_sc_hd__buf_2"]
    lines.append("xdl start code0 code1 code2 code3 latg stb stbr vpwr 0 ht_dline")
    lines.append("cstb stb 0 8f")

    # ROWS
    # The critical row and replica A store the key with bit 0, the far end of segment 0, inverted.
    ics = []
    for row, data in ROWS.items():
        for bit in range(16):
            sml = f"sml0_{row}" if bit < 8 else f"sml1_{row}"
            lines.append(f"xc_{row}_{bit} 0 0 0 sl{bit} slb{bit} mml_{row} {sml} vpwr 0 ht_cell")
            high = data >> bit & 1
            ics.append(f"v(xc_{row}_{bit}.q)={{{high}*vdd}} v(xc_{row}_{bit}.qb)={{{1 - high}*vdd}}")
        lines += [f"xsp_{row} mml_{row} sml0_{row} sml1_{row} fml_{row} pre_n smlrst vpre vpwr 0 ht_spine",
                  f"cw_mml_{row} mml_{row} 0 9.6f", f"cw_sml0_{row} sml0_{row} 0 4.8f",
                  f"cw_sml1_{row} sml1_{row} 0 4.8f", f"cw_fml_{row} fml_{row} 0 5.3f"]
    lines += ["xfml_crit fml_crit stb match_crit pre_n vpwr 0 ht_fml",
              "xfml_repa fml_repa stbr rep_a pre_n vpwr 0 ht_fml",
              "xfml_repb fml_repb stbr rep_b pre_n vpwr 0 ht_fml",
              "cload match_crit 0 20f", "crepa rep_a 0 2f", "crepb rep_b 0 2f"]
    # 15 sense latches are left out of the strobe's load; their inputs are added as capacitance.
    lines.append("cstbload stb 0 45f")
    for start in range(0, len(ics), 8):
        lines.append(".ic " + " ".join(ics[start:start + 8]))

    stop = FIRST_NS + len(keys) * PERIOD_NS
    lines += [".options klu bypass=1", ".control", f"tran 20p {stop:g}n 0 1n", "set wr_singlescale", "set wr_vecnames",
              f"wrdata {output} v(clk) v(stb) v(rep_a) v(rep_b) v(fml_crit) v(match_crit)", "rusage time", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text(errors="replace")
    if done.returncode != 0 or any(line.lstrip().lower().startswith("error") for line in text.splitlines()):
        raise measure.MeasureError(f"ngspice failed on {path}, see {name}.log")
    return measure.read_table(folder / f"{name}.txt")


def nominal_code(folder, header, netlist, vdd, name="nominal"):
    """Static sweep of the replicas with mismatch off, and the code the logic would hold."""
    record = {"period_ns": PERIOD_NS, "first_edge_ns": FIRST_NS, "sample_ns": pattern.SAMPLE_NS}
    keys, codes = [KEY] * 17, [0] + list(range(16))
    table = run(folder, name, deck(header, netlist, keys, codes, True, f"{name}.txt"))
    passes = []
    for code in range(16):
        when = measure.edge_time(record, 1 + code) + record["sample_ns"] * 1e-9
        passes.append(measure.logic_at(table, "rep_a", when, vdd) == 0 and measure.logic_at(table, "rep_b", when, vdd) == 1)
    return measure.sweep_code(passes), passes


def judge_search(folder, header, netlist, vdd, code, name="sample"):
    """A far-end single-bit miss, then a match, on the critical row at a fixed code."""
    record = {"period_ns": PERIOD_NS, "first_edge_ns": FIRST_NS, "sample_ns": pattern.SAMPLE_NS}
    keys = [KEY ^ 1, KEY ^ 1, KEY, KEY ^ 1]
    table = run(folder, name, deck(header, netlist, keys, [code] * 4, False, f"{name}.txt"))
    miss_frac = measure.level_at_strobe(table, record, 2, "fml_crit", vdd, "stb")
    match_frac = measure.level_at_strobe(table, record, 3, "fml_crit", vdd, "stb")
    edge = measure.edge_time(record, 2)
    strobe = measure.crossing(table, "stb", vdd / 2, edge, edge + 10e-9, rising=True)
    low = measure.crossing(table, "fml_crit", 0.2 * vdd, edge, edge + 10e-9, rising=False)
    latched_miss = measure.logic_at(table, "match_crit", edge + record["sample_ns"] * 1e-9, vdd)
    latched_match = measure.logic_at(table, "match_crit", measure.edge_time(record, 3) + record["sample_ns"] * 1e-9, vdd)
    return {"miss_frac": miss_frac, "match_frac": match_frac,
            "margin_ps": (strobe - low) * 1e12 if low is not None else None,
            "passed": miss_frac < 0.2 and match_frac > 0.8 and latched_miss == 0 and latched_match == 1}


def main():
    folder, vdd = Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    # NOMINAL SWEEP
    code, passes = nominal_code(folder, header, netlist, vdd)
    print("nominal sweep: " + " ".join("pass" if passed else "fail" for passed in passes))
    if code is None:
        raise measure.MeasureError("the nominal sweep leaves no code with a spare step")
    print(f"yield_code = {code}")

    # MISMATCH SAMPLE
    result = judge_search(folder, header, netlist, vdd, code)
    print(f"fml_miss_frac = {result['miss_frac']:.4f}")
    print(f"fml_match_frac = {result['match_frac']:.4f}")
    if result["margin_ps"] is None:
        print("margin: the FML never reaches 0.2 VDD before the strobe window ends")
    else:
        print(f"margin_ps = {result['margin_ps']:.1f}")
    print(f"pass = {int(result['passed'])}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"yield: {error}")
