#!/usr/bin/env python3
"""Generates doc/plots/model_pn_ss.png: phase noise at I and Q by source, tracking, channel 18, at ss.

    python3 doc/plots/plot_model_pn.py [CSV] [PNG]

CSV defaults to the model bench's run folder at ss,
build/signoff/belfry.sim.model/spec/model/ss/pn_by_source.csv, written by
`signoff sim signoff/belfry.toml model --corner ss` (columns f_hz, then L in dBc/Hz of each source,
then total). Sources the bench did not measure are all at -300 dBc/Hz and are left out.
"""
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent.parent
src = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/signoff/belfry.sim.model/spec/model/ss/pn_by_source.csv"
dst = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "doc/plots/model_pn_ss.png"
corner = src.parent.name

rows = list(csv.DictReader(open(src)))
f = [float(r["f_hz"]) for r in rows]
fig, ax = plt.subplots(figsize=(6.4, 4.2), dpi=100)
left_out = []
for name in rows[0]:
    if name == "f_hz":
        continue
    y = [float(r[name]) for r in rows]
    if max(y) < -250:
        left_out.append(name.replace("_", " "))
        continue
    style = dict(color="black", lw=2.0) if name == "total" else dict(lw=1.0)
    ax.semilogx(f, y, label=name.replace("_", " "), **style)
ax.axvline(3.5e6, color="grey", ls=":", lw=0.8)
ax.axhline(-110, color="tab:red", ls="--", lw=0.8, label="row phase_noise, -110 at 3.5 MHz")
ax.set_xlim(f[0], f[-1])
ax.set_ylim(-180, -80)
ax.set_xlabel("offset (Hz)")
ax.set_ylabel("L(f) at I and Q (dBc/Hz)")
ax.set_title(f"phase noise by source, tracking, channel 18, {corner} (model)", fontsize=10)
ax.grid(True, which="both", lw=0.3)
ax.legend(fontsize=7, ncol=2, loc="lower left")
if left_out:
    ax.text(0.99, 0.97, "not measured: " + ", ".join(left_out), transform=ax.transAxes, ha="right",
            va="top", fontsize=7)
fig.tight_layout()
fig.savefig(dst)
print(f"wrote {dst}")
