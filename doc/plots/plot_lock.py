#!/usr/bin/env python3
"""Generates doc/plots/lock_tt.png: the lock transient of the closed transistor loop at tt.

    python3 doc/plots/plot_lock.py [RUN_FOLDER [WHAT]]

RUN_FOLDER is the whole deck's run folder (default: the one `make loop-full CORNER=tt` leaves,
build/signoff/belfry.sim.loop_full/spec/loop_full/tt); the bench writes there crossings.npy, the times of
I's rising zero crossings, and phase_per_cycle.txt, ckdiv - ref_d at each ref_d edge. The upper
plot shows the frequency error of I against 2.440 GHz averaged over 100 ns and over 1 us, with the
+-40 ppm lock limit; the lower one ckdiv - ref_d on every reference cycle, with the +-100 ps limit
of the lock row and the reference's 10 ps phase step (benches/loop_full.py T_STEP). WHAT names the blocks' views in the
title (default: every block as transistors).
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
from loop_full import T_STEP  # noqa: E402

F_LO = 2.440e9


def averaged(crossings, window, step):
    times, errors = [], []
    for t0 in np.arange(crossings[0], crossings[-1] - window, step):
        inside = crossings[(crossings >= t0) & (crossings <= t0 + window)]
        freq = (inside.size - 1) / (inside[-1] - inside[0])
        times.append((t0 + window / 2) * 1e6)
        errors.append((freq / F_LO - 1) * 1e6)
    return np.array(times), np.array(errors)


def main(argv):
    folder = (Path(argv[1]) if len(argv) > 1
              else ROOT / "build/signoff/belfry.sim.loop_full/spec/loop_full/tt")
    crossings = np.load(folder / "crossings.npy")
    phase = np.loadtxt(folder / "phase_per_cycle.txt")
    fig, (ax, bx) = plt.subplots(2, 1, figsize=(6.4, 6.0), dpi=100, sharex=True)
    t, e = averaged(crossings, 100e-9, 20e-9)
    ax.plot(t, e, lw=0.8, label="100 ns average")
    t, e = averaged(crossings, 1e-6, 50e-9)
    ax.plot(t, e, lw=1.6, label="1 us average (the lock figure)")
    ax.axhline(40, color="k", ls="--", lw=0.8)
    ax.axhline(-40, color="k", ls="--", lw=0.8, label="+-40 ppm")
    ax.set_ylim(-600, 600)
    ax.set_ylabel("frequency error of I (ppm)")
    what = argv[2] if len(argv) > 2 else "every block as transistors"
    ax.set_title(f"belfry-synth loop at tt, channel 18: {what}", fontsize=9)
    ax.legend(fontsize=8)
    bx.plot(phase[:, 0] * 1e6, phase[:, 1] * 1e12, ".", ms=2, label="ckdiv - ref_d, each reference cycle")
    bx.axhline(100, color="k", ls="--", lw=0.8)
    bx.axhline(-100, color="k", ls="--", lw=0.8, label="+-100 ps")
    bx.axvline(T_STEP * 1e6, color="grey", lw=0.6, label="10 ps reference step")
    bx.set_ylim(-150, 150)
    bx.set_xlabel("time (us)")
    bx.set_ylabel("ckdiv - ref_d (ps)")
    bx.legend(fontsize=8, loc="lower right")
    fig.tight_layout()
    out = ROOT / "doc" / "plots" / "lock_tt.png"
    fig.savefig(out)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
