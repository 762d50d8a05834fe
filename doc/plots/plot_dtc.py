#!/usr/bin/env python3
"""Generates doc/plots/dtc_tt.png: the DTC's delay against code at tt, with its INL.

    python3 doc/plots/plot_dtc.py [CSV] [PNG]

CSV defaults to the dtc bench's run folder at tt,
build/signoff/belfry.sim.dtc/spec/dtc/tt/dtc_delay.csv, written by
`signoff sim signoff/belfry.toml dtc --corner tt` (columns code, delay_ns, inl_ps, measured).
"""
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent.parent
src = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/signoff/belfry.sim.dtc/spec/dtc/tt/dtc_delay.csv"
dst = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "doc/plots/dtc_tt.png"

rows = [r for r in csv.DictReader(line for line in open(src) if not line.startswith("#"))]
code = [int(r["code"]) for r in rows]
delay = [float(r["delay_ns"]) for r in rows]
inl = [float(r["inl_ps"]) for r in rows]
loop = [(int(r["code"]), float(r["inl_loop_ps"])) for r in rows if r.get("inl_loop_ps")]
meas = [(int(r["code"]), float(r["delay_ns"]), float(r["inl_ps"])) for r in rows if r["measured"] == "1"]

fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
ax.plot(code, delay, color="tab:blue", lw=1.5, label="delay")
ax.plot([m[0] for m in meas], [m[1] for m in meas], ".", color="tab:blue", ms=3, label="simulated codes")
ax.set_xlabel("code")
ax.set_ylabel("delay from in to out (ns)", color="tab:blue")
ax.set_xlim(0, 1023)
ax2 = ax.twinx()
ax2.plot(code, inl, color="tab:red", lw=1.2, label="INL")
if loop:
    ax2.plot([x[0] for x in loop], [x[1] for x in loop], color="tab:orange", lw=1.2, ls="--", label="INL loop")
ax2.set_ylabel("INL, end-point line (ps)", color="tab:red")
rng = delay[-1] - delay[0]
inl_loop = f", loop codes 0-{loop[-1][0]} {max(abs(x[1]) for x in loop):.2f} ps" if loop else ""
ax.set_title(f"dtc at tt: range {rng:.3f} ns, LSB {rng / 1023 * 1e3:.3f} ps, "
             f"INL {max(abs(v) for v in inl):.2f} ps{inl_loop}", fontsize=9)
ax.grid(True, alpha=0.3)
lines = ax.get_legend_handles_labels()[0] + ax2.get_legend_handles_labels()[0]
names = ["delay", "simulated codes", "INL, codes 0-1023"] + (["INL, the loop's codes"] if loop else [])
ax.legend(lines, names, loc="upper left", fontsize=8)
fig.tight_layout()
fig.savefig(dst)
print(f"wrote {dst}")
