#!/usr/bin/env python3
"""Generates doc/plots/model_hop_tt.png: the hop from channel 11 to 26 in the model, at its worst
starting phase, gear on and fixed gain: the frequency of I over 1 us windows (DR-01).

    python3 doc/plots/plot_model_hop.py [FOLDER] [PNG]

FOLDER defaults to the model bench's run folder at tt, build/signoff/belfry.sim.model/spec/model/tt,
written by `signoff sim signoff/belfry.toml model --corner tt` (hop_gear.csv, hop_fixed.csv:
t_window_end_s, err_ppm; model_figures.json).
"""
import csv
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent.parent
folder = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/signoff/belfry.sim.model/spec/model/tt"
dst = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "doc/plots/model_hop_tt.png"
figs = json.load(open(folder / "model_figures.json"))

fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
for mode, color in (("gear", "tab:blue"), ("fixed", "tab:orange")):
    rows = list(csv.DictReader(open(folder / f"hop_{mode}.csv")))
    t = [float(r["t_window_end_s"]) * 1e6 for r in rows]
    e = [float(r["err_ppm"]) for r in rows]
    ax.plot(t, e, color=color, lw=1.0,
            label=f"{mode}: {figs[f'hop_{mode}_us']:.1f} us (phase {figs[f'hop_{mode}_worst_phase']:.2f})")
    ax.axvline(figs[f"hop_{mode}_us"], color=color, ls=":", lw=0.8)
ax.axhspan(-40, 40, color="tab:green", alpha=0.15, label="+-40 ppm")
ax.set_ylim(-400, 400)
ax.set_xlim(0, max(40, min(140, max(figs['hop_gear_us'], figs['hop_fixed_us']) + 10)))
ax.set_xlabel("end of the 1 us window, from the channel write (us)")
ax.set_ylabel("frequency error of I (ppm)")
ax.set_title(f"hop 11 -> 26, band search included, {folder.name} (model)", fontsize=10)
ax.grid(True, lw=0.3)
ax.legend(fontsize=7, loc="upper right")
fig.tight_layout()
fig.savefig(dst)
print(f"wrote {dst}")
