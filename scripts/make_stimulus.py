#!/usr/bin/env python3
"""Write the stimulus and expected outputs of the whole-circuit benches into tests/cases."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from heist_tag import pattern  # noqa: E402

folder = Path(sys.argv[1] if len(sys.argv) > 1 else "tests/cases")

# TOP
typical, typical_words = pattern.typical_pattern()
start = pattern.PATTERN_START
pattern.write_case(folder, "top", typical,
                   {"user_start": start, "expected": pattern.expected(typical, typical_words, start),
                    "cal_release": pattern.CAL_RESET + pattern.RESET_CYCLES,
                    "cal_first_search": pattern.CAL_FIRST_SEARCH, "cal_user_start": pattern.USER_START,
                    "sweep_first": pattern.SWEEP_FIRST, "sweep_codes": pattern.SWEEP_CODES},
                   typical_words, start)

# POWER AND REFILL
start = pattern.DIRECT_START
power, power_words = pattern.power_pattern()
pattern.write_case(folder, "power", power,
                   {"user_start": start, "expected": pattern.expected(power, power_words, start),
                    "searches": pattern.POWER_SEARCHES, "code": pattern.DIRECT_CODE},
                   power_words, start, pattern.DIRECT_CODE)
refill, refill_words = pattern.refill_pattern()
notes = [cycle.note for cycle in refill]
pattern.write_case(folder, "refill", refill,
                   {"user_start": start, "expected": pattern.expected(refill, refill_words, start),
                    "code": pattern.DIRECT_CODE,
                    "miss_cycle": notes.index("miss in both segments"), "match_cycle": notes.index("match"),
                    "reference_miss_cycle": notes.index("reference miss, key as in the miss"),
                    "reference_match_cycle": notes.index("reference miss, key as in the match")},
                   refill_words, start, pattern.DIRECT_CODE)

# MODEL
pattern.write_case(folder, "model", pattern.model_pattern(), {"user_start": pattern.USER_START})

# POWER-UP STATES
(folder / "top_powerup.sp").write_text(pattern.powerup(words=typical_words))
(folder / "model_powerup.sp").write_text(pattern.powerup())
(folder / "power_powerup.sp").write_text(pattern.powerup(words=power_words))
(folder / "refill_powerup.sp").write_text(pattern.powerup(words=refill_words))
