#!/usr/bin/env python3
"""Print each bench's figures by corner, as Markdown tables, from a sign-off run's folders.

    python3 doc/figures.py [FOLDER]        (default build/signoff)

It reads the command.log of every bench run below FOLDER/*/spec/BENCH/CORNER/ (what benches/run.py
printed: `name = number` lines) and prints one table a bench, a row a figure, a column a corner
(the mismatch samples of a row with samples are left out: the row's statistic is in the results
table). The datasheet's block tables are this script's output, pasted with the run named. It fails
when it finds no figures.
"""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$")
CORNERS = ("tt", "ss", "ff")


def figures(log):
    out = {}
    for line in log.read_text(errors="replace").splitlines():
        m = FIGURE.match(line.strip())
        if m:
            out[m.group(1)] = m.group(2)
    return out


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "signoff"
    table = {}
    for log in sorted(folder.glob("*/spec/*/*/command.log")):
        bench, corner = log.parent.parent.name, log.parent.name
        if corner not in CORNERS:
            continue
        table.setdefault(bench, {})[corner] = figures(log)
    if not any(any(c.values()) for c in table.values()):
        print(f"no bench figures below {folder}", file=sys.stderr)
        return 1
    for bench, by_corner in sorted(table.items()):
        names = list(dict.fromkeys(n for c in CORNERS for n in by_corner.get(c, {})))
        print(f"\n### {bench}\n")
        print("| figure | " + " | ".join(CORNERS) + " |")
        print("|---|" + "---|" * len(CORNERS))
        for name in names:
            cells = []
            for c in CORNERS:
                v = by_corner.get(c, {}).get(name)
                cells.append(f"{float(v):.4g}" if v is not None else "")
            print(f"| {name} | " + " | ".join(cells) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
