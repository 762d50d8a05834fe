#!/usr/bin/env python3
"""Generates doc/plots/dco_tuning_tt.png: the DCO's tuning curves at tt (all 64 coarse bands at
fine code 0 and 63, frequency against the coarse code c).

    python3 doc/plots/plot_dco.py [CSV] [PNG]

CSV is the table that the dco bench writes into its run folder (default: the tt run of
`signoff sim signoff/belfry.toml dco --corner tt`); it is not committed.
"""
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent.parent
CSV = ROOT / "build/signoff/belfry.sim.dco/spec/dco/tt/dco_tuning.csv"
PNG = ROOT / "doc/plots/dco_tuning_tt.png"


def main(argv):
    src = Path(argv[1]) if len(argv) > 1 else CSV
    dst = Path(argv[2]) if len(argv) > 2 else PNG
    rows = list(csv.DictReader(open(src)))
    c = [int(r["c"]) for r in rows]
    f0 = [float(r["f_fine0_hz"]) / 1e9 for r in rows]
    f63 = [float(r["f_fine63_hz"]) / 1e9 for r in rows]
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    ax.vlines(c, f63, f0, color="0.75", linewidth=3, label="fine range of each band")
    ax.plot(c, f0, ".-", color="tab:blue", markersize=3, linewidth=0.8, label="fine code 0")
    ax.plot(c, f63, ".-", color="tab:red", markersize=3, linewidth=0.8, label="fine code 63")
    ax.axhspan(4.78, 4.99, color="tab:green", alpha=0.12, label="bands must cover 4.78-4.99 GHz")
    ax.set_xlabel("coarse code c")
    ax.set_ylabel("DCO frequency (GHz)")
    ax.set_title("belfry-synth DCO tuning curves, tt (1.20 V, 27 C, coil Q 11)")
    ax.set_xlim(-1, 64)
    ax.grid(True, linewidth=0.3)
    ax.legend(fontsize=8, loc="lower left")
    fig.tight_layout()
    fig.savefig(dst)
    print(f"wrote {dst}")


if __name__ == "__main__":
    main(sys.argv)
