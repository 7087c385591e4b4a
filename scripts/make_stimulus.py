#!/usr/bin/env python3
"""Write the stimulus and expected outputs of the whole-circuit benches into tests/cases."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from heist_tag import pattern  # noqa: E402

folder = Path(sys.argv[1] if len(sys.argv) > 1 else "tests/cases")
pattern.write_case(folder, "top", pattern.typical_pattern())
(folder / "top_powerup.sp").write_text(pattern.powerup())
