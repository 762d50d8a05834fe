#!/usr/bin/env python3
"""Development only: the judging of a finished cycles run folder again, without its decks."""
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import loop_cycles as lc  # noqa: E402
import rawfile  # noqa: E402

folder = Path(sys.argv[1])
vdd = float(sys.argv[2]) if len(sys.argv) > 2 else 1.2
kept = json.loads((folder / "comparison.json").read_text())
c0, flip = kept["setup"]["t_div0_s"], kept["setup"]["flip_s"]
runs = {}
for name in ("plus", "minus"):
    runs[name] = {"data": rawfile.read(folder / name / f"{name}.raw"), "ref": kept["ref"][name],
                  "log": folder / name / "state.log"}
judged = {n: lc.judge(r, kept["state"], c0, flip, vdd) for n, r in runs.items()}
for n, j in judged.items():
    print(n, "ratio errors", j["ratio_errors"], "sign errors", j["sign_errors"])
    print("  err - flip ps", np.round((j["err"] - flip) * 1e12, 2))
    print("  early", j["early"], "f", j["f"], "N", j["n"])
data = runs["plus"]["data"]
t, i = data["time"], data["i(vdda)"]
edges = judged["plus"]["ckdiv"]
sel = (t >= edges[1]) & (t <= edges[-1])
print("analog mW", -np.trapezoid(i[sel], t[sel]) / (t[sel][-1] - t[sel][0]) * vdd * 1e3)
