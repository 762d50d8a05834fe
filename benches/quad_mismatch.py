"""quad_mismatch bench: the I/Q error's mismatch sensitivity, one device group at a time.

    signoff sim signoff/belfry.toml quad_mismatch --corner tt

Bench quad's main run (the DCO on its coil, the quad, mmd_load on I and Q, no range sweep) with
the kit's mismatch models, where every device's mismatch is off but those of one group. Each group
runs the same SAMPLES seeds; the figure is the I/Q error's standard deviation with that group alone,
and the groups' root sum of squares is set beside the deviation with every device on.
"""
import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import quad
import run as runner

SAMPLES = 24
WORKERS = int(os.environ.get("QUAD_MISMATCH_WORKERS", "6"))
WIRE_FF = 170.65                           # bench quad's wiring at tt (180 fF less mmd_load's input)

GROUPS = {
    "clock_master": ("quad", ["xmcm1", "xmcm2"]),
    "clock_slave": ("quad", ["xmcs1", "xmcs2"]),
    "sense_master": ("quad", ["xmsm1", "xmsm2"]),
    "sense_slave": ("quad", ["xmss1", "xmss2"]),
    "hold_master": ("quad", ["xmhm1", "xmhm2"]),
    "hold_slave": ("quad", ["xmhs1", "xmhs2"]),
    "load_master": ("quad", ["xrm1", "xrm2"]),
    "load_slave": ("quad", ["xrs1", "xrs2"]),
    "pair_i": ("quad", ["xmbi1", "xmbi2"]),
    "pair_q": ("quad", ["xmbq1", "xmbq2"]),
    "load_i": ("quad", ["xrbi1", "xrbi2"]),
    "load_q": ("quad", ["xrbq1", "xrbq2"]),
    "tails": ("quad", ["xmb", "xmtm", "xmts", "xmtbi", "xmtbq"]),
    "coupling": ("quad", ["xcp", "xcn"]),
    "gate_bias": ("quad", ["xrgp", "xrgn", "xrv1", "xrv2"]),
    "dco": ("dco", None),
    "coil": ("coil", None),
    "mmd_load": ("mmd_load", None),
}


def fail(message):
    raise runner.BenchError(message)


def mismatch_models(folder):
    """A copy of the kit's models whose mismatch is off unless an instance sets mm_ok=1."""
    source = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    target = folder / "models"
    if target.exists():
        shutil.rmtree(target)
    shutil.copytree(source, target)
    for path in target.glob("*mismatch*.lib"):
        path.write_bytes(path.read_bytes().replace(b"mm_ok=1", b"mm_ok=0"))
    return target


def mismatch_header(header, models):
    """The corner's header on the copied models, each .lib section by its _mismatch twin."""
    lines = []
    for line in header.read_text().splitlines():
        match = re.match(r"^\.lib\s+(\S+)\s+(\S+)\s*$", line)
        if match:
            path, section = Path(match.group(1)), match.group(2)
            if not section.startswith("dio") and not section.endswith("_mismatch"):
                section += "_mismatch"
            line = f".lib {models / path.name} {section}"
        elif line.startswith(".include") and "/models/" in line:
            line = f".include {models / Path(line.split()[-1]).name}"
        elif line.startswith(".option"):
            line = re.sub(r"\bseed=\d+\s*", "", line)
        lines.append(line)
    return "\n".join(lines) + "\n"


def netlist_with(text, cell, devices):
    """The cells with mm_ok=1 on the named devices of one subcircuit (all of its devices with None)."""
    out, inside = [], None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = words[1]
        elif words and words[0].lower() == ".ends":
            inside = None
        elif inside == cell and words and words[0][0].lower() == "x":
            if devices is None or words[0] in devices:
                line += " mm_ok=1"
        out.append(line)
    return "\n".join(out) + "\n"


def one_run(folder, deck, seed):
    folder.mkdir(parents=True, exist_ok=True)
    runner.write_spiceinit(folder)
    (folder / "quad.sp").write_text(deck.replace("@SEED@", str(seed)))
    done = subprocess.run(["ngspice", "-b", "quad.sp"], cwd=folder, stdout=subprocess.PIPE,
                          stderr=subprocess.PIPE, text=True)
    output = done.stdout + "\n" + done.stderr
    (folder / "quad.log").write_text(output)
    if done.returncode != 0:
        fail(f"{folder.name}: ngspice exited {done.returncode}")
    runner.check_log(output, set())
    t, columns = quad.read(folder / "quad_main.txt", quad.T_FROM)
    tank = quad.period(t, columns[0])
    if tank is None:
        fail(f"{folder.name}: the DCO does not run")
    phase, cycle = quad.iq_phase_deg(t, columns[1], columns[2])
    if abs(cycle / (2 * tank) - 1.0) > 0.01:
        fail(f"{folder.name}: I runs at {1e-9 / cycle:.4f} GHz, not half the clock")
    return phase - 90.0 if abs(phase - 90.0) < abs(phase - 270.0) else phase - 270.0


def run(ctx):
    vdd = ctx.vdd if ctx.vdd is not None else 1.2
    band = quad.BAND.get(ctx.corner)
    if band is None:
        fail(f"no band for corner {ctx.corner!r}")
    models = mismatch_models(ctx.dir)
    header = ctx.dir / "header_mismatch.spice"
    header.write_text(mismatch_header(ctx.header, models))
    cells = ctx.netlist.read_text()

    quad.SWEEP_GHZ = []
    body = quad.main_deck(vdd, band, WIRE_FF).splitlines()
    jobs = []
    for group, (cell, devices) in list(GROUPS.items()) + [("all", (None, None))]:
        if cell is None:
            netlist = cells
            for other_cell, other_devices in GROUPS.values():
                netlist = netlist_with(netlist, other_cell, other_devices)
        else:
            netlist = netlist_with(cells, cell, devices)
        path = ctx.dir / f"cells_{group}.spice"
        path.write_text(netlist)
        deck = "\n".join([body[0], f".include {header}", ".option seed=@SEED@", f".include {path}",
                          f".include {ctx.root / 'benches' / 'timestep.inc'}"] + body[1:]) + "\n"
        for seed in range(1, SAMPLES + 1):
            jobs.append((group, seed, ctx.dir / f"{group}_{seed}", deck))

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        errors = list(pool.map(lambda job: one_run(job[2], job[3], job[1]), jobs))
    by_group = {}
    for (group, _, _, _), error in zip(jobs, errors):
        by_group.setdefault(group, []).append(error)

    result = {}
    for group, values in by_group.items():
        result[f"sigma_{group}_deg"] = float(np.std(values, ddof=1))
        result[f"mean_{group}_deg"] = float(np.mean(values))
    result["sigma_rss_deg"] = math.sqrt(sum(result[f"sigma_{g}_deg"] ** 2 for g in GROUPS))
    return result
