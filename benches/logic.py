"""The loop's logic for the closed-loop deck: compile the co-simulation top with the register
overrides of a run, and the logic's power (flow/logic_power.sh)."""
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def sources():
    """The product's RTL and the co-simulation top that wraps it."""
    folder = ROOT / "rtl"
    files = sorted(folder.glob("*.sv"))
    if not files:
        raise RuntimeError(f"no SystemVerilog sources in {folder}")
    return [str(f) for f in files] + [str(ROOT / "benches" / "belfry_cosim.sv")]


def compile_cosim(ctx, out, band, fine, frac, kp, ki, dtc_gain, dtc_offset=1.0, extra_files=(),
                  top="belfry_cosim", **more):
    """dtc_gain in DTC codes per period of I (the top takes it as 10.8 fixed point), dtc_offset in
    periods of I (signed 2.16); kp and ki are already 2.14 words. `more` sets belfry_cosim's other
    parameters by name (kp_trk, ki_trk, ovr_dtc, open_loop, t_bias, t_dco, dump, deposit). The
    register list for DUMP and DEPOSIT is written beside `out` (benches/state_list.py)."""
    import state_list
    params = {"BAND": band, "FINE": fine, "FRAC": frac, "KP": kp, "KI": ki,
              "DTC_GAIN": round(dtc_gain * 2 ** 8), "DTC_OFFSET": round(dtc_offset * 2 ** 16)}
    params.update({name.upper(): int(value) for name, value in more.items()})
    folder = Path(out).parent
    state_list.write(folder)
    cmd = ["iverilog", "-g2012", "-DBELFRY_STATE", f"-I{folder}", "-s", top, "-o", str(out)]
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
