"""The logic's output cells and the reference buffer: kit standard cells as transistors."""
import os
from pathlib import Path

# output cells
# Every logic output reaches its block through one sg13g2_inv_1 (two kit MOS), so the source or
# bridge in front of it carries the complement: a PWL swings vdd to 0 for a 1, and a dac_bridge
# maps 1 to 0 V (INVERTED_BRIDGE).
LOGIC_CELL = "sg13g2_inv_1"
REFERENCE_CELL = "sg13g2_buf_2"
# stronger cells where a line's load needs them, by the line's name less its bit number
LINE_CELL = {}
CELLS = [LOGIC_CELL, REFERENCE_CELL, *sorted(set(LINE_CELL.values()))]
INVERTED_BRIDGE = "dac_bridge(out_low={vdd} out_high=0 out_undef={half} t_rise=10p t_fall=10p)"


def stdcell_library():
    path = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    if not path.is_file():
        raise FileNotFoundError(f"kit standard cells not found: {path}")
    return path


def cell_text(names):
    """The kit's own subcircuits of the cells named, copied from its netlist."""
    wanted, keep, out = set(names), False, []
    for line in stdcell_library().read_text().splitlines():
        head = line.split()
        if head[:1] == [".subckt"] and head[1] in wanted:
            keep = True
            wanted.discard(head[1])
        if keep:
            out.append(line)
            if head[:1] == [".ends"]:
                keep = False
    if wanted:
        raise KeyError(f"kit standard cells missing: {sorted(wanted)}")
    return "\n".join(out)


def library_text():
    return cell_text(CELLS)


def line_cell(line):
    return LINE_CELL.get(line.rstrip("0123456789"), LOGIC_CELL)


def logic_out(name, complement, line, supply="vddl", ground="0"):
    """One output cell: `complement` is the inverted bit, `line` the block's input."""
    return f"xo_{name} {line} {complement} {supply} {ground} {line_cell(line)}"


def reference_in(source, line, supply="vddl", ground="0"):
    """The reference into the DTC through a kit buffer, so that its edges are a cell's own."""
    return f"xo_ref {line} {source} {supply} {ground} {REFERENCE_CELL}"


def inverted_bridge(vdd, name="toAn"):
    half = vdd / 2 if isinstance(vdd, (int, float)) else "{vdd/2}"
    level = vdd if isinstance(vdd, (int, float)) else "{vdd}"
    return f".model {name} " + INVERTED_BRIDGE.format(vdd=level, half=half)


def supply(name="vddl", level="{vdd}"):
    """The output cells' own supply, so that a block's power is measured alone."""
    return f"v{name} {name} 0 {level}"


def static_lines(names, levels, supply="vddl"):
    """Code lines held at `levels` (0 or 1), each through its output cell from a complement source."""
    out = []
    for name, level in zip(names, levels, strict=True):
        out.append(f"v{name}_n {name}_n 0 {'0' if level else '{vdd}'}")
        out.append(logic_out(name, f"{name}_n", name, supply))
    return "\n".join(out)


def bridged_lines(names, supply="vddl"):
    """Output cells behind an inverted dac_bridge: the bridge drives NAME_n, the cell NAME."""
    return "\n".join(logic_out(name, f"{name}_n", name, supply) for name in names)


def psp_count(lines):
    """Kit MOS that the output cells add to a deck (two an inverter, four a buffer)."""
    per = {REFERENCE_CELL: 4}
    return sum(per.get(cell, 2 if cell.startswith("sg13g2_inv_") else 0)
               for cell in (line.split()[-1] for line in lines))
