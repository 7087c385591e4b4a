import os
import sys
from pathlib import Path

from cocotb_tools.check_results import get_results
from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "logic"


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic") / "cocotb"

    # The simulator's Python takes its module path from this process.
    sys.path[:0] = [str(ROOT), str(BENCH)]

    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "rtl" / "ht_ctrl.sv"], hdl_toplevel="ht_ctrl", build_dir=work,
                 build_args=["-Wall"], timescale=("1ns", "1ps"), always=True, clean=True)
    results = runner.test(test_module="test_ht_ctrl", hdl_toplevel="ht_ctrl", build_dir=work, test_dir=work,
                          seed=1)
    tests, failed = get_results(results)
    if tests == 0:
        sys.exit("the cocotb bench ran no test")
    print(f"cocotb tests run {tests}, stopped on an exception {failed}")


if __name__ == "__main__":
    main()
