#!/usr/bin/env python3
"""Run a long command and show the progress lines that the loop bench writes as it goes.

    benches/follow.py FOLDER -- COMMAND...

signoff keeps a bench's output until the bench ends; the loop bench also writes the simulated time
reached to TAG.progress files in its run folder (benches/run.py). This prints each new line of
every *.progress file under FOLDER as it appears, then the command's own output, and exits with
the command's status. It only shows; it stops nothing.
"""
import subprocess
import sys
import time
from pathlib import Path


def main(argv):
    if "--" not in argv or argv.index("--") != 2:
        print(__doc__, file=sys.stderr)
        return 2
    folder, command = Path(argv[1]), argv[3:]
    seen = {}
    proc = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    output = []

    def show():
        for path in sorted(folder.rglob("*.progress")) if folder.exists() else []:
            lines = path.read_text().splitlines()
            for line in lines[seen.get(path, 0):]:
                print(f"[{path.parent.name}] {line}", flush=True)
            seen[path] = len(lines)

    import threading
    reader = threading.Thread(target=lambda: output.extend(proc.stdout), daemon=True)
    reader.start()
    while proc.poll() is None:
        show()
        time.sleep(20)
    reader.join()
    show()
    sys.stdout.write("".join(output))
    return proc.returncode


if __name__ == "__main__":
    sys.exit(main(sys.argv))
