#!/usr/bin/env python3
"""By hand: the model's side of a cycles run again from its comparison.json, the DCO gain scaled."""
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
from model import cycles  # noqa: E402
import loop_cycles  # noqa: E402

kept = json.loads(Path(sys.argv[1]).read_text())
gain = float(sys.argv[2]) if len(sys.argv) > 2 else 0.8
setup = dict(kept["setup"])
setup["fine_table_hz"] = np.array(setup["fine_table_hz"])
setup["pair_delays_s"] = {(a, b): s for a, b, s in setup["pair_delays_s"]}
diff = np.array(kept["diff_s"])
for g in (1.0, gain):
    _, _, model_diff = cycles.step_pair(kept["state"], dict(setup, gain=g), kept["ref"]["plus"],
                                        kept["ref"]["minus"], kept["early_0"])
    pct = loop_cycles.step_error_pct(diff, model_diff[1:len(diff) + 1])
    print(f"gain {g}: step_error_pct = {pct:.2f}")
    print("  transistor diff ps:", np.round(diff * 1e12, 2))
    print("  model diff ps     :", np.round(model_diff[1:len(diff) + 1] * 1e12, 2))
