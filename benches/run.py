#!/usr/bin/env python3
"""Run one bench of belfry-synth at the corner that signoff sets, and print its figures.

    benches/run.py BENCH

signoff starts this from the project's root with SIGNOFF_HEADER (models, temperature, corner
parameters), SIGNOFF_NETLIST (the cells) and SIGNOFF_DIR (this run's own folder) set. A bench is
either a plain deck, benches/BENCH.sp, or a driver, benches/BENCH.py, whose run(ctx) runs one or
more decks through ctx.ngspice() and returns its figures. Figures are printed as `name = number`.

Any ngspice error, aborted analysis, failed measure not listed on a `* may_fail:` line of the deck,
missing figure or non-finite value ends the run with exit status 1 and prints no figure.
"""
import importlib.util
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))           # drivers import their helpers from benches/
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
ERROR = re.compile(
    r"(^\s*error\b|\berror:|timestep too small|simulation\(s\) aborted|"
    r"no such vector|could not find|unknown model|can't find|not available or has zero length|"
    r"singular matrix|too many iterations|undefined|is not a valid)",
    re.IGNORECASE,
)
FAILED_MEAS = re.compile(r"^\s*meas\s+\S+\s+(\S+)\s.*failed!", re.IGNORECASE)
MEAS_ERROR = re.compile(r"^\s*error:\s*measure\s+(\S+)\s", re.IGNORECASE)
PROGRESS = re.compile(r"Reference value\s*:\s*(\S+)")
BENIGN = re.compile(r"(no compatibility mode|gmin stepping|source stepping)", re.IGNORECASE)


class BenchError(Exception):
    """A bench that did not give a trustworthy result."""


def parse_figures(text):
    """The `name = number` lines of a log, in order; a later line of the same name wins."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if NUMBER.match(value):
            figures[name] = float(value)
        elif value.lower() in ("nan", "inf", "-inf", "+inf"):
            figures[name] = float(value)
    return figures


def may_fail(deck_text):
    """Measures a deck allows to fail, from its `* may_fail: a b c` lines."""
    names = set()
    for line in deck_text.splitlines():
        match = re.match(r"^\*\s*may_fail:\s*(.*)$", line.strip(), re.IGNORECASE)
        if match:
            names.update(match.group(1).split())
    return names


def check_log(text, allowed):
    """Raise BenchError on any error line of an ngspice log, but measures in `allowed`, matched by
    their whole name (ngspice's ` meas ... NAME ... failed!` and `Error: measure  NAME  ...`)."""
    allowed = {a.lower() for a in allowed}
    problems = []
    for line in text.splitlines():
        failed = FAILED_MEAS.match(line)
        if failed:
            if failed.group(1).lower() not in allowed:
                problems.append(line.strip())
            continue
        named = MEAS_ERROR.match(line)
        if named and named.group(1).lower() in allowed:
            continue
        if ERROR.search(line) and not BENIGN.search(line):
            problems.append(line.strip())
    if problems:
        raise BenchError("ngspice reported: " + " | ".join(problems[:8]))


class Context:
    """What a driver sees of its run: the corner, the folder, and a way to run decks."""

    def __init__(self, bench):
        missing = [v for v in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(v)]
        if missing:
            raise BenchError("not set: " + ", ".join(missing) + " (run through signoff)")
        self.bench = bench
        self.root = ROOT
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.dir = Path(os.environ["SIGNOFF_DIR"])
        self.corner = os.environ.get("SIGNOFF_CORNER", "")
        self.vdd = float(os.environ["SIGNOFF_VDD"]) if os.environ.get("SIGNOFF_VDD") else None
        self.temp = float(os.environ["SIGNOFF_TEMP"]) if os.environ.get("SIGNOFF_TEMP") else None
        self.seed = os.environ.get("SIGNOFF_SEED", "")
        self.dir.mkdir(parents=True, exist_ok=True)
        write_spiceinit(self.dir)

    def compose(self, deck_text, extra=""):
        """The deck with the corner's header, the cells and the shared time step put after its title."""
        lines = deck_text.splitlines()
        title, body = lines[0], lines[1:]
        head = [
            title,
            f".include {self.header}",
            f".include {self.netlist}",
            f".include {ROOT / 'benches' / 'timestep.inc'}",
        ]
        if extra:
            head.append(extra)
        return "\n".join(head + body) + "\n"

    def ngspice(self, deck, tag, extra="", progress=None):
        """Run a deck (a path under benches/ or its text) in this run's folder; return its figures.
        With progress = the transient's stop time, the simulated time reached is printed to stderr
        and to TAG.progress in the run's folder at each tenth of it (a long run shows it is alive).
        No run is stopped by this script on seconds: the bench's `minutes` in signoff/belfry.toml
        is the only time stop (RV-02)."""
        text = Path(deck).read_text() if isinstance(deck, Path) else deck
        full = self.compose(text, extra)
        path = self.dir / f"{tag}.sp"
        path.write_text(full)
        log = self.dir / f"{tag}.log"
        if progress:
            returncode, output = run_with_progress(["ngspice", "-b", path.name], self.dir, tag,
                                                   progress)
        else:
            # stdout and stderr apart: ngspice's notes on stderr (gmin stepping) were seen cut
            # into the middle of an echoed figure when both shared one pipe
            done = subprocess.run(["ngspice", "-b", path.name], cwd=self.dir,
                                  stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
            returncode, output = done.returncode, done.stdout + "\n" + done.stderr
        log.write_text(output)
        if returncode != 0:
            raise BenchError(f"{tag}: ngspice exited {returncode}; see {log}")
        check_log(output, may_fail(text))
        figures = parse_figures(output)
        return figures


def run_with_progress(cmd, folder, tag, t_stop):
    """Run ngspice, reading its stdout as it comes; ngspice writes 'Reference value : T' there as
    the transient goes. At each tenth of t_stop reached, one line goes to stderr and TAG.progress.
    stderr is read apart (by a thread), so no note on it can cut an echoed figure."""
    import threading
    import time
    marks = [t_stop * k / 10 for k in range(1, 11)]
    kept, buffer, out = [], "", []
    with subprocess.Popen(cmd, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                          text=True) as proc, open(folder / f"{tag}.progress", "w") as note:
        reader = threading.Thread(target=lambda: out.append(proc.stderr.read()), daemon=True)
        reader.start()
        while True:
            chunk = proc.stdout.read(256)
            if not chunk:
                break
            buffer += chunk
            pieces = re.split(r"[\r\n]", buffer)
            buffer = pieces.pop()
            for piece in pieces:
                reached = PROGRESS.search(piece)
                if not reached:
                    kept.append(piece)
                    continue
                value = float(reached.group(1))
                while marks and value >= marks[0]:
                    line = f"{tag}: {marks[0] * 1e9:.0f} ns of {t_stop * 1e9:.0f} ns simulated ({time.strftime('%H:%M')})"
                    print(line, file=sys.stderr, flush=True)
                    note.write(line + "\n")
                    note.flush()
                    marks.pop(0)
        proc.wait()
        reader.join()
        kept.append(buffer)
        return proc.returncode, "\n".join(kept) + "\n" + "".join(out)


def block_ics(cell, instance):
    """The `.ic` line for one instance, from the `* .ic: NODE=VALUE ...` line of analog/CELL.sp
    (the initial conditions a block needs for its operating point), or "" where it has none."""
    path = ROOT / "analog" / f"{cell}.sp"
    for line in path.read_text().splitlines():
        match = re.match(r"^\*\s*\.ic:\s*(.*)$", line.strip())
        if match:
            pairs = [pair.split("=") for pair in match.group(1).split()]
            if not pairs or any(len(pair) != 2 for pair in pairs):
                raise BenchError(f"{path}: unreadable .ic line: {line}")
            return ".ic " + " ".join(f"v({instance}.{node})={value}" for node, value in pairs)
    return ""


def write_spiceinit(folder):
    """ngspice reads .spiceinit from its working folder: the kit's compiled models, one thread."""
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    lines = [f"osdi '{pdk / 'osdi' / name}'" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    for name in ("psp103.osdi", "r3_cmc.osdi"):
        if not (pdk / "osdi" / name).exists():
            raise BenchError(f"missing compiled model {pdk / 'osdi' / name}")
    lines += ["set num_threads=1", "set ngbehavior=hsa"]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(bench):
    ctx = Context(bench)
    driver = ROOT / "benches" / f"{bench}.py"
    deck = ROOT / "benches" / f"{bench}.sp"
    if driver.exists():
        spec = importlib.util.spec_from_file_location(f"bench_{bench}", driver)
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
        figures = module.run(ctx)
    elif deck.exists():
        figures = ctx.ngspice(deck, bench)
    else:
        raise BenchError(f"no bench {bench}: neither benches/{bench}.py nor benches/{bench}.sp")
    if not figures:
        raise BenchError(f"{bench}: no figure printed")
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"{bench}: {name} is {value}")
    return figures


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        figures = run(argv[1])
    except BenchError as exc:
        print(f"bench failed: {exc}", file=sys.stderr)
        return 1
    except Exception as exc:                         # a driver's crash is a failed run, never a pass
        print(f"bench failed: {type(exc).__name__}: {exc}", file=sys.stderr)
        raise
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    write_cpu_time(Path(os.environ["SIGNOFF_DIR"]))
    return 0


def write_cpu_time(folder):
    """The processor time of this bench and of every simulator it ran, for the record of CI's
    cost by bench (cpu_seconds.txt in the run's folder); no figure or gate reads it."""
    import resource
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    total = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    (folder / "cpu_seconds.txt").write_text(f"{total:.1f}\n")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
