#!/usr/bin/env python3
"""Bench logic: the RTL bench (tests/rtl/run.sh) and the reset test in Icarus, as figures.

    failures         cases that failed; a listed miss is not one
    misses           listed misses, each also printed by name
    passes           cases that passed
    unknown_outputs  x or z samples of belfry_logic's outputs from reset through lock
    reset_lock_us    when the reset test's loop locked
"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASE = re.compile(r"^(PASS|FAIL|MISS)\s+(\S+)\s*(.*)$")
TOTAL = re.compile(r"^(\d+) passed, (\d+) failed$")
UNKNOWN = re.compile(r"^UNKNOWN (\S+) (\d+)$")
RESULT = re.compile(r"^RESULT (PASS|FAIL) .*?lock_us=([-\d.]+)")
OUTPUTS = ["rdata", "c", "f", "p", "d", "cnt_en", "bias_en", "dco_en", "lock"]


class LogicBenchError(Exception):
    pass


def read_rtl_bench(text):
    """Counts of the RTL bench's case lines, checked against its closing line."""
    counts = {"PASS": 0, "FAIL": 0, "MISS": 0}
    misses, total = [], None
    for line in text.splitlines():
        match = CASE.match(line)
        if match:
            counts[match.group(1)] += 1
            if match.group(1) == "MISS":
                misses.append(match.group(2))
        match = TOTAL.match(line.strip())
        if match:
            total = (int(match.group(1)), int(match.group(2)))
    if total is None:
        raise LogicBenchError("the RTL bench printed no closing 'N passed, N failed' line")
    if total != (counts["PASS"], counts["FAIL"]):
        raise LogicBenchError(f"the RTL bench's case lines ({counts}) disagree with its total {total}")
    if sum(counts.values()) == 0:
        raise LogicBenchError("the RTL bench ran no case")
    return counts, misses


def read_reset_test(text):
    """Unknown samples by output, and the lock time; a run that never locked is undecided."""
    unknown = {}
    for line in text.splitlines():
        match = UNKNOWN.match(line.strip())
        if match:
            unknown[match.group(1)] = int(match.group(2))
    missing = [name for name in OUTPUTS if name not in unknown]
    if missing:
        raise LogicBenchError(f"the reset test gave no count for {missing}")
    result = next((RESULT.match(l.strip()) for l in text.splitlines() if l.startswith("RESULT ")), None)
    if result is None:
        raise LogicBenchError("the reset test printed no RESULT line with its lock time")
    lock_us = float(result.group(2))
    if lock_us <= 0:
        raise LogicBenchError("the reset test's loop never locked, so the run is undecided")
    return unknown, lock_us


def run_rtl_bench(work):
    env = dict(os.environ, RTL_WORK=str(work / "rtl"))
    done = subprocess.run(["bash", str(ROOT / "tests/rtl/run.sh")], env=env, text=True,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    return done.stdout


def run_reset_test(work):
    folder = work / "reset"
    folder.mkdir(parents=True, exist_ok=True)
    sources = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv"))
    tests = [str(ROOT / "tests/rtl" / name) for name in ("plant.sv", "plant_bands.sv", "tb_reset.sv")]
    build = subprocess.run(["iverilog", "-g2012", "-s", "tb_reset", "-o", str(folder / "reset.vvp"),
                            *sources, *tests], text=True, stdout=subprocess.PIPE,
                           stderr=subprocess.STDOUT)
    if build.returncode != 0:
        raise LogicBenchError("the reset test did not build:\n" + build.stdout)
    done = subprocess.run(["vvp", "-n", str(folder / "reset.vvp")], cwd=folder, text=True,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    return done.stdout


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", "build/logic_bench")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        rtl = run_rtl_bench(work)
        print(rtl)
        counts, misses = read_rtl_bench(rtl)
        reset = run_reset_test(work)
        print(reset)
        unknown, lock_us = read_reset_test(reset)
    except (LogicBenchError, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    for name in misses:
        print(f"listed miss: {name}")
    print(f"failures = {counts['FAIL']}")
    print(f"misses = {counts['MISS']}")
    print(f"passes = {counts['PASS']}")
    print(f"unknown_outputs = {sum(unknown.values())}")
    print(f"reset_lock_us = {lock_us:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
