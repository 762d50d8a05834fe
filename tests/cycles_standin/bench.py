#!/usr/bin/env python3
"""Development only: the ten transistor cycles alone, on a stand-in of the settling run's handover
(this corner's DCO and DTC decks, and the state row of tests/cycles_standin/state.py), as bench
`cycles` of build/cycles.toml (tests/cycles_standin/config.py writes it):

    python3 tests/cycles_standin/config.py
    CYCLES_STAGE=char signoff sim build/cycles.toml cycles --corner tt
    python3 tests/cycles_standin/state.py tt
    signoff sim build/cycles.toml cycles --corner tt

The characterisation is kept in build/standin_CORNER.json, so that a rerun skips it; signoff's own
runs never use this file."""
import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import run as runner          # noqa: E402
import loop_full as full      # noqa: E402

CACHE = ROOT / "build"


def characterise(ctx):
    """The band for channel 18 and its fine table (every eighth code, interpolated between), the
    DTC's code-0 delay and LSB, as benches/loop_full.py measures them."""
    path = CACHE / f"standin_{ctx.corner}.json"
    if path.exists():
        return json.loads(path.read_text())
    cells = {"dco": "dco", "quad": "quad", "bias": "bias"}
    band = full.choose_band(ctx, cells, "", full.F_DCO)
    codes = list(range(0, 64, 8)) + [63]
    with ThreadPoolExecutor(max_workers=int(os.environ.get("CHAR_WORKERS", "3"))) as pool:
        freqs = list(pool.map(lambda f: full.dco_frequency(ctx, cells, "", band["c"], f), codes))
        delays = list(pool.map(lambda d: full.dtc_delay(ctx, "dtc", "bias", "", d), (0, 256, 768)))
    table = [float(x) for x in np.interp(range(64), codes, freqs)]
    out = {"band": band, "codes": codes, "freqs": freqs, "table": table,
           "dtc_delay0_s": delays[0], "dtc_lsb_s": (delays[2] - delays[1]) / 512}
    path.write_text(json.dumps(out, indent=1))
    return out


def handover(ctx, char):
    """The settling run's handover as it would be, but with no ratio-pair delay (they cancel in the
    difference of the two runs) and the state row of tests/cycles_standin/state.py."""
    band = char["band"]
    kp, ki, _, _ = full.loop_gains(band["kdco_hz"])
    lsb = char["dtc_lsb_s"]
    fine = band["f_word"]
    return {
        "logic": dict(band=band["c"], fine=fine, frac=full.FRAC_CODE, kp=kp, ki=ki,
                      dtc_gain=full.T_I / lsb, dtc_offset=1.0),
        "state_file": CACHE / f"standin_state_{ctx.corner}.log",
        "fine_table_hz": char["table"],
        "pair_delays_s": {(a, b): 0.0 for a in range(23, 27) for b in range(23, 27)},
        "kdco_hz": band["kdco_hz"], "dtc_lsb_s": lsb, "dtc_delay0_s": char["dtc_delay0_s"],
        "f_channel_hz": full.F_LO, "band_c": band["c"], "fine_preset": fine,
    }


def main():
    ctx = runner.Context("cycles")
    char = characterise(ctx)
    hand = handover(ctx, char)
    stage = os.environ.get("CYCLES_STAGE", "all")
    if stage == "char":
        figures = {"band_c": char["band"]["c"], "fine": char["band"]["f_word"]}
    else:
        import loop_cycles
        figures = loop_cycles.cycles(ctx, hand)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
