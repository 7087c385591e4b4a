import math
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from flow import flow_figures  # noqa: E402
from heist_tag import measure  # noqa: E402

# The routed logic's power comes from the kit's typical Liberty alone.
LOGIC_CORNER = {"SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": 1.8, "SIGNOFF_TEMP": 25.0}


def logic_corner_error(environment):
    """Why the logic's typical power cannot be added at this corner, or None."""
    for name, wanted in LOGIC_CORNER.items():
        value = environment.get(name)
        if value is None:
            return f"{name} is not set"
        if isinstance(wanted, str):
            if value != wanted:
                return f"{name} is {value}, and the logic's power is taken at {wanted} only"
        else:
            try:
                number = float(value)
            except ValueError:
                return f"{name} is not a number: {value!r}"
            if not math.isclose(number, wanted, abs_tol=1e-6):
                return f"{name} is {value}, and the logic's power is taken at {wanted:g} only"
    return None


def macro_power_mw(core_mw, logic_report):
    """The logic's power from its report, and the macro's: the core on transistors plus the logic."""
    if not math.isfinite(core_mw) or core_mw <= 0:
        raise measure.MeasureError(f"the core's power {core_mw} mW is not a positive number")
    try:
        logic_mw = flow_figures.power_mw(logic_report)
    except flow_figures.FigureError as error:
        raise measure.MeasureError(f"the logic's power report: {error}") from None
    return logic_mw, core_mw + logic_mw


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    error = logic_corner_error(os.environ)
    if error:
        raise measure.MeasureError(error)
    core_mw = measure.printed_value(folder / "run.log", "core_mw")

    # LOGIC
    # The routed logic runs the same power pattern at the gate level, and OpenSTA sums its power.
    logic = folder / "logic"
    run = subprocess.run(["bash", str(ROOT / "flow/logic_power.sh"), str(logic)], capture_output=True, text=True)
    if run.returncode != 0:
        raise measure.MeasureError(f"the logic's power run failed: {run.stderr.strip()[-2000:]}")
    report = logic / "power_tt.rpt"
    if not report.is_file():
        raise measure.MeasureError(f"{report} is missing")
    logic_mw, supply_mw = macro_power_mw(core_mw, report.read_text())
    print(f"logic_mw = {logic_mw:.4f}")
    print(f"supply_mw = {supply_mw:.4f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"power_post: {error}")
