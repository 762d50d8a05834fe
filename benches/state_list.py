#!/usr/bin/env python3
"""Write belfry_state.svh, belfry_values.svh and belfry_force.svh: the list of belfry_logic's registers that
benches/belfry_cosim.sv dumps and the lines that deposit them, from the RTL itself.

    benches/state_list.py FOLDER

Yosys (read_slang) elaborates belfry_logic, flattens it and names each flip-flop after the variable
its always_ff drives ($driver$NAME, inside its instance). The list is written anew for every build,
so a register added to the RTL is dumped and deposited with no list kept by hand. An enumerated
state is forced through its own constants (Icarus wants no integer there), one case a value.
"""
import json
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = "belfry_logic"
DRIVER = re.compile(r"^(.*?)\$driver\$(.+)$")
ENUM = re.compile(r"typedef\s+enum\s+logic\s*(?:\[\d+:0\])?\s*\{(.*?)\}\s*(\w+)\s*;", re.S)


def enums(source):
    """{variable: [(value, constant), ...]} for the variables of an enumerated type in one file."""
    found = {}
    for body, type_name in ENUM.findall(source):
        members, value = [], 0
        for item in body.split(","):
            item = item.strip()
            if not item:
                continue
            match = re.match(r"^(\w+)\s*(?:=\s*(?:\d+'[dh])?(\w+))?$", item)
            if not match:
                raise RuntimeError(f"unread enum member {item!r}")
            if match.group(2) is not None:
                value = int(match.group(2), 0)
            members.append((value, match.group(1)))
            value += 1
        for var in re.findall(rf"^\s*{type_name}\s+(\w+)\s*;", source, re.M):
            found[var] = members
    return found


def registers(rtl_files):
    with tempfile.TemporaryDirectory() as folder:
        netlist = Path(folder) / "logic.json"
        script = (f"read_slang {' '.join(str(f) for f in rtl_files)} --top {TOP}; "
                  f"hierarchy -top {TOP}; proc; flatten; write_json {netlist}")
        done = subprocess.run(["yosys", "-q", "-p", script], stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True)
        if done.returncode != 0 or not netlist.exists():
            raise RuntimeError("yosys could not elaborate the logic:\n" + done.stdout[-2000:])
        cells = json.loads(netlist.read_text())["modules"][TOP]["cells"]
    names = {}
    for name, cell in cells.items():
        if "ff" not in cell["type"]:
            continue
        match = DRIVER.match(name)
        if not match:
            raise RuntimeError(f"flip-flop {name} is named after no variable")
        full = match.group(1) + match.group(2)
        instance, _, var = full.rpartition(".")
        source = ROOT / "rtl" / Path(cell["attributes"].get("src", "").split(":")[0]).name
        names[full] = (instance + "." if instance else "", var, source)
    if not names:
        raise RuntimeError("no flip-flop found in the logic")
    listed = []
    for full in sorted(names):
        instance, var, source = names.get(full, ("", "", ""))
        members = enums(source.read_text()).get(var) if source else None
        listed.append((full, instance, members))
    return listed


def write(folder):
    """belfry_state.svh: one `BELFRY_REG(NAME, INDEX) a register, for the dump and the header;
    belfry_values.svh: the values read for a deposit; belfry_force.svh: the lines that force them
    (Icarus forces from a plain variable only, never from a word of an array)."""
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    head = "// belfry_logic's registers, written by benches/state_list.py from rtl/ (do not edit)"
    names, values, force = [head], [head], [head]
    for i, (full, instance, members) in enumerate(registers(rtl)):
        names.append(f"`BELFRY_REG({full}, {i})")
        values.append(f"logic signed [63:0] state_{i};")
        if members:
            cases = " ".join(f"{v}: force dut.{full} = dut.{instance}{c};" for v, c in members)
            force.append(f"case (state_{i}) {cases} default: $fatal(1, \"state.in: {full} "
                         f"= %0d\", state_{i}); endcase")
        else:
            force.append(f"force dut.{full} = state_{i};")
    for name, lines in (("state", names), ("values", values), ("force", force)):
        (Path(folder) / f"belfry_{name}.svh").write_text("\n".join(lines) + "\n")
    return Path(folder) / "belfry_state.svh"


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    print(write(sys.argv[1]))
