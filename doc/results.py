#!/usr/bin/env python3
"""Print the table of results from what signoff left in a build folder.

    python3 doc/results.py [FOLDER]        (default build/signoff)

It reads every spec/values.csv below FOLDER (written by `signoff run` and `signoff sim`) and prints
one Markdown row per row and corner: the figure, its limit as the limits file states it, and the
folder of the run it came from. It fails when it finds no values, so an empty table never passes.
"""
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def limits():
    data = tomllib.loads((ROOT / "signoff" / "belfry.limits.toml").read_text())
    table = {}
    for spec in data.get("spec", []):
        bound = []
        if "min" in spec:
            bound.append(f">= {spec['min']}")
        if "max" in spec:
            bound.append(f"<= {spec['max']}")
        table[spec["name"]] = (spec["figure"], " and ".join(bound), spec.get("unit", ""))
    return table


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "signoff"
    files = sorted(folder.glob("**/spec/values.csv"))
    if not files:
        print(f"no spec/values.csv below {folder}: run `make` or `signoff run` first", file=sys.stderr)
        return 1
    rows = limits()
    print("| row | figure | limit | corner | value | run folder |")
    print("|---|---|---|---|---|---|")
    for path in files:
        with path.open() as handle:
            for entry in csv.DictReader(handle):
                figure, bound, unit = rows.get(entry["row"], ("?", "?", entry.get("unit", "")))
                run = path.parent.parent.relative_to(folder) if path.is_relative_to(folder) else path
                print(f"| {entry['row']} | {figure} | {bound} {unit} | {entry['where']} | "
                      f"{float(entry['value']):.4g} | {run} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
