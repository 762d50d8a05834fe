#!/usr/bin/env python3
"""Development only: the stand-in state row of a corner, belfry_cosim (DUMP = 1) locked around the
RTL plant with that corner's DCO and DTC figures (build/standin_CORNER.json). The row is taken 20
cycles before lock_det's lock, in acquisition with the phase lock-in done, as the settling run's
end state will be.

    python3 tests/cycles_standin/state.py CORNER"""
import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import loop_full as full  # noqa: E402
import loop_cycles as lc  # noqa: E402

corner = sys.argv[1]
char = json.loads((ROOT / "build" / f"standin_{corner}.json").read_text())
band = char["band"]
kp, ki, _, _ = full.loop_gains(band["kdco_hz"])
folder = ROOT / "build" / f"standin_{corner}"
folder.mkdir(exist_ok=True)
params = {"F0": char["table"][0], "KDCO": band["kdco_hz"], "T_DTC0": char["dtc_delay0_s"] * 1e12,
          "LSB": char["dtc_lsb_s"] * 1e12, "KP": kp, "KI": ki, "FINE": band["f_word"], "BAND": band["c"]}
import logic  # noqa: E402
import state_list  # noqa: E402
state_list.write(folder)
cmd = ["iverilog", "-g2012", "-DBELFRY_STATE", f"-I{folder}", "-s", "standin_tb", "-o", "tb.vvp"]
cmd += [f"-Pstandin_tb.{k}={v}" for k, v in params.items()]
cmd += [str(Path(__file__).resolve().parent / "standin_tb.sv"), str(ROOT / "tests" / "rtl" / "plant.sv")]
cmd += logic.sources()
subprocess.run(cmd, cwd=folder, check=True)
subprocess.run(["vvp", "-n", "tb.vvp"], cwd=folder, check=True, stdout=subprocess.DEVNULL)
rows = lc.model_cycles.read_rows(folder / "state.log")
first_lock = next(i for i, (r, _) in enumerate(rows) if r["u_lock.locked"])
pick = first_lock - 20
r = rows[pick][0]
assert r["u_align.state"] == 3 and r["u_align.ki_shift"] == 0 and not r["u_lock.locked"], r
lines = (folder / "state.log").read_text().splitlines()
(ROOT / "build" / f"standin_state_{corner}.log").write_text(lines[0] + "\n" + lines[1 + pick] + "\n")
print(corner, "row", pick, "acc", r["u_pi.acc_q"] / 2 ** 14, "d", (r["u_dtc.d_lo"] if r["early_q"] else r["u_dtc.d_hi"]), "n64", r["u_lock.n64"])
