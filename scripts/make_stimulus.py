#!/usr/bin/env python3
"""Write the stimulus and expected outputs of the whole-circuit benches into tests/cases."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from heist_tag import pattern  # noqa: E402

folder = Path(sys.argv[1] if len(sys.argv) > 1 else "tests/cases")
typical = pattern.typical_pattern()
pattern.write_case(folder, "top", typical, {"user_start": pattern.USER_START, "expected": pattern.expected(typical)})
pattern.write_case(folder, "cal", pattern.calibration_pattern(),
                   {"sweep_first": pattern.SWEEP_FIRST, "sweep_codes": pattern.SWEEP_CODES,
                    "second_reset": pattern.SECOND_RESET, "user_start": pattern.CAL_USER_START})
power, power_words = pattern.power_pattern()
pattern.write_case(folder, "power", power, {"user_start": pattern.USER_START,
                                           "expected": pattern.expected(power, power_words),
                                           "searches": pattern.POWER_SEARCHES})
refill, refill_words = pattern.refill_pattern()
misses = [index for index, cycle in enumerate(refill) if cycle.note == "miss in both segments"]
pattern.write_case(folder, "refill", refill, {"user_start": pattern.USER_START,
                                             "expected": pattern.expected(refill, refill_words),
                                             "miss_cycle": misses[0], "match_cycle": misses[0] + 1})
pattern.write_case(folder, "model", pattern.model_pattern(), {"user_start": pattern.USER_START})

# POWER-UP STATES
(folder / "top_powerup.sp").write_text(pattern.powerup())
(folder / "power_powerup.sp").write_text(pattern.powerup(words=power_words))
(folder / "refill_powerup.sp").write_text(pattern.powerup(words=refill_words))
