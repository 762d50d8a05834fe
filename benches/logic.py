"""The loop's logic for the closed-loop deck: compile the co-simulation top with the register
overrides of a run, and the logic's power (flow/logic_power.sh)."""
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def sources():
    folder = ROOT / "rtl"
    files = sorted(folder.glob("*.sv"))
    if not files:
        raise RuntimeError(f"no SystemVerilog sources in {folder}")
    return [str(f) for f in files]


def compile_cosim(ctx, out, band, fine, frac, kp, ki, dtc_gain, dtc_offset=1.0, extra_files=(),
                  top="belfry_cosim"):
    """dtc_gain in DTC codes per period of I (the top takes it as 10.8 fixed point), dtc_offset in
    periods of I (signed 2.16); kp and ki are already 6.14 words."""
    params = {"BAND": band, "FINE": fine, "FRAC": frac, "KP": kp, "KI": ki,
              "DTC_GAIN": round(dtc_gain * 2 ** 8), "DTC_OFFSET": round(dtc_offset * 2 ** 16)}
    cmd = ["iverilog", "-g2012", "-s", top, "-o", str(out)]
    cmd += [f"-P{top}.{k}={v}" for k, v in params.items()] + sources() + list(extra_files)
    done = subprocess.run(cmd, cwd=ctx.dir, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (ctx.dir / "logic_compile.log").write_text(" ".join(cmd) + "\n" + done.stdout)
    if done.returncode != 0:
        raise RuntimeError(f"iverilog failed: {done.stdout[-2000:]}")


def power_mw(ctx):
    """The logic's power from flow/logic_power.sh (Yosys netlist, kit's typical Liberty, OpenSTA
    with the RTL bench's activity), or None where that script is not there yet."""
    script = ROOT / "flow" / "logic_power.sh"
    if not script.exists():
        return None
    done = subprocess.run(["bash", str(script), str(ctx.dir / "logic_power")], cwd=ROOT,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (ctx.dir / "logic_power.log").write_text(done.stdout)
    if done.returncode != 0:
        raise RuntimeError(f"flow/logic_power.sh failed; see {ctx.dir / 'logic_power.log'}")
    for line in done.stdout.splitlines():
        if line.startswith("logic_power_mw = "):
            return float(line.split("=")[1])
    raise RuntimeError("flow/logic_power.sh printed no logic_power_mw")
