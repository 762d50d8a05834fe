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

# Metal2 widths at 2 mA/um: 1.0 for the buffers' 1.6 mA, 0.8 for the latch tails. The latch outputs carry
# 0.4 mA on average and stay at 0.3, since their capacitance sets the swing.
TRACK = {"tbi": 1.0, "ip": 1.0, "in": 1.0, "tm": 0.8, "sm": 0.5, "hm": 0.5, "mp": 0.3, "mn": 0.3, "vss": 1.0}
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
        self.bands = {}
        self.gate_stubs = {}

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
            values = {key: um(value) if key in ("w", "l") else value for key, value in params.items()}
            self.cells[key] = self.layout.create_cell(name, "SG13_dev", values)
        return self.cells[key]

    def place(self, cell, x, y):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))

    def boxes(self, cell, layer):
        region = db.Region(cell.begin_shapes_rec(self.layout.layer(*LAYERS[layer]))).merged()
        return sorted((shape.bbox().to_dtype(self.layout.dbu) for shape in region.each()), key=lambda box: (box.left, box.bottom))

    # tracks: horizontal Metal2, keyed by row or band, net and side, drawn once every reach is known
    def track(self, row, net, y0, y1, x, kind="sd", half=0.0):
        entry = self.tracks.setdefault((row, net, kind), [y0, y1, x - half, x + half])
        entry[2], entry[3] = min(entry[2], x - half), max(entry[3], x + half)

    def reach(self, row, net, x, half, kind="sd"):
        entry = self.tracks[row, net, kind]
        entry[2], entry[3] = min(entry[2], x - half), max(entry[3], x + half)

    def draw_tracks(self):
        for (y0, y1, x0, x1) in self.tracks.values():
            self.rect("Metal2", x0 - 0.2, y0, x1 + 0.2, y1)

    def vertical(self, net, x, width, stops, extra=()):
        """A Metal3 wire at x through the tracks in stops, (row, kind) each, with vias down to each of them."""
        stops = [stop if isinstance(stop, tuple) else (stop, "sd") for stop in stops]
        for row, kind in stops:
            if (row, net, kind) not in self.tracks:
                self.track(row, net, *self.bands[row][net], x, kind)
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

    def band(self, name, base, lanes, widths=TRACK):
        """Lanes of Metal2 from base upward, each a list of nets or (nets, space above); returns the top."""
        y, found = base, {}
        for lane in lanes:
            nets, space = (lane, SPACE) if isinstance(lane, list) else lane
            width = max(widths.get(net, SIGNAL) for net in nets)
            for net in nets:
                own = widths.get(net, SIGNAL)
                found[net] = (y + (width - own) / 2, y + (width + own) / 2)
            y += width + space
        self.bands[name] = found
        return y - space

    def tie(self, band, x0, x1, kind="both"):
        """A substrate tie under the band's vss lane, through vias every 2 um."""
        y0, y1 = self.bands[band]["vss"]
        self.place(self.pcell("ptap1", w=round(x1 - x0, 2), l=1.0), x0, (y0 + y1) / 2 - 0.5)
        for n in range(int((x1 - x0 - 0.6) / 2) + 1):
            x = x0 + 0.5 + 2 * n
            self.rect("Via1", x - 0.095, (y0 + y1) / 2 - 0.095, x + 0.095, (y0 + y1) / 2 + 0.095)
        self.track(band, "vss", y0, y1, x0 + 0.4, kind)
        self.track(band, "vss", y0, y1, x1 - 0.4, kind)

    def unit_row(self, units, active, flip, sd_band, gate_band, sd_kind, gate_kind):
        """units: (cell, x, gate, even, odd), even the outer stripes. The gates face down where flip is set."""
        tops = []
        for cell, x, gate, even, odd in units:
            finger = self.boxes(cell, "Activ")[0].height()
            top = active + finger
            tops.append(top)
            edge, sign = (active, -1) if flip else (top, 1)
            self.place(cell, x, active)
            stripes = [box.moved(db.DVector(x, active)) for box in self.boxes(cell, "Metal1")]
            gates = [box.moved(db.DVector(x, active)) for box in self.boxes(cell, "GatPoly")]
            first, last = gates[0].center().x, gates[-1].center().x
            self.rect("GatPoly", first - 0.15, edge + sign * 0.10, last + 0.15, edge + sign * 0.46)
            for box in gates:
                centre = box.center().x
                self.rect("Cont", centre - 0.08, edge + sign * 0.20, centre + 0.08, edge + sign * 0.36)
            self.rect("Metal1", first - 0.13, edge + sign * 0.19, last + 0.13, edge + sign * 0.41)
            if gate == even == odd:
                self.rect("Metal1", stripes[0].left, edge + sign * 0.41, stripes[-1].right, edge - sign * finger)
            else:
                centre = x + cell.dbbox().width() / 2
                y0, y1 = self.bands[gate_band][gate]
                middle = (y0 + y1) / 2
                self.rect("Metal1", centre - 0.105, edge + sign * 0.19, centre + 0.105, middle + sign * 0.145)
                self.rect("Via1", centre - 0.095, middle - 0.095, centre + 0.095, middle + 0.095)
                self.track(gate_band, gate, y0, y1, centre, gate_kind)
                self.gate_stubs.setdefault((gate_band, gate_kind), []).append(centre)
            for n, box in enumerate(stripes):
                net = even if n % 2 == 0 else odd
                y0, y1 = self.bands[sd_band][net]
                middle, centre = (y0 + y1) / 2, box.center().x
                inside = top - 0.3 if flip else active + 0.3
                self.rect("Metal1", centre - 0.105, middle - sign * 0.145, centre + 0.105, inside)
                self.rect("Via1", centre - 0.095, middle - 0.095, centre + 0.095, middle + 0.095)
                self.track(sd_band, net, y0, y1, centre, sd_kind)
        return max(tops)

    def loads(self, units, origin, band, kind):
        """Resistors with their bottom ends on a band's lanes; a dummy has a plate of Metal1 over it."""
        tops = []
        for cell, x, bottom, top in units:
            low, high = self.boxes(cell, "Metal1")
            self.place(cell, x, origin)
            low, high = low.moved(db.DVector(x, origin)), high.moved(db.DVector(x, origin))
            if bottom == top:
                self.rect("Metal1", low.left, low.bottom, high.right, high.top)
            else:
                y0, y1 = self.bands[band][bottom]
                centre = low.center().x
                half = min(low.width() / 2 - 0.05, 0.9)
                self.rect("Metal1", centre - half, y0, centre + half, low.top)
                self.cut_array("Via1", centre - half, y0, centre + half, y1)
                self.track(band, bottom, y0, y1, centre, kind, half)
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

    def row_units(seq, devices, start, side, names):
        """Place units outward from start (a distance from the axis) on one side; returns them and where they end."""
        placed, u = [], start
        for letter in seq:
            cell, *nets = devices[letter]
            width = cell.dbbox().width()
            x = u if side > 0 else -(u + width)
            placed.append((cell, x, *(names.get(net, net) for net in nets)))
            u += width + gap
        return placed, u - gap

    def centre_of(seq, devices, start, index):
        """Distance from the axis to the middle of unit index of a sequence."""
        u = start
        for letter in seq[:index]:
            u += devices[letter][0].dbbox().width() + gap
        return u + devices[seq[index]][0].dbbox().width() / 2

    halves = {-1: {}, 1: SLAVE}
    dummy = ("vss", "vss", "vss")

    # pairs: (gate, outer stripes = source, middle stripe = drain) for each letter; lower-case letters are dummies
    cells = {kind: nmos(units_of(SIZES[kind], 2)[1]) for kind in ("clock", "sense", "hold", "buffer")}
    counts = {kind: units_of(SIZES[kind], 2)[0] for kind in cells}
    devices = {
        "A": (cells["clock"], "gp", "tm", "sm"), "B": (cells["clock"], "gn", "tm", "hm"), "t": (cells["clock"], "tm", "tm", "tm"),
        "S": (cells["sense"], "sn", "sm", "mn"), "T": (cells["sense"], "sp", "sm", "mp"), "s": (cells["sense"], "sm", "sm", "sm"),
        "H": (cells["hold"], "mp", "hm", "mn"), "K": (cells["hold"], "mn", "hm", "mp"), "h": (cells["hold"], "hm", "hm", "hm"),
        "I": (cells["buffer"], "mp", "tbi", "in"), "J": (cells["buffer"], "mn", "tbi", "ip"), "b": (cells["buffer"], "tbi", "tbi", "tbi"),
    }

    def letters(kind, first, second):
        return pattern(counts[kind]).replace("A", first).replace("B", second)

    # latch core row, from the axis outward: sense pair, hold pair; the buffer pair above the hold pair, its
    # units half a unit along so that its gate stubs fall between the hold pair's
    centre_channel = {"vss": 0.0, "clock": 1.4, "cross": (2.5, 3.5)}
    latch_start = 4.0
    core = "s" + letters("sense", "S", "T") + "h" + letters("hold", "H", "K") + "h"
    clock = "t" + letters("clock", "A", "B") + "t"
    latch_end = row_units(core, devices, latch_start, 1, {})[1]
    first_hold = core.index("h") + 1
    links = {"mp": centre_of(core, devices, latch_start, first_hold - 1), "mn": centre_of(core, devices, latch_start, first_hold + 2)}
    buffer_seq = "b" + letters("buffer", "I", "J") + "b"
    unit_pitch = devices["H"][0].dbbox().width() + gap
    buffer_start = centre_of(core, devices, latch_start, first_hold) - devices["b"][0].dbbox().width() / 2 - unit_pitch / 2
    buffer_end = row_units(buffer_seq, devices, buffer_start, 1, {})[1]
    latch_load = quad.pcell("rppd", **SIZES["latch_load"])
    buffer_load = quad.pcell("rppd", **SIZES["buffer_load"])
    load_gap = 0.6
    hold_middle = (links["mn"] + centre_of(core, devices, latch_start, len(core) - 2)) / 2
    latch_loads = hold_middle - (4 * latch_load.dbbox().width() + 3 * load_gap) / 2
    buffer_loads = latch_loads + 4 * (latch_load.dbbox().width() + load_gap)
    loads_end = buffer_loads + 4 * buffer_load.dbbox().width() + 3 * load_gap
    outer = {"ip": max(buffer_end, loads_end) + 1.0, "in": max(buffer_end, loads_end) + 2.4}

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

    # clock gates and a substrate tie under the clock rows, which face down
    top = quad.band("G", y + 0.5, [["vss"], ["gn"], ["gp"]])
    clock_end = row_units(clock, devices, latch_start, 1, {})[1]
    quad.tie("G", -clock_end, clock_end)

    # a second vss lane above the clock gates, so that gp and gn have like neighbours
    top = quad.band("G2", top + SPACE, [["vss"]])
    quad.track("G2", "vss", *quad.bands["G2"]["vss"], -clock_end, "both")
    quad.track("G2", "vss", *quad.bands["G2"]["vss"], clock_end, "both")
    active = top + SPACE + 0.41
    finger = max(quad.boxes(cell, "Activ")[0].height() for cell in cells.values())

    # above the clock rows their own lanes, then the core rows' sources and, nearest the rows so that their stubs
    # stay short, the drains; the two rows' stripes line up, so their stubs may not share a band
    clock_top = active + finger
    top = quad.band("S1", clock_top + 0.3, [["tm", "ts"], ["sm", "ss"], ["hm", "hs"]])
    top = quad.band("S", top + SPACE, [["sm", "ss"], ["hm", "hs"], (["mn", "sn"], 1.0), ["mp", "sp"]])
    core_active = top + 0.3

    # gates: the sense pairs' near the axis, the hold and buffer pairs' beyond on the same two lanes, which the
    # core rows reach from below and the buffer rows from above; sp and mp share the near lane, so that each
    # crossing net has its mirror image
    core_top = core_active + finger
    top = quad.band("T", core_top + 0.41 + SPACE, [(["sp", "mp"], 1.0), ["sn", "mn"]])
    buffer_active = top + SPACE + 0.41
    buffer_top = buffer_active + quad.boxes(devices["I"][0], "Activ")[0].height()
    top = quad.band("V", buffer_top + 0.3, [["tbi", "tbq"], ["in", "qn"], ["ip", "qp"], ["vss"]])
    for side, names in halves.items():
        kind = "L" if side < 0 else "R"
        quad.unit_row(row_units(clock, devices, latch_start, side, names)[0], active, True, "S1", "G", kind, "both")
        quad.unit_row(row_units(core, devices, latch_start, side, names)[0], core_active, False, "S", "T", kind, kind)
        quad.unit_row(row_units(buffer_seq, devices, buffer_start, side, names)[0], buffer_active, True, "V", "T", kind, kind)
        quad.tie("V", buffer_start if side > 0 else -buffer_end, buffer_end if side > 0 else -buffer_start, kind)
    band_top = quad.band("U", top + SPACE, [(["mn", "sn", "in", "qn"], 1.0), ["mp", "sp", "ip", "qp"]])

    # the cross coupling on Metal4 over the buffer rows, complementary nets never side by side; every line starts
    # over the outer link and every drop runs to the top line, so that mp and sp, mn and sn carry equal wire
    near, far = centre_channel["cross"]
    crossing = (("mp", -links["mp"], far), ("sn", links["mn"], -near), ("mn", -links["mn"], near), ("sp", links["mp"], -far))
    lowest = max(y1 for y0, y1 in quad.bands["T"].values()) + 0.6
    highest = lowest + 1.2 * (len(crossing) - 1) + 0.4
    for n, (net, source, drop) in enumerate(crossing):
        y = lowest + 1.2 * n
        side = "L" if source < 0 else "R"
        start = links["mn"] if source > 0 else -links["mn"]
        quad.rect("Metal4", min(start, drop) - 0.4, y, max(start, drop) + 0.4, y + 0.4)
        quad.vertical(net, source, 0.8, [("S", side), ("T", side), ("U", side)])
        quad.cut_array("Via3", source - 0.4, y, source + 0.4, y + 0.4)
        quad.vertical(net, drop, 0.5, [("T", "R" if drop > 0 else "L")], extra=[highest])
        quad.cut_array("Via3", drop - 0.25, y, drop + 0.25, y + 0.4)

    # loads over their pairs, the matched two between dummies tied to vdd; their tops share the vdd rail
    origin = max(highest, band_top) + 0.8 - min(box.bottom for box in quad.boxes(latch_load, "Metal1"))
    head_top = origin + max(box.top for box in quad.boxes(latch_load, "Metal1"))
    load_tops = []
    for side, names in halves.items():
        kind = "L" if side < 0 else "R"
        for cell, u, nets in ((latch_load, latch_loads, ("vdd", "mp", "mn", "vdd")),
                              (buffer_load, buffer_loads, ("vdd", "ip", "in", "vdd"))):
            width = cell.dbbox().width()
            units = []
            for net in nets:
                units.append((cell, u if side > 0 else -(u + width), names.get(net, net), "vdd"))
                u += width + load_gap
            lift = head_top - max(box.top for box in quad.boxes(cell, "Metal1"))
            load_tops += quad.loads(units, lift, "U", kind)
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
    for net, clock_name, side in (("gp", "ckp", -1), ("gn", "ckn", 1)):
        x = 1.0 - plate.left if side > 0 else -1.0 - plate.right
        quad.place(cap, x, cap_y - plate.bottom)
        xc = side * clock_x
        quad.rect("Metal5", xc - 0.3, cap_y - 1.2, xc + 0.3, cap_y + 0.3)
        quad.stack("Metal3", "Metal5", xc - 0.3, cap_y - 1.2, xc + 0.3, cap_y - 0.6)
        feeds[net] = (xc, cap_y - 0.6)
        middle = x + top_plate.center().x
        top_edge = ring_top + 1.5
        quad.rect("TopMetal1", middle - 1.0, cap_y - plate.bottom + top_plate.top - 1.0, middle + 1.0, top_edge)
        quad.label("TopMetal1", clock_name, middle, top_edge - 0.5)

    # vertical wires, Metal3
    ring_bottom = -1.5
    end_dummy = devices["t"][0].dbbox().width() / 2
    mirror_x = {"tm": latch_start + 3.0, "vss_latch": latch_start + 6.0, "tbi": buffer_end - 4.0,
                "vss_buffer": buffer_end - 2.0, "sm": latch_start + end_dummy, "hm": clock_end - end_dummy}
    for side, names in halves.items():
        n = names.get
        kind = "L" if side < 0 else "R"
        tm, tbi = n("tm", "tm"), n("tbi", "tbi")
        quad.vertical(tm, side * mirror_x["tm"], 0.8, [f"tail{r}" for r in range(rows) if (f"tail{r}", tm, "sd") in quad.tracks] + [("S1", kind)])
        quad.vertical(n("sm", "sm"), side * mirror_x["sm"], 0.8, [("S1", kind), ("S", kind)])
        quad.vertical(n("hm", "hm"), side * mirror_x["hm"], 0.8, [("S1", kind), ("S", kind)])
        quad.vertical(tbi, side * mirror_x["tbi"], 1.4, [f"tail{r}" for r in range(rows) if (f"tail{r}", tbi, "sd") in quad.tracks] + [("V", kind)])
        for key, stops in (("vss_latch", [("G", "both"), ("G2", "both")]), ("vss_buffer", [("V", kind)])):
            quad.vertical("vss", side * mirror_x[key], 1.0, tail_rows + stops, extra=[ring_bottom + 0.1])
            quad.stack("Metal1", "Metal3", side * mirror_x[key] - 0.5, ring_bottom + 0.1, side * mirror_x[key] + 0.5, ring_bottom + 0.9)
        for net in ("ip", "in"):
            quad.vertical(n(net, net), side * outer[net], 1.0, [("V", kind), ("U", kind)])
            low, high = quad.tracks["V", n(net, net), kind][0], quad.tracks["U", n(net, net), kind][0]
            quad.label("Metal3", n(net, net), side * outer[net], high + 0.2 if net == "ip" else low + 0.2)
    quad.vertical("ibias", 0.0, 0.6, [(row, "gate") for row in tail_rows] + [f"tail{rows // 2}"], extra=[0.0])
    quad.label("Metal3", "ibias", 0.0, 0.2)
    quad.vertical("vss", 0.0, 1.0, [("G", "both"), ("G2", "both")], extra=[bias_low + 0.3])
    for net in ("gp", "gn"):
        x, y_feed = feeds[net]
        quad.vertical(net, x, 0.6, [("G", "both")], extra=[y_feed + 0.2])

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
    # rows that share a gate band must not meet there, as a changed length would make them
    for key, stubs in quad.gate_stubs.items():
        stubs = sorted(stubs)
        assert all(b - a > 0.39 for a, b in zip(stubs, stubs[1:])), f"gate stubs collide in band {key}"
    quad.draw_tracks()
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    quad.layout.write(path)
    box = quad.top.dbbox()
    print(f"quad: {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/quad/quad.gds")
