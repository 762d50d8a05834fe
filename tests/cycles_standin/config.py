#!/usr/bin/env python3
"""Development only: build/cycles.toml, signoff/belfry.toml with bench `cycles` (the stand-in)."""
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
text = (ROOT / "signoff" / "belfry.toml").read_text()
text = text[:text.index("# --- Planted faults")] + """
[[bench]]
name = "cycles"
command = "python3 tests/cycles_standin/bench.py"
cell = ["coil", "dco", "quad", "mmd", "mmd_load", "dtc", "bbpd", "bias"]
minutes = 150
"""
(ROOT / "build").mkdir(exist_ok=True)
(ROOT / "build" / "cycles.toml").write_text(text)
