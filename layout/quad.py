"""Layout of the quad: the kit's device PCells placed and wired for this block alone.

Usage: $PYTHON_EXE layout/quad.py build/quad/quad.gds
"""

import os
import sys

import klayout.db as db

# device sizes, equal to analog/quad.sp (um)
SIZES = {
    "mirror": {"w": 24, "l": 0.35, "ng": 12},
    "clock": {"w": 16, "l": 0.13, "ng": 8},
    "sense": {"w": 12, "l": 0.13, "ng": 6},
    "hold": {"w": 12, "l": 0.13, "ng": 6},
    "buffer": {"w": 24, "l": 0.13, "ng": 12},
    "latch_load": {"w": 3, "l": 7.2},
    "buffer_load": {"w": 4, "l": 6.5},
    "divider_top": {"w": 0.5, "l": 1.15},
    "divider_bottom": {"w": 0.5, "l": 6.5},
    "feed": {"w": 0.5, "l": 1.4},
    "coupling": {"w": 12, "l": 12},
}
MIRROR_UNITS = {"latch": 8, "buffer": 16}

# the slave and Q half is the master and I half mirrored, with these nets
SLAVE = {"mp": "sp", "mn": "sn", "sp": "mn", "sn": "mp", "gp": "gn", "gn": "gp", "tm": "ts", "sm": "ss",
         "hm": "hs", "tbi": "tbq", "ip": "qp", "in": "qn"}

# M2 track widths: 1.6 mA buffer nets, 0.8 mA latch nets, at 2 mA/um
TRACK = {"tbi": 1.0, "ip": 1.0, "in": 1.0, "tm": 0.8, "sm": 0.8, "hm": 0.8, "mp": 0.8, "mn": 0.8, "vss": 1.0}
TRACK.update({SLAVE[net]: width for net, width in list(TRACK.items()) if net in SLAVE})
SIGNAL = 0.5
SPACE = 0.4

LAYERS = {"Activ": (1, 0), "pSD": (14, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
          "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
          "TopVia1": (125, 0), "TopMetal1": (126, 0)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = {"Via1": (0.19, 0.29), "Via2": (0.19, 0.29), "Via3": (0.19, 0.29), "Via4": (0.19, 0.29)}


def kit_library():
    # The kit's PCell code imports pya, which the standalone module calls klayout.db.
    sys.modules.setdefault("pya", db)
    base = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
    sys.path[:0] = [base, os.path.join(base, "pycell4klayout-api/source/python")]
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev


def um(value):
    return f"{value:.4g}u"


class Quad:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("quad")
        self.cells = {}
        self.tracks = {}
        self.bars = []

    # drawing primitives
    def rect(self, layer, x0, y0, x1, y1):
        box = db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(box)

    def label(self, layer, text, x, y):
        number = LAYERS[layer][0]
        self.top.shapes(self.layout.layer(number, 25)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def cut_array(self, cut, x0, y0, x1, y1):
        size, space = CUTS[cut]
        nx = max(1, int((x1 - x0 - 0.1 + space) / (size + space) + 1e-6))
        ny = max(1, int((y1 - y0 - 0.1 + space) / (size + space) + 1e-6))
        left = (x0 + x1) / 2 - (nx * size + (nx - 1) * space) / 2
        bottom = (y0 + y1) / 2 - (ny * size + (ny - 1) * space) / 2
        for i in range(nx):
            for j in range(ny):
                x, y = left + i * (size + space), bottom + j * (size + space)
                self.rect(cut, x, y, x + size, y + size)

    def stack(self, low, high, x0, y0, x1, y1):
        """Vias from metal low up to metal high over one box; the box is at least 0.39 square."""
        for n in range(METALS.index(low), METALS.index(high)):
            self.rect(METALS[n], x0, y0, x1, y1)
            self.cut_array(f"Via{n + 1}", x0, y0, x1, y1)
        self.rect(high, x0, y0, x1, y1)

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            values = {k: um(v) if isinstance(v, float) or isinstance(v, int) and k in "wl" else v for k, v in params.items()}
            self.cells[key] = self.layout.create_cell(name, "SG13_dev", values)
        return self.cells[key]

    def place(self, cell, x, y):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))

    def boxes(self, cell, layer):
        region = db.Region(cell.begin_shapes_rec(self.layout.layer(*LAYERS[layer]))).merged()
        return sorted((shape.bbox().to_dtype(self.layout.dbu) for shape in region.each()), key=lambda box: (box.left, box.bottom))

    # tracks: horizontal Metal2, keyed by row and net, drawn once every reach is known
    def track(self, row, net, y0, y1, x, kind="sd", half=0.0):
        entry = self.tracks.setdefault((row, net, kind), [y0, y1, x - half, x + half])
        entry[2], entry[3] = min(entry[2], x - half), max(entry[3], x + half)

    def reach(self, row, net, x, half, kind="sd"):
        entry = self.tracks[row, net, kind]
        entry[2], entry[3] = min(entry[2], x - half), max(entry[3], x + half)

    def even_out(self, *keys):
        """Give tracks of a matched pair the same extent, so that each carries the same wire."""
        left = min(self.tracks[key][2] for key in keys)
        right = max(self.tracks[key][3] for key in keys)
        for key in keys:
            self.tracks[key][2:] = [left, right]

    def draw_tracks(self):
        for (y0, y1, x0, x1) in self.tracks.values():
            self.rect("Metal2", x0 - 0.2, y0, x1 + 0.2, y1)

    def vertical(self, net, x, width, stops, extra=()):
        """A Metal3 wire at x through the tracks in stops, (row, kind) each, with vias down to each of them."""
        stops = [stop if isinstance(stop, tuple) else (stop, "sd") for stop in stops]
        ys = [y for row, kind in stops for y in self.tracks[row, net, kind][:2]] + list(extra)
        self.rect("Metal3", x - width / 2, min(ys) - 0.1, x + width / 2, max(ys) + 0.1)
        for row, kind in stops:
            self.reach(row, net, x, width / 2, kind)
            y0, y1 = self.tracks[row, net, kind][:2]
            self.cut_array("Via2", x - width / 2, y0, x + width / 2, y1)

    # rows
    def mos_row(self, name, units, base, below, above, widths=TRACK):
        """units: (cell, x, gate, even, odd) with even the outer source/drain stripes. Lanes are nearest first."""
        y = base
        lanes = {}
        for lane in reversed(below):
            width = max(widths.get(net, SIGNAL) for net in lane)
            for net in lane:
                lanes[net, "sd"] = (y, y + width)
            y += width + SPACE
        active = y + 0.2
        finger = max(box.height() for unit in units for box in self.boxes(unit[0], "Activ"))
        top = active + finger
        y = top + 0.41 + SPACE
        for lane in above:
            width = max(widths.get(net, SIGNAL) for net in lane)
            for net in lane:
                lanes[net, "gate"] = (y, y + width)
            y += width + SPACE
        tap_y = lanes["vss", "sd"]
        left = min(unit[1] for unit in units)
        right = max(unit[1] + unit[0].dbbox().width() for unit in units)
        for cell, x, gate, even, odd in units:
            self.place(cell, x, active)
            stripes = [box.moved(db.DVector(x, active)) for box in self.boxes(cell, "Metal1")]
            gates = [box.moved(db.DVector(x, active)) for box in self.boxes(cell, "GatPoly")]
            self.rect("GatPoly", gates[0].center().x - 0.15, top + 0.10, gates[-1].center().x + 0.15, top + 0.46)
            for box in gates:
                centre = box.center().x
                self.rect("Cont", centre - 0.08, top + 0.20, centre + 0.08, top + 0.36)
            self.rect("Metal1", gates[0].center().x - 0.13, top + 0.19, gates[-1].center().x + 0.13, top + 0.41)
            dummy = gate == even == odd
            if dummy:
                self.rect("Metal1", stripes[0].left, active, stripes[-1].right, top + 0.41)
            else:
                centre = (x + x + cell.dbbox().width()) / 2
                y0, y1 = lanes[gate, "gate"]
                middle = (y0 + y1) / 2
                self.rect("Metal1", centre - 0.105, top + 0.19, centre + 0.105, middle + 0.145)
                self.rect("Via1", centre - 0.095, middle - 0.095, centre + 0.095, middle + 0.095)
                self.track(name, gate, y0, y1, centre, "gate")
            for n, box in enumerate(stripes):
                net = even if n % 2 == 0 else odd
                y0, y1 = lanes[net, "sd"]
                middle, centre = (y0 + y1) / 2, box.center().x
                self.rect("Metal1", centre - 0.105, middle - 0.145, centre + 0.105, active + 0.3)
                self.rect("Via1", centre - 0.095, middle - 0.095, centre + 0.095, middle + 0.095)
                self.track(name, net, y0, y1, centre)
        # substrate tie under the vss track, the whole row long
        length = right - left
        tie = self.pcell("ptap1", w=round(length, 2), l=1.0)
        self.place(tie, left, (tap_y[0] + tap_y[1]) / 2 - 0.5)
        self.track(name, "vss", *tap_y, left + 0.5)
        self.track(name, "vss", *tap_y, right - 0.5)
        return y - SPACE

    def resistor_row(self, name, units, base, below, head_top=None, widths=TRACK):
        """units: (cell, x, bottom net, top net); a dummy has both ends on one net and a plate of Metal1 over it."""
        y = base
        lanes = {}
        for lane in reversed(below):
            width = max(widths.get(net, SIGNAL) for net in lane)
            for net in lane:
                lanes[net] = (y, y + width)
            y += width + SPACE
        heads = [self.boxes(unit[0], "Metal1") for unit in units]
        lowest = min(box.bottom for boxes in heads for box in boxes)
        origin = y + 0.3 - lowest
        if head_top is not None:
            origin = head_top - max(box.top for boxes in heads for box in boxes)
        tops = []
        for (cell, x, bottom, top), (low, high) in zip(units, heads):
            self.place(cell, x, origin)
            low, high = low.moved(db.DVector(x, origin)), high.moved(db.DVector(x, origin))
            if bottom == top:
                self.rect("Metal1", low.left, low.bottom, high.right, high.top)
            else:
                y0, y1 = lanes[bottom]
                middle, centre = (y0 + y1) / 2, low.center().x
                half = min(low.width() / 2 - 0.05, 0.9)
                self.rect("Metal1", centre - half, y0, centre + half, low.top)
                self.cut_array("Via1", centre - half, y0, centre + half, y1)
                self.track(name, bottom, y0, y1, centre, half=half)
            tops.append((high, top))
        return tops

    def rail(self, name, net, tops, y0, y1):
        """Stubs from the top heads of resistors up to a wide rail."""
        for high, top in tops:
            centre = high.center().x
            half = min(high.width() / 2 - 0.05, 0.9)
            self.rect("Metal1", centre - half, high.bottom, centre + half, y0 + 0.3)
            self.cut_array("Via1", centre - half, y0, centre + half, y0 + 0.3)
            self.track(name, top, y0, y1, centre, "rail", half)


def units_of(size, fingers):
    """A device of size split into PCells of so many fingers each."""
    per_finger = size["w"] / size["ng"]
    count = size["ng"] // fingers
    assert count * fingers == size["ng"], f"ng={size['ng']} is no multiple of {fingers}"
    return count, {"w": round(per_finger * fingers, 3), "l": size["l"], "ng": fingers}


def pattern(count):
    """A pair's units, inner to outer: common centroid for an even count, else interdigitated."""
    return ("ABBA" * count)[:2 * count] if count % 2 == 0 else "AB" * count


def build(path):
    kit_library()
    quad = Quad()
    nmos = lambda size: quad.pcell("nmos", model="sg13_lv_nmos", **size)  # noqa: E731
    gap = 0.3

    def row_units(seq, devices, start, side, cell, names):
        """Place a sequence of units outward from start (half coordinate) on one side; returns units and the end."""
        placed, u = [], start
        for letter in seq:
            width = cell.dbbox().width()
            x = u if side > 0 else -(u + width)
            gate, even, odd = devices[letter]
            placed.append((cell, x, names.get(gate, gate), names.get(even, even), names.get(odd, odd)))
            u += width + gap
        return placed, u - gap

    halves = {-1: {}, 1: SLAVE}
    dummy = ("vss", "vss", "vss")

    # latch column, from the centre outward
    centre_channel = {"vss": 0.0, "clock": 1.4, "cross": (2.4, 3.2), "sm": 4.2, "hm": 5.3}
    latch_start = 6.3
    pairs = {}
    for kind, devices in (
            ("clock", {"A": ("gp", "sm", "tm"), "B": ("gn", "hm", "tm"), "D": dummy}),
            ("sense", {"A": ("sn", "mn", "sm"), "B": ("sp", "mp", "sm"), "D": dummy}),
            ("hold", {"A": ("mp", "mn", "hm"), "B": ("mn", "mp", "hm"), "D": dummy}),
            ("buffer", {"A": ("mp", "in", "tbi"), "B": ("mn", "ip", "tbi"), "D": dummy})):
        count, unit = units_of(SIZES[kind], 2)
        pairs[kind] = ("D" + pattern(count) + "D", devices, nmos(unit))
    latch_load = quad.pcell("rppd", **SIZES["latch_load"])
    buffer_load = quad.pcell("rppd", **SIZES["buffer_load"])
    load_gap = 0.6
    latch_width = max([row_units(pairs[kind][0], pairs[kind][1], latch_start, 1, pairs[kind][2], {})[1] - latch_start
                       for kind in ("clock", "sense", "hold")] + [4 * latch_load.dbbox().width() + 3 * load_gap])
    bus = {"mp": latch_start + latch_width + 0.8, "mn": latch_start + latch_width + 2.0}
    buffer_start = latch_start + latch_width + 3.0
    buffer_end = max(row_units(*pairs["buffer"][:2], buffer_start, 1, pairs["buffer"][2], {})[1],
                     buffer_start + 4 * buffer_load.dbbox().width() + 3 * load_gap)
    outer = {"ip": buffer_end + 1.0, "in": buffer_end + 2.4}

    # tail mirror array: half units, the diode's two halves at the centre of the middle row
    count, half_unit = units_of(SIZES["mirror"], SIZES["mirror"]["ng"] // 2)
    mirror = nmos(half_unit)
    pitch = mirror.dbbox().width() + gap
    columns, rows = 7, 7
    assert 2 * MIRROR_UNITS["latch"] + 2 * MIRROR_UNITS["buffer"] + 1 == rows * columns
    slots = sorted(((r, c) for r in range(rows) for c in range(columns) if (r, c) != (rows // 2, 0)),
                   key=lambda slot: (slot[1] > 2 or slot[1] == 0 and abs(slot[0] - rows // 2) != 1, slot[1], slot[0]))
    role = {slot: "tm" for slot in slots[:2 * MIRROR_UNITS["latch"]]}
    role.update({slot: "tbi" for slot in slots[2 * MIRROR_UNITS["latch"]:]})
    role[rows // 2, 0] = "ibias"
    y = 0.0
    tail_rows = []
    for r in range(rows):
        units = []
        for side, names in halves.items():
            for c in range(columns + 1):
                u = 0.75 + c * pitch
                x = u if side > 0 else -(u + mirror.dbbox().width())
                drain = role.get((r, c))
                units.append((mirror, x, *(dummy if drain is None else ("ibias", "vss", names.get(drain, drain)))))
        below = [["tm", "ts"], ["tbi", "tbq"]] + ([["ibias"]] if r == rows // 2 else []) + [["vss"]]
        y = quad.mos_row(f"tail{r}", units, y, below, [["ibias"]]) + 0.5
        tail_rows.append(f"tail{r}")
    tail_edge = 0.75 + (columns + 1) * pitch

    # clock and buffer rows side by side, then sense and hold
    base = y + 0.5
    tops = []
    for kind, start in (("clock", latch_start), ("buffer", buffer_start)):
        seq, devices, cell = pairs[kind]
        units = []
        for side, names in halves.items():
            units += row_units(seq, devices, start, side, cell, names)[0]
        first = {"clock": ["tm", "ts"], "buffer": ["tbi", "tbq"]}[kind]
        drains = {"clock": [["sm", "ss"], ["hm", "hs"]], "buffer": [["ip", "qp"], ["in", "qn"]]}[kind]
        gates = {"clock": [["gp"], ["gn"]], "buffer": [["mp", "sp"], ["mn", "sn"]]}[kind]
        tops.append(quad.mos_row(kind, units, base, [first] + drains + [["vss"]], gates))
    y = max(tops) + 0.6
    for kind, source in (("sense", ["sm", "ss"]), ("hold", ["hm", "hs"])):
        seq, devices, cell = pairs[kind]
        units = []
        for side, names in halves.items():
            units += row_units(seq, devices, latch_start, side, cell, names)[0]
        # sense gates: sp and mp share the near lane, so that each crossing net has its mirror image
        gates = [["sp", "mp"], ["sn", "mn"]] if kind == "sense" else [["mp", "sp"], ["mn", "sn"]]
        hold_base = y
        y = quad.mos_row(kind, units, y, [source, ["mn", "sn"], ["mp", "sp"], ["vss"]], gates) + 0.6

    # loads: the matched pair between two dummies tied to vdd; their tops share the vdd rail
    load_tops = []
    units = []
    for side, names in halves.items():
        for cell, start, nets in ((latch_load, latch_start, ("vdd", "mp", "mn", "vdd")),
                                  (buffer_load, buffer_start, ("vdd", "ip", "in", "vdd"))):
            u = start
            for net in nets:
                width = cell.dbbox().width()
                units.append((cell, u if side > 0 else -(u + width), names.get(net, net), "vdd"))
                u += width + load_gap
    latch_units = [unit for unit in units if unit[0] is latch_load]
    buffer_units = [unit for unit in units if unit[0] is buffer_load]
    load_tops += quad.resistor_row("latch_load", latch_units, y, [["mp", "sp"], ["mn", "sn"]])
    head_top = max(high.top for high, _ in load_tops)
    load_tops += quad.resistor_row("buffer_load", buffer_units, y, [["ip", "qp"], ["in", "qn"]], head_top=head_top)
    rail = (head_top + 0.6, head_top + 3.6)
    quad.rail("vdd_rail", "vdd", load_tops, *rail)
    half_width = max(outer["in"] + 1.0, tail_edge + 0.5)
    quad.track("vdd_rail", "vdd", *rail, -half_width + 0.2, "rail")
    quad.track("vdd_rail", "vdd", *rail, half_width - 0.2, "rail")

    # bias: rv1 and rv2 divide vdd to vb; rgp and rgn feed vb to the clock gates; a dummy mirrors rv1
    y = rail[1] + 1.5
    clock_x = centre_channel["clock"]
    bias = [("divider_bottom", 0.0, "vss"), ("feed", -clock_x, "gp"), ("feed", clock_x, "gn"), ("divider_top", 3.2, "vdd"),
            ("divider_top", -3.2, "vb")]
    tops = []
    for kind, x, bottom in bias:
        cell = quad.pcell("rhigh", **SIZES[kind])
        width = cell.dbbox().width()
        low, high = quad.boxes(cell, "Metal1")
        origin = y - low.bottom
        quad.place(cell, x - (low.left + low.right) / 2, origin)
        low = low.moved(db.DVector(x - (low.left + low.right) / 2, origin))
        high = high.moved(db.DVector(x - (high.left + high.right) / 2, origin))
        if bottom == "vb":
            quad.rect("Metal1", low.left, low.bottom, high.right, high.top)
        elif bottom == "vdd":
            quad.rect("Metal1", low.left, rail[1] - 0.3, low.right, low.top)
            quad.cut_array("Via1", low.left, rail[1] - 0.3, low.right, rail[1])
        else:
            quad.rect("Metal1", x - 0.23, low.bottom - 0.2, x + 0.23, low.top)
            quad.stack("Metal1", "Metal3", x - 0.23, low.bottom - 0.2, x + 0.23, low.bottom + 0.23)
        tops.append((high, "vb"))
    vb_bottom = max(high.top for high, _ in tops) + 0.6
    quad.rail("vb", "vb", tops, vb_bottom, vb_bottom + SIGNAL)
    bias_low = y - 0.2

    # coupling capacitors: top plates to ckp and ckn at the top edge, bottom plates down to gp and gn
    cap = quad.pcell("cmim", **SIZES["coupling"])
    plate = quad.boxes(cap, "Metal5")[0]
    top_plate = quad.boxes(cap, "TopMetal1")[0]
    cap_y = vb_bottom + SIGNAL + 2.5
    feeds = {}
    ring_top = cap_y + plate.height() + 0.5
    for net, clock, side in (("gp", "ckp", -1), ("gn", "ckn", 1)):
        x = 1.0 - plate.left if side > 0 else -1.0 - plate.right
        quad.place(cap, x, cap_y - plate.bottom)
        xc = side * centre_channel["clock"]
        quad.rect("Metal5", xc - 0.3, cap_y - 1.2, xc + 0.3, cap_y + 0.3)
        quad.stack("Metal3", "Metal5", xc - 0.3, cap_y - 1.2, xc + 0.3, cap_y - 0.6)
        feeds[net] = (xc, cap_y - 0.6)
        middle = x + top_plate.center().x
        top_edge = ring_top + 1.5
        quad.rect("TopMetal1", middle - 1.0, cap_y - plate.bottom + top_plate.top - 1.0, middle + 1.0, top_edge)
        quad.label("TopMetal1", clock, middle, top_edge - 0.5)

    # vertical wires, Metal3
    ring_bottom = -1.5
    mirror_x = {"tm": latch_start + 2.0, "vss_latch": latch_start + 4.0, "tbi": buffer_start + 2.0,
                "vss_buffer": buffer_start + 4.0}
    for side, names in halves.items():
        n = names.get
        tm, tbi = n("tm", "tm"), n("tbi", "tbi")
        quad.vertical(tm, side * mirror_x["tm"], 0.8, [f"tail{r}" for r in range(rows) if (f"tail{r}", tm, "sd") in quad.tracks] + ["clock"])
        quad.vertical(tbi, side * mirror_x["tbi"], 1.4, [f"tail{r}" for r in range(rows) if (f"tail{r}", tbi, "sd") in quad.tracks] + ["buffer"])
        for key, row in (("vss_latch", "clock"), ("vss_buffer", "buffer")):
            quad.vertical("vss", side * mirror_x[key], 1.0, tail_rows + [row], extra=[ring_bottom + 0.1])
            quad.stack("Metal1", "Metal3", side * mirror_x[key] - 0.5, ring_bottom + 0.1, side * mirror_x[key] + 0.5, ring_bottom + 0.9)
        quad.vertical(n("sm", "sm"), side * centre_channel["sm"], 0.8, ["clock", "sense"])
        quad.vertical(n("hm", "hm"), side * centre_channel["hm"], 0.8, ["clock", "hold"])
        for net in ("mp", "mn"):
            quad.vertical(n(net, net), side * bus[net], 0.8, [("buffer", "gate"), "sense", "hold", ("hold", "gate"), "latch_load"])
        for net in ("ip", "in"):
            quad.vertical(n(net, net), side * outer[net], 1.0, ["buffer", "buffer_load"])
            low, high = quad.tracks["buffer", n(net, net), "sd"][0], quad.tracks["buffer_load", n(net, net), "sd"][0]
            quad.label("Metal3", n(net, net), side * outer[net], low + (high - low) * (0.3 if net == "ip" else 0.6))
    quad.vertical("ibias", 0.0, 0.6, [(row, "gate") for row in tail_rows] + [f"tail{rows // 2}"], extra=[0.0])
    quad.label("Metal3", "ibias", 0.0, 0.2)
    quad.vertical("vss", 0.0, 1.0, ["clock", "sense", "hold"], extra=[bias_low + 0.3])
    for net in ("gp", "gn"):
        x, y_feed = feeds[net]
        quad.vertical(net, x, 0.6, [("clock", "gate")], extra=[y_feed + 0.2])

    # the latches' cross coupling on Metal4 over the hold row, with Metal3 drops to the sense gates;
    # every drop runs to the top line, so that mp and sp, mn and sn carry equal wire
    lowest = quad.tracks["hold", "hm", "sd"][0] + 1.0
    near, far = centre_channel["cross"]
    crossing = (("mp", -bus["mp"], near), ("mn", -bus["mn"], far), ("sn", bus["mn"], -far), ("sp", bus["mp"], -near))
    highest = lowest + len(crossing) - 0.5
    for n, (net, source, drop) in enumerate(crossing):
        y = lowest + n
        quad.rect("Metal4", min(source, drop) - 0.4, y, max(source, drop) + 0.4, y + 0.5)
        quad.rect("Metal3", source - 0.4, y, source + 0.4, y + 0.5)
        quad.cut_array("Via3", source - 0.4, y, source + 0.4, y + 0.5)
        quad.vertical(net, drop, 0.5, [("sense", "gate")], extra=[highest])
        quad.cut_array("Via3", drop - 0.25, y, drop + 0.25, y + 0.5)

    # matched pairs carry equal track lengths
    for names in halves.values():
        n = lambda net: names.get(net, net)  # noqa: E731
        quad.even_out(("buffer", n("ip"), "sd"), ("buffer", n("in"), "sd"))
        quad.even_out(("buffer_load", n("ip"), "sd"), ("buffer_load", n("in"), "sd"))
        quad.even_out(("clock", n("sm"), "sd"), ("clock", n("hm"), "sd"))
        for row, kind in (("buffer", "gate"), ("sense", "sd"), ("hold", "sd"), ("hold", "gate"), ("latch_load", "sd")):
            quad.even_out((row, n("mp"), kind), (row, n("mn"), kind))
    quad.even_out(("sense", "sp", "gate"), ("sense", "sn", "gate"))
    quad.even_out(("sense", "mp", "gate"), ("sense", "mn", "gate"))

    # substrate ring, tied to vss through the mirror array's vss wires
    left, right, top = -half_width - 1.0, half_width + 1.0, ring_top
    for x0, y0, x1, y1 in ((left, ring_bottom, right, ring_bottom + 1.0), (left, top, right, top + 1.0),
                           (left, ring_bottom + 1.3, left + 1.0, top - 0.3), (right - 1.0, ring_bottom + 1.3, right, top - 0.3)):
        quad.place(quad.pcell("ptap1", w=round(x1 - x0, 2), l=round(y1 - y0, 2)), x0, y0)
    for x in (left, right - 1.0):
        for y in (ring_bottom + 0.5, top - 0.8):
            quad.rect("Metal1", x + 0.08, y, x + 0.92, y + 1.3)
            quad.rect("pSD", x - 0.03, y + 0.45, x + 1.03, y + 0.85)

    quad.label("Metal2", "vdd", -half_width + 1.0, (rail[0] + rail[1]) / 2)
    tie = quad.tracks["tail0", "vss", "sd"]
    quad.label("Metal2", "vss", tie[2] + 0.5, (tie[0] + tie[1]) / 2)
    quad.draw_tracks()
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    quad.layout.write(path)
    box = quad.top.dbbox()
    print(f"quad: {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/quad/quad.gds")
