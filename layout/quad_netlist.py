"""The quad's extracted netlist with Magic's fingers merged back into the schematic's devices.

    python3 layout/quad_netlist.py build/extracted/quad.spice analog/quad.sp build/quad/quad_extracted.spice

Magic writes one device a finger (828 PSP instances for the quad's 21, dummies included), and a
transient pays for every instance in every Newton iteration. Each set of parallel fingers becomes
the schematic device it draws, under that device's name, with the fingers' widths, areas and
perimeters summed and ng their count. Dummies on the supplies (a MOS with every terminal on vss or
vdd, a resistor with both ends on one net) are dropped; a dummy MOS on a signal net stays, merged
into one device for each net. The wiring capacitors and the rest are kept as Magic wrote them.
"""
import re
import sys
from collections import defaultdict
from pathlib import Path

MOS = "sg13_lv_nmos"
SUPPLIES = ("vss", "vdd")
VALUE = re.compile(r"^([-+]?[\d.]+(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def number(text):
    match = VALUE.match(text)
    if not match or match.group(2).lower() not in SCALE:
        raise SystemExit(f"unreadable value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def lines_of(path):
    """Lines with continuations joined."""
    out = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:]
        else:
            out.append(line)
    return out


def devices(lines, cell):
    """(name, nets, model, params) of every x line inside .subckt cell."""
    found, inside = [], False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == cell
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "xX":
            plain = [w for w in words[1:] if "=" not in w]
            params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            found.append((words[0], plain[:-1], plain[-1], params))
    return found


def main(extracted, schematic, target):
    extracted_lines = lines_of(extracted)
    schematic_devices = devices(lines_of(schematic), "quad")

    # schematic devices by what they connect
    by_key = {}
    for name, nets, model, params in schematic_devices:
        if model == MOS:
            d, g, s, b = nets
            key = (model, frozenset((d, s)), g, b, round(number(params["l"]) * 1e9))
        else:
            key = (model, frozenset(nets[:2]), nets[2] if len(nets) > 2 else "")
        if key in by_key:
            raise SystemExit(f"{schematic}: {by_key[key][0]} and {name} connect alike")
        by_key[key] = (name, nets, model, params)

    merged = defaultdict(list)
    dummies = defaultdict(list)
    dropped = 0
    body, header, footer = [], [], []
    for line in extracted_lines:
        words = line.split()
        if words and words[0][0] in "xX":
            plain = [w for w in words[1:] if "=" not in w]
            params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            nets, model = plain[:-1], plain[-1]
            if model == MOS:
                d, g, s, b = nets
                if d == s:
                    if d in SUPPLIES and g in SUPPLIES:
                        dropped += 1
                    else:
                        dummies[(d, g, b, params["l"])].append(params)
                    continue
                key = (model, frozenset((d, s)), g, b, round(number(params["l"]) * 1e9))
            else:
                if nets[0] == nets[1]:
                    dropped += 1
                    continue
                key = (model, frozenset(nets[:2]), nets[2] if len(nets) > 2 else "")
            if key not in by_key:
                raise SystemExit(f"{extracted}: no schematic device for {line}")
            merged[key].append((nets, params))
        elif words and words[0].lower() == ".subckt":
            header.append(line)
        elif words and words[0].lower() == ".ends":
            footer.append(line)
        elif line.strip():
            body.append(line)

    out = ["* quad, extracted by Magic, fingers merged by layout/quad_netlist.py (generated; do not edit)"]
    out += header
    missing = [value[0] for key, value in by_key.items() if key not in merged]
    if missing:
        raise SystemExit(f"{extracted}: no drawn device for {', '.join(missing)}")
    for key, (name, nets, model, params) in by_key.items():
        fingers = merged[key]
        if model != MOS:
            if len(fingers) != 1:
                raise SystemExit(f"{name}: {len(fingers)} drawn devices")
            drawn_nets, drawn = fingers[0]
            values = " ".join(f"{k}={v}" for k, v in drawn.items())
            out.append(f"{name} {' '.join(nets)} {model} {values}")
            continue
        d, g, s, b = nets
        width = sum(number(p["w"]) for _, p in fingers)
        drawn_width = number(params["w"]) * float(params.get("m", "1"))
        if abs(width / drawn_width - 1.0) > 0.01:
            raise SystemExit(f"{name}: drawn {width * 1e6:.3f} um wide, schematic {drawn_width * 1e6:.3f} um")
        area = {"ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
        for (fd, _, fs, _), p in fingers:
            same = fd == d
            area["ad"] += number(p["ad" if same else "as"])
            area["as"] += number(p["as" if same else "ad"])
            area["pd"] += number(p["pd" if same else "ps"])
            area["ps"] += number(p["ps" if same else "pd"])
        out.append(f"{name} {d} {g} {s} {b} {MOS} w={width * 1e6:.4f}u l={params['l']} ng={len(fingers)} "
                   f"ad={area['ad'] * 1e12:.5f}p as={area['as'] * 1e12:.5f}p "
                   f"pd={area['pd'] * 1e6:.4f}u ps={area['ps'] * 1e6:.4f}u pre_layout=0")
    # A dummy on a signal net keeps its capacitance there. Magic gives one dummy on each such net the
    # diffusion of the whole net again (42.6 um2 and 444 um of perimeter on tm, whose own fingers are
    # already counted), so the dummies' junctions are the kit's own for their w and ng.
    for (net, gate, bulk, length), fingers in dummies.items():
        width = sum(number(p["w"]) for p in fingers)
        out.append(f"xdummy_{net} {net} {gate} {net} {bulk} {MOS} w={width * 1e6:.4f}u l={length} "
                   f"ng={len(fingers)}")
    out += body + footer
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text("\n".join(out) + "\n")
    fingers = sum(len(v) for v in merged.values())
    print(f"{target}: {len(by_key)} devices from {fingers} drawn; {len(dummies)} dummies on signal "
          f"nets kept, {dropped} on the supplies dropped")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    main(*sys.argv[1:])
