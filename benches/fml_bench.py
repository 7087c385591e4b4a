import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from heist_tag import latch_setup, measure  # noqa: E402

DECK = ROOT / "benches" / "blocks" / "fml.sp"


def capture_deck(header, netlist):
    """The capture deck with the corner's header and the cells in place of its own includes."""
    lines = DECK.read_text().splitlines()
    body = [line for line in lines[1:] if not line.lower().startswith(".include")]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"


def run_capture(folder, header, netlist):
    measure.run_deck(folder, "capture", capture_deck(header, netlist))
    return {name: measure.printed_value(folder / "capture.log", name) for name in ("latch_errors", "stb_to_match_ns")}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    figures = run_capture(folder, header, netlist)
    print(f"latch_errors = {figures['latch_errors']:g}")
    print(f"stb_to_match_ns = {figures['stb_to_match_ns']:.5f}")

    setups = latch_setup.setup_ps(folder, header, netlist, vdd)
    print(f"setup_array_ps = {setups['array']:.1f}")
    print(f"setup_replica_ps = {setups['replica']:.1f}")
    print(f"setup_match_ps = {abs(setups['array'] - setups['replica']):.1f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"blk_fml: {error}")
