import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from heist_tag import measure  # noqa: E402
import cross_cal_bench  # noqa: E402
import yield_bench  # noqa: E402

# Held cold and used hot at the low supply, the pair that cross leaves least margin at fs
CALIBRATED = (1.62, -20)
SEARCHED = (1.62, 85)


def sample(folder, header_text, netlist):
    """The code the nominal circuit holds at CALIBRATED, and this mismatch sample's two far-end misses
    and its match judged at SEARCHED with that code, with the array latch's setup time at SEARCHED. Only
    the supply and temperature lines of the corner's header change, so the sample keeps its own seed."""
    headers = {}
    for name, condition in (("calibrated", CALIBRATED), ("searched", SEARCHED)):
        headers[name] = folder / f"header_{name}.spice"
        headers[name].write_text(cross_cal_bench.header_at(header_text, *condition))

    code, passes, shared = yield_bench.shared_nominal_code(folder, headers["calibrated"], netlist, CALIBRATED[0])
    if code is None:
        raise measure.MeasureError(f"the nominal search at {CALIBRATED[0]:g} V leaves no code with a spare step")
    setup, _ = yield_bench.shared_setup_ps(folder, headers["searched"], netlist, SEARCHED[0])
    result = yield_bench.judge_search(folder, headers["searched"], netlist, SEARCHED[0], code, setup_ps=setup["array"])
    return code, passes, shared, result


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header_text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    code, passes, shared, result = sample(folder, header_text, os.environ["SIGNOFF_NETLIST"])

    print(f"nominal search at {CALIBRATED[0]:g} V, {CALIBRATED[1]:g} C (run once for every sample, in {shared.name}): "
          + ", ".join(f"code {code} {'pass' if passed else 'fail'}" for code, passed in enumerate(passes) if passed is not None))
    print(f"drift_code = {code}")
    print(f"searched at {SEARCHED[0]:g} V, {SEARCHED[1]:g} C")
    yield_bench.print_judged(result)


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"drift: {error}")
