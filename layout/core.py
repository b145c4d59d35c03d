# heskim core layout

import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "hvi": (75, 20), "hvntm": (125, 20), "npc": (95, 20),
    "rpm": (86, 20), "polyres": (66, 13),
}
LABEL_PURPOSE = 5
METALS = ["li", "m1", "m2", "m3", "m4"]

# cut, its size and spacing, the lower and upper pad sizes
VIAS = {
    "m1": ("mcon", 0.17, 0.19, 0.17, 0.32),
    "m2": ("via", 0.15, 0.17, 0.32, 0.32),
    "m3": ("via2", 0.20, 0.20, 0.37, 0.50),
    "m4": ("via3", 0.20, 0.20, 0.40, 0.50),
}


def grid(value):
    return int(round(value / 0.005)) * 5


class Drawing:
    def __init__(self, name):
        self.name = name
        self.shapes = defaultdict(db.Region)
        self.labels = []
        self.ndiff, self.pdiff, self.ntap, self.ptap = db.Region(), db.Region(), db.Region(), db.Region()

    def rect(self, layer, x0, y0, x1, y1):
        box = db.Box(grid(min(x0, x1)), grid(min(y0, y1)), grid(max(x0, x1)), grid(max(y0, y1)))
        self.shapes[layer].insert(box)
        return box

    def label(self, text, layer, x, y):
        self.labels.append((text, layer, x, y))

    def cuts(self, layer, x0, y0, x1, y1, size, space):
        """Fill a box with as many cuts as fit, centred."""
        count_x = max(1, int((x1 - x0 + space + 1e-6) // (size + space)))
        count_y = max(1, int((y1 - y0 + space + 1e-6) // (size + space)))
        start_x = (x0 + x1) / 2 - (count_x * size + (count_x - 1) * space) / 2
        start_y = (y0 + y1) / 2 - (count_y * size + (count_y - 1) * space) / 2
        for i in range(count_x):
            for j in range(count_y):
                x, y = start_x + i * (size + space), start_y + j * (size + space)
                self.rect(layer, x, y, x + size, y + size)

    # wires and vias

    def wire(self, layer, points, width):
        """Draw a Manhattan path as rectangles, square ends extended by half the width."""
        half = width / 2
        points = [(point.x, point.y) if isinstance(point, db.DPoint) else point for point in points]
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            self.rect(layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)

    def via(self, x, y, lower, upper):
        """Stack vias from one metal up to another at a point, with a pad on each metal."""
        for level in range(METALS.index(lower) + 1, METALS.index(upper) + 1):
            cut, size, _space, below, above = VIAS[METALS[level]]
            self.rect(cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
            self.rect(METALS[level - 1], x - below / 2, y - below / 2, x + below / 2, y + below / 2)
            self.rect(METALS[level], x - above / 2, y - above / 2, x + above / 2, y + above / 2)

    # devices

    def mos(self, kind, x, y, w, l, gate=None, poly_left=0.13, poly_right=0.13):
        """A transistor with its channel at x..x+w, y..y+l, its gate contact on one side or none.

        Returns the ends 'bottom' and 'top' as met1 strips and the 'gate' as a met1 pad."""
        sd = 0.29
        diff = db.Region(self.rect("diff", x, y - sd, x + w, y + l + sd))
        (self.pdiff if kind == "p" else self.ndiff).insert(diff)
        if gate == "right":
            poly_right = max(poly_right, 0.49)
        if gate == "left":
            poly_left = max(poly_left, 0.49)
        self.rect("poly", x - poly_left, y, x + w + poly_right, y + l)
        strips = {}
        for name, low in (("bottom", y - sd + 0.06), ("top", y + l + 0.06)):
            self.cuts("licon", x + 0.04, low, x + w - 0.04, low + 0.17, 0.17, 0.17)
            self.rect("li", x - 0.04, low, x + w + 0.04, low + 0.17)
            self.cuts("mcon", x + 0.06, low, x + w - 0.06, low + 0.17, 0.17, 0.19)
            middle = low + 0.085
            strips[name] = self.rect("m1", x, middle - 0.15, x + w, middle + 0.15)
        if gate:
            middle = y + l / 2
            start = x + w + 0.235 if gate == "right" else x - 0.235 - 0.17
            self.poly_contact(start + 0.085, middle)
            strips["gate"] = db.Box(grid(start + 0.085 - 0.15), grid(middle - 0.18), grid(start + 0.085 + 0.15), grid(middle + 0.18))
        return {name: box.to_dtype(0.001) for name, box in strips.items()}

    def mos_across(self, kind, x, y, w, l, gate="above"):
        """A transistor with its channel across, at x..x+l, y..y+w, its gate contact above or below.

        Returns the ends 'left' and 'right' as met1 strips and the 'gate' as a met1 pad."""
        scratch = Drawing("across")
        ends = scratch.mos(kind, 0, 0, w, l, gate="right" if gate == "above" else "left")
        turn = db.Trans(1, False, grid(x + l), grid(y))
        for layer, region in scratch.shapes.items():
            self.shapes[layer] += region.transformed(turn)
        self.ndiff += scratch.ndiff.transformed(turn)
        self.pdiff += scratch.pdiff.transformed(turn)
        moved = turn.to_dtype(0.001)
        return {"right": moved * ends["bottom"], "left": moved * ends["top"], "gate": moved * ends["gate"]}

    def mos_group(self, kind, x, y, w, l, count, gate="right"):
        """count transistors of width w side by side on one gate, contacted on one side, their ends joined."""
        for i in range(count):
            self.mos(kind, x + i * (w + 0.6), y, w, l)
        right = x + count * w + (count - 1) * 0.6
        if gate == "right":
            self.rect("poly", x - 0.13, y, right + 0.49, y + l)
            contact = right + 0.32
        else:
            self.rect("poly", x - 0.49, y, right + 0.13, y + l)
            contact = x - 0.32
        self.poly_contact(contact, y + l / 2)
        ends = {}
        for name, middle in (("bottom", y - 0.145), ("top", y + l + 0.145)):
            ends[name] = self.rect("m1", x, middle - 0.15, right, middle + 0.15).to_dtype(0.001)
        ends["gate"] = db.DBox(contact - 0.15, y + l / 2 - 0.18, contact + 0.15, y + l / 2 + 0.18)
        return ends

    def poly_contact(self, x, y):
        """A poly contact centred at a point, with its npc, li and met1 pad; the poly around it is the caller's."""
        self.rect("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.rect("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
        self.rect("li", x - 0.085, y - 0.175, x + 0.085, y + 0.175)
        self.rect("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.rect("m1", x - 0.15, y - 0.18, x + 0.15, y + 0.18)

    def tap(self, kind, x0, y0, x1, y1, reach=0.0):
        """A tap strip with one row of contacts along its long side, and its li and met1 reaching beyond its ends."""
        self.rect("tap", x0, y0, x1, y1)
        (self.ntap if kind == "n" else self.ptap).insert(db.Box(grid(x0), grid(y0), grid(x1), grid(y1)))
        if x1 - x0 >= y1 - y0:
            self.cuts("licon", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12, 0.17, 0.17)
            self.rect("li", x0 - reach, y0 + 0.12, x1 + reach, y1 - 0.12)
            self.cuts("mcon", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12, 0.17, 0.19)
            middle = (y0 + y1) / 2
            return self.rect("m1", x0 - reach, middle - 0.15, x1 + reach, middle + 0.15).to_dtype(0.001)
        self.cuts("licon", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12, 0.17, 0.17)
        self.rect("li", x0 + 0.12, y0 - reach, x1 - 0.12, y1 + reach)
        self.cuts("mcon", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12, 0.17, 0.19)
        middle = (x0 + x1) / 2
        return self.rect("m1", middle - 0.15, y0 - reach, middle + 0.15, y1 + reach).to_dtype(0.001)

    def mim(self, x, y, w, l):
        """cap_mim_m3_1 of w by l at x, y: the top plate as met4, the bottom plate as met3."""
        self.rect("capm", x, y, x + w, y + l)
        bottom = self.rect("m3", x - 0.2, y - 0.2, x + w + 0.2, y + l + 0.2)
        self.cuts("via3", x + 0.3, y + 0.3, x + w - 0.3, y + l - 0.3, 0.2, 0.4)
        top = self.rect("m4", x + 0.15, y + 0.15, x + w - 0.15, y + l - 0.15)
        return top.to_dtype(0.001), bottom.to_dtype(0.001)

    def resistor(self, x, y, length, count, pitch=0.85, w=0.35):
        """res_high_po of width w folded into count vertical segments from x, y; its two ends as met1 boxes."""
        # Magic adds 0.16 um for the heads and about 0.14 um for each turn.
        straight = grid((length - 0.16 - 0.14 * (count - 1)) / count) / 1000
        for i in range(count):
            left = x + i * pitch
            for layer in ("poly", "polyres"):
                self.rect(layer, left, y, left + w, y + straight)
                if i + 1 < count:
                    low = y + straight - w if i % 2 == 0 else y
                    self.rect(layer, left, low, left + pitch + w, low + w)

        # contact heads at both free ends
        last = x + (count - 1) * pitch
        heads = [(x, y - 2.16, y), (last, y + straight, y + straight + 2.16) if count % 2 else (last, y - 2.16, y)]
        ends = []
        for left, low, high in heads:
            self.rect("poly", left, low, left + w, high)
            self.rect("licon", left + 0.08, low + 0.08, left + w - 0.08, high - 0.08)
            self.rect("li", left, low, left + w, high)
            self.cuts("mcon", left, low + 0.08, left + w, high - 0.08, 0.17, 0.19)
            ends.append(self.rect("m1", left + 0.05, low + 0.025, left + w - 0.05, high - 0.025).to_dtype(0.001))
        outline = db.Region(db.Box(grid(x), grid(y - 2.16), grid(last + w), grid(y + straight + 2.16)))
        self.shapes["psdm"].insert(outline.sized(grid(0.11)))
        self.shapes["npc"].insert(outline.sized(grid(0.095)))
        self.shapes["rpm"].insert(outline.sized(grid(0.2)))
        return ends, outline.bbox().to_dtype(0.001)

    # finishing

    def finish(self, layout):
        """Add implants, HV marks and labels, and write the shapes into a new top cell."""
        grow = lambda region, by: region.sized(grid(by))
        close = lambda region, by: region.sized(grid(by)).sized(-grid(by))
        self.shapes["psdm"] += close(grow(self.pdiff + self.ptap, 0.125), 0.2) - grow(self.ndiff + self.ntap, 0.13)
        self.shapes["nsdm"] += close(grow(self.ndiff + self.ntap, 0.125), 0.2) - grow(self.pdiff + self.ptap, 0.13)
        self.shapes["hvntm"] += close(grow(self.ndiff, 0.185), 0.35)
        every = db.Region()
        for region in self.shapes.values():
            every += region
        self.shapes["hvi"] += db.Region(every.bbox()).sized(grid(0.4))
        cell = layout.create_cell(self.name)
        for name, region in self.shapes.items():
            cell.shapes(layout.layer(*LAYERS[name])).insert(region.merged())
        for text, layer, x, y in self.labels:
            number = LAYERS[layer][0]
            cell.shapes(layout.layer(number, LABEL_PURPOSE)).insert(db.Text(text, grid(x), grid(y)))
        return cell


def unit_row(d, columns, y, w, l, left_dummy, right_dummy):
    """A row of matched PMOS units on one gate, contacted at both ends, between two dummies tied to VDD."""
    for x in columns:
        d.mos("p", x, y, w, l)
    d.rect("poly", columns[0] - 0.49, y, columns[-1] + w + 0.49, y + l)
    d.poly_contact(columns[0] - 0.32, y + l / 2)
    d.poly_contact(columns[-1] + w + 0.32, y + l / 2)
    for x, side in ((left_dummy, "right"), (right_dummy, "left")):
        dummy = d.mos("p", x, y, w, l, gate=side)
        line = dummy["gate"].center().x
        for end in ("bottom", "top"):
            strip = dummy[end]
            d.rect("m1", min(strip.left, line - 0.15), strip.bottom, max(strip.right, line + 0.15), strip.top)


def units_to_cascodes(d, unit_x, unit_top, stub_x, riser_x, first_row, second_row_top):
    """Take each unit's drain up on its own met2 track, to a cascode source in the first
    cascode row (stub_x) or, on met3, over to one in the second row (riser_x)."""
    for unit, x_low in enumerate(unit_x):
        track = unit_top + 0.65 + 0.6 * unit
        d.wire("m1", [(x_low, unit_top), (x_low, track)], 0.3)
        d.via(x_low, track, "m1", "m2")
        if unit in stub_x:
            x_high = stub_x[unit]
            d.wire("m1", [(x_high, first_row), (x_high, track)], 0.3)
            d.via(x_high, track, "m1", "m2")
        else:
            x_high = riser_x[unit]
            d.wire("m3", [(x_high, track), (x_high, second_row_top)], 0.3)
            d.via(x_high, track, "m2", "m3")
            d.via(x_high, second_row_top, "m1", "m3")
        d.wire("m2", [(x_low, track), (x_high, track)], 0.3)


def split_unit_rows(d, columns, rows, w, l, left_dummy, right_dummy, lower_order):
    """Two rows of unit halves, each unit's upper half placed mirrored about the array centre
    from its lower half and joined to it on met2 between the rows; returns the upper order
    and the two gate columns."""
    upper_order = lower_order[::-1]
    for y in rows:
        unit_row(d, columns, y, w, l, left_dummy, right_dummy)
    for x in (left_dummy + w + 0.32, right_dummy - 0.32):
        d.wire("m1", [(x, rows[0] - 0.145), (x, rows[1] + l + 0.145)], 0.3)

    # join the unit gates of both rows on each side
    gate_left, gate_right = columns[0] - 0.32, columns[-1] + w + 0.32
    for x in (gate_left, gate_right):
        d.wire("m1", [(x, rows[0] + l / 2), (x, rows[1] + l / 2)], 0.3)

    # join each unit's halves between the rows
    lower_top = rows[0] + l + 0.145
    upper_bottom = rows[1] - 0.145
    for unit in range(len(lower_order)):
        track = lower_top + 0.65 + 0.6 * unit
        x_low = columns[lower_order.index(unit)] + 0.45
        x_high = columns[upper_order.index(unit)] + w - 0.45
        d.wire("m1", [(x_low, lower_top), (x_low, track)], 0.3)
        d.wire("m1", [(x_high, upper_bottom), (x_high, track)], 0.3)
        d.wire("m2", [(x_low, track), (x_high, track)], 0.3)
        d.via(x_low, track, "m1", "m2")
        d.via(x_high, track, "m1", "m2")
    return upper_order, gate_left, gate_right


def mirror_1to5():
    d = Drawing("mirror_1to5")
    unit_w, unit_l = 2.0, 15.0
    columns = [4.0 + 2.6 * i for i in range(6)]
    left_dummy, right_dummy = 0.7, 20.3
    rows = [1.0, 20.6]

    # Place each unit's upper half mirrored about the array centre from its lower half,
    # so the five diode units and the output unit share one centroid.
    lower_order = [0, 1, 2, 5, 3, 4]
    upper_order, gate_left, gate_right = split_unit_rows(d, columns, rows, unit_w, unit_l, left_dummy, right_dummy, lower_order)

    # cascodes: c0 c1 c2 and xs5 in the first row, c3 c4 c5 in the second
    casc_w, casc_l = 8.0, 4.0
    casc_x = [0.7, 9.3, 17.9]
    row_a, row_b = 40.2, 45.4
    for x in casc_x:
        d.mos("p", x, row_a, casc_w, casc_l)
        d.mos("p", x, row_b, casc_w, casc_l)
    for y in (row_a, row_b):
        d.rect("poly", casc_x[0] - 0.13, y, casc_x[-1] + casc_w + 0.49, y + casc_l)
        d.poly_contact(casc_x[-1] + casc_w + 0.32, y + casc_l / 2)
    subout_x = casc_x[-1] + casc_w + 0.32
    d.wire("m1", [(subout_x, row_a + casc_l / 2), (subout_x, row_b + casc_l / 2)], 0.3)
    shield = d.mos("p", 27.2, row_a, casc_w, casc_l, gate="right")

    # join the cascode drains on G between the rows
    d.rect("m1", casc_x[0], row_a + casc_l - 0.005, casc_x[1] + casc_w, row_b + 0.005)
    d.rect("m1", casc_x[0], row_a + casc_l - 0.005, casc_x[2] + casc_w, row_a + casc_l + 0.295)

    # take K5 from c5 over c2's drain to xs5
    k5_a = (casc_x[2] + casc_w - 0.4, row_b - 0.145)
    k5_b = (27.6, row_a + casc_l + 0.145)
    d.wire("m2", [k5_a, (k5_b[0], k5_a[1]), k5_b], 0.3)
    d.via(*k5_a, "m1", "m2")
    d.via(*k5_b, "m1", "m2")

    # bring A0..A5 from the upper unit row to the cascode sources
    upper_top = rows[1] + unit_l + 0.145
    riser_x = {3: casc_x[0] + 4.0, 4: casc_x[1] + 4.0, 5: casc_x[2] + 4.0}
    stub_x = {0: casc_x[0] + 0.8, 1: casc_x[1] + 1.7, 2: casc_x[2] + 2.1}
    units_to_cascodes(d, [columns[upper_order.index(unit)] + 0.45 for unit in range(6)], upper_top,
                      stub_x, riser_x, row_a - 0.145, row_b + casc_l + 0.145)

    # take G up to the cascode drains
    g_riser = (gate_left, rows[1] + unit_l / 2)
    g_top = (gate_left, row_a + casc_l + 0.6)
    d.wire("m3", [g_riser, g_top], 0.3)
    d.via(*g_riser, "m1", "m3")
    d.via(*g_top, "m1", "m3")

    # n-wells and taps
    d.rect("nwell", -0.33, -0.33, 23.34, 40.0)
    d.rect("nwell", -0.33, 39.5, 36.24, 50.72)
    d.tap("n", 0, 0, 0.41, 50.39)
    d.tap("n", 0.41, 0, 22.6, 0.41, reach=0.3)
    d.tap("n", 22.6, 0, 23.01, 36.5)
    d.tap("n", 0.41, 49.98, 35.91, 50.39, reach=0.3)
    d.rect("m1", 0, 0.055, 23.01, rows[0] - 0.145 + 0.15)

    # resistor from G to SUBOUT
    ends, _ = d.resistor(24.3, 3.66, 400, 13)
    g_end, subout_end = ends
    g_at = (g_end.center().x, g_end.center().y)
    d.via(*g_at, "m1", "m2")
    d.via(gate_right, rows[0] + unit_l / 2, "m1", "m2")
    d.wire("m2", [(gate_right, rows[0] + unit_l / 2), (g_at[0], rows[0] + unit_l / 2), g_at], 0.3)

    # trickle sink
    sink = d.mos("n", 36.5, 2.0, 3.0, 4.0, gate="right")
    sink_cascode = d.mos("n", 36.5, 10.88, 3.0, 2.0, gate="right")
    d.rect("m1", 36.5, sink["top"].bottom, 39.5, sink_cascode["bottom"].top)
    vss = d.tap("p", 36.5, 0.9, 39.5, 1.31)
    d.rect("m1", 36.5, vss.bottom, 39.5, sink["bottom"].top)

    # SUBOUT: resistor, cascode gates and trickle cascode
    s_at = (subout_end.center().x, subout_end.center().y)
    drain_at = (38.0, sink_cascode["top"].center().y)
    route_y = 38.9
    d.via(*s_at, "m1", "m2")
    d.via(*drain_at, "m1", "m2")
    d.via(subout_x, row_a + casc_l / 2, "m1", "m2")
    d.wire("m2", [s_at, (s_at[0], route_y)], 0.3)
    d.wire("m2", [drain_at, (drain_at[0], route_y), (subout_x, route_y), (subout_x, row_a + casc_l / 2)], 0.3)

    # NC: xs5 and trickle cascode gates
    nc_a = (sink_cascode["gate"].center().x, sink_cascode["gate"].center().y)
    nc_b = (shield["gate"].center().x, shield["gate"].center().y)
    d.via(*nc_a, "m1", "m2")
    d.via(*nc_b, "m1", "m2")
    d.wire("m2", [nc_a, (nc_a[0], nc_b[1]), nc_b], 0.3)

    # ports
    d.label("VDD", "m1", 10.0, 0.2)
    d.label("VSS", "m1", 38.0, 1.1)
    d.label("SUBOUT", "m1", subout_x, row_a + casc_l + 0.6)
    d.label("XIN", "m1", 31.2, row_a - 0.145)
    d.label("NB", "m1", *(sink["gate"].center().x, sink["gate"].center().y))
    d.label("NC", "m1", *nc_a)
    return d


def cmi_mirror():
    d = Drawing("cmi_mirror")
    unit_w, unit_l = 1.5, 10.0
    columns = [3.5 + 2.1 * i for i in range(7)]
    left_dummy, right_dummy = 0.7, 18.9
    rows = [1.0, 16.2]

    # Split each unit into two halves in series, the lower half on VDD, and place the upper
    # half mirrored about the array centre, so the diode, x1 and the five x5 units share
    # one centroid. The diode and x1 sit next to the centre in each row.
    lower_order = [2, 3, 0, 4, 1, 5, 6]
    upper_order, gate_left, gate_right = split_unit_rows(d, columns, rows, unit_w, unit_l, left_dummy, right_dummy, lower_order)

    # cascodes: c0 c1 c2 c3 in the first row, c4 c5 c6 above with their sources on top
    casc_w, casc_l = 8.0, 4.0
    casc_x = [0.7, 9.3, 17.9, 26.5]
    row_a, row_b = 31.55, 36.75
    for x in casc_x:
        d.mos("p", x, row_a, casc_w, casc_l)
    for x in casc_x[:3]:
        d.mos("p", x, row_b, casc_w, casc_l)
    d.rect("poly", casc_x[0] - 0.13, row_a, casc_x[3] + casc_w + 0.49, row_a + casc_l)
    d.rect("poly", casc_x[0] - 0.13, row_b, casc_x[2] + casc_w + 0.49, row_b + casc_l)
    vc_a = (casc_x[3] + casc_w + 0.32, row_a + casc_l / 2)
    vc_b = (casc_x[2] + casc_w + 0.32, row_b + casc_l / 2)
    d.poly_contact(*vc_a)
    d.poly_contact(*vc_b)
    d.wire("m1", [vc_b, (vc_a[0], vc_b[1]), vc_a], 0.3)

    # join the x5 drains between the rows
    d.rect("m1", casc_x[0], row_b - 0.295, casc_x[2] + casc_w, row_b + 0.005)
    d.rect("m1", casc_x[2], row_a + casc_l - 0.005, casc_x[3] + casc_w, row_a + casc_l + 0.295)
    d.rect("m1", casc_x[2], row_a + casc_l - 0.005, casc_x[2] + casc_w, row_b + 0.005)

    # bring A0..A6 from the unit row to the cascode sources
    unit_top = rows[1] + unit_l + 0.145
    stub_x = {0: casc_x[0] + 0.8, 1: casc_x[1] + 2.0, 2: casc_x[2] + 1.6, 3: casc_x[3] + 1.5}
    riser_x = {4: casc_x[0] + 4.0, 5: casc_x[1] + 4.0, 6: casc_x[2] + 4.0}
    units_to_cascodes(d, [columns[upper_order.index(unit)] + 0.45 for unit in range(7)], unit_top,
                      stub_x, riser_x, row_a - 0.145, row_b + casc_l + 0.145)

    # pull-up, as two fingers of w=10
    pull_x = 22.5
    pull_low = d.mos("p", pull_x, 1.0, 10.0, 1.0, gate="right")
    pull_high = d.mos("p", pull_x, 2.88, 10.0, 1.0, gate="right")
    d.rect("m1", pull_x, pull_low["top"].bottom, pull_x + 10.0, pull_high["bottom"].top)
    d.wire("m1", [pull_low["gate"].center(), pull_high["gate"].center()], 0.3)
    d.rect("m1", pull_x, pull_high["top"].bottom, 33.4, pull_high["top"].top)

    # n-well and taps on VDD
    d.rect("nwell", -0.33, -0.33, 35.2, 42.05)
    d.tap("n", 0, 0, 0.41, 41.72)
    d.tap("n", 0.41, 0, 33.2, 0.41, reach=0.3)
    d.tap("n", 20.67, 0.41, 21.08, 26.7, reach=0.3)
    d.tap("n", 33.2, 0, 33.61, 29.2)
    d.tap("n", 0.41, 41.31, 34.8, 41.72, reach=0.3)
    d.rect("m1", 0, 0.055, 33.61, rows[0] - 0.145 + 0.15)

    # shift capacitor over the units: top plate G, bottom plate VC
    shift_top, shift_bottom = d.mim(2.3, 2.5, 15.8, 15.8)
    d.wire("m4", [(17.0, shift_top.top - 0.2), (17.0, 20.0)], 0.5)
    d.via(17.0, 20.0, "m2", "m4")
    d.via(gate_right, 20.0, "m1", "m2")
    d.via(gate_right, 11.0, "m1", "m2")
    d.wire("m2", [(17.0, 20.0), (gate_right, 20.0)], 0.3)

    # G to the pull-up drain and the shift resistor
    resistor_ends, _ = d.resistor(37.0, 3.66, 150, 6)
    g_end, vc_end = resistor_ends
    drain = (23.0, pull_low["top"].center().y + 0.3)
    g_at = (g_end.center().x, 3.3)
    d.via(*drain, "m1", "m2")
    d.via(*g_at, "m1", "m2")
    d.wire("m2", [(gate_right, 11.0), (drain[0], 11.0), drain, (g_at[0], drain[1]), g_at], 0.3)

    # pole capacitor: top plate ND, bottom plate VDD
    pole_top, pole_bottom = d.mim(23.0, 8.5, 9.0, 9.0)
    d.wire("m4", [(pole_top.right - 0.2, 14.0), (34.5, 14.0)], 0.5)
    d.via(34.5, 14.0, "m2", "m4")
    nd_at = (casc_x[0] + 1.3, row_a + casc_l + 0.145)
    d.via(*nd_at, "m1", "m2")
    channel = row_a + casc_l + 0.6
    d.wire("m2", [(34.5, 14.0), (36.0, 14.0), (36.0, channel), (nd_at[0], channel), nd_at], 0.3)
    d.wire("m3", [(28.0, pole_bottom.bottom + 0.1), (28.0, 7.7)], 0.5)
    d.via(28.0, 7.7, "m2", "m3")

    # follower in its own well on VC, drain to the substrate tap
    follow = d.mos("p", 47.0, 10.0, 8.0, 1.0, gate="right")
    d.rect("nwell", 46.67, 8.47, 55.9, 11.62)
    d.tap("n", 47.0, 8.8, 55.0, 9.21)
    d.rect("m1", 47.0, 9.0, 55.0, follow["bottom"].top)
    vss = d.tap("p", 47.0, 12.3, 55.0, 12.71)
    d.rect("m1", 47.0, follow["top"].bottom, 55.0, vss.top)
    d.wire("m2", [(28.0, 7.7), (33.405, 7.7)], 0.3)
    d.via(33.405, 7.7, "m1", "m2")

    # VC: resistor, shift capacitor bottom plate, cascode gates, follower source and well
    vc_at = (vc_end.center().x, 2.8)
    d.via(*vc_at, "m1", "m3")
    d.via(*vc_a, "m1", "m3")
    d.via(48.0, follow["bottom"].center().y, "m1", "m3")
    d.wire("m3", [vc_at, (vc_at[0], vc_a[1]), vc_a], 0.3)
    d.wire("m3", [(shift_bottom.right - 0.3, 5.0), (vc_at[0], 5.0)], 0.3)
    d.wire("m3", [(vc_at[0], follow["bottom"].center().y), (48.0, follow["bottom"].center().y)], 0.3)

    # ports
    d.label("VDD", "m1", 10.0, 0.2)
    d.label("VSS", "m1", 49.0, 12.5)
    d.label("ND", "m1", *nd_at)
    d.label("X1", "m1", casc_x[1] + 4.0, row_a + casc_l + 0.145)
    d.label("X5", "m1", casc_x[2] + 4.0, row_b - 0.145)
    d.label("PB", "m1", pull_low["gate"].center().x, pull_low["gate"].center().y)
    d.label("SENSE", "m1", follow["gate"].center().x, follow["gate"].center().y)
    return d


def memory():
    d = Drawing("memory")

    # name, type, w, l, bottom, gate, top, copies: every device in one row. The switch and its
    # half-size dummies are mirrored about the n-well edge, next to the memory transistor.
    devices = [
        ("xbsource", "p", 2, 1, "VDD", "P1", "VS", 4),
        ("xbdiode", "p", 2, 1, "VDD", "P1", "P1", 1),
        ("xsubp", "p", 2, 0.5, "SUBOUT", "SUBB5", "M", 1),
        ("xsp", "p", 0.84, 0.5, "MG", "MEMB5", "M", 1),
        ("xdp", "p", 0.42, 0.5, "MG", "MEM5", "MG", 1),
        ("xdn", "n", 0.42, 0.5, "MG", "MEMB5", "MG", 1),
        ("xsn", "n", 0.92, 0.5, "MG", "MEM5", "M", 1),
        ("xmem", "n", 4, 20, "VSS", "MG", "D", 1),
        ("xcas", "n", 20, 4, "D", "VC", "K", 1),
        ("xshd", "n", 2, 1, "K", "VS", "M", 1),
        ("xsx", "n", 2, 0.5, "M", "DUMPB5", "X5", 1),
        ("xsd", "n", 2, 0.5, "DMP", "DUMP5", "X5", 1),
        ("xdd", "n", 4, 20, "VSS", "DMP", "DMP", 1),
        ("xsubn", "n", 2, 0.5, "M", "SUB5", "SUBOUT", 1),
        ("xbsink", "n", 2, 8, "VSS", "NB", "N1", 4),
        ("xbcas", "n", 2, 2, "N1", "NC", "P1", 4),
        ("xbshield", "n", 4, 1, "VC", "VS", "VS", 1),
        ("xbupper", "n", 20, 0.5, "N2", "VC", "VC", 2),
        ("xblower", "n", 8, 6, "VSS", "N2", "N2", 1),
    ]
    tracks = ["D", "K", "M", "X5", "DMP", "SUBOUT", "N2", "P1", "DUMP5", "DUMPB5", "SUB5",
              "SUBB5", "MEM5", "MEMB5", "NB", "NC", "VC", "VS"]
    track_y = {net: 22.6 + 0.6 * n for n, net in enumerate(tracks)}
    rails = {"VSS": 0.005, "VDD": 0.005}
    row, gap, hold_bar = 1.0, 1.1, 19.9

    def stub(net, at_x, at_y):
        d.wire("m1", [(at_x, at_y), (at_x, track_y[net])], 0.3)
        d.via(at_x, track_y[net], "m1", "m2")
        low_x, high_x = reach.get(net, (at_x, at_x))
        reach[net] = (min(low_x, at_x), max(high_x, at_x))

    # Place each terminal on a stub up to its net's track, but join the hold node MG on a short
    # bar under the switch. Short devices off the rails sit at the top of the row.
    x, reach, well_edge, hold_start = 1.6, {}, None, None
    for name, kind, w, l, bottom, gate, top, copies in devices:
        if kind == "n" and well_edge is None:
            well_edge = x - 0.5
        if name in ("xmem", "xbsink"):
            x += 0.3  # room for two gate contacts face to face

        # lay the wide ones across the row, as fingers of w=20
        if w >= 20:
            for _ in range(copies):
                x += 0.1
                below = l < 1
                device = d.mos_across(kind, x, row, w, l, gate="below" if below else "above")
                stub(bottom, device["left"].center().x, device["left"].top - 0.15)
                stub(top, device["right"].center().x, device["right"].top - 0.15)
                if below:
                    # a short gate's contact lies under the channel, joined to the drain on its right
                    pad = device["gate"]
                    d.rect("m1", pad.left, pad.bottom, device["right"].right, pad.top)
                    d.rect("m1", device["right"].left, pad.bottom, device["right"].right, device["right"].bottom + 0.3)
                else:
                    stub(gate, device["gate"].center().x, device["gate"].top - 0.15)
                x += l + gap + 0.1
            continue

        low = 21.0 - l if bottom not in rails and l <= 2 else row
        if copies > 1:
            device = d.mos_group(kind, x, low, w, l, copies, gate="left" if name == "xbsink" else "right")
            if name == "xbcas":
                # the sink's drains straight up to the cascode's sources
                for i in range(copies):
                    middle = x + i * (w + 0.6) + w / 2
                    d.wire("m1", [(middle, sink_top), (middle, device["bottom"].center().y)], 0.3)
                bottom = "N1 joined"
            w = copies * w + (copies - 1) * 0.6
        else:
            device = d.mos(kind, x, low, w, l, gate="left" if name == "xmem" else "right")
        strip = device["bottom"]
        ends = [(top, device["top"].center().x, device["top"].center().y),
                (gate, device["gate"].center().x, device["gate"].center().y)]
        if bottom in rails:
            d.rect("m1", strip.left, rails[bottom] - 0.15, strip.right, strip.top)
        elif bottom == "MG":
            d.rect("m1", strip.left, hold_bar - 0.15, strip.right, strip.top)
            hold_start = strip.left if hold_start is None else hold_start
        elif bottom == "N1 joined":
            pass
        else:
            d.rect("m1", x - 0.47, strip.bottom, strip.right, strip.top)
            ends.append((bottom, x - 0.32, strip.center().y))
        for net, at_x, at_y in ends:
            if net == "N1":
                continue
            if net == "MG" and at_y > hold_bar:
                # a dummy's upper end: down its left side to the bar
                d.rect("m1", x - 0.47, device["top"].bottom, device["top"].right, device["top"].top)
                d.wire("m1", [(x - 0.32, at_y), (x - 0.32, hold_bar)], 0.3)
            elif net == "MG":
                d.wire("m1", [(at_x, at_y), (at_x, hold_bar)], 0.3)
            else:
                stub(net, at_x, at_y)
        if name == "xmem":
            hold_end = device["gate"].center().x
        if name == "xbsink":
            # stack the cascodes over the sinks, N1 between them
            sink_top = device["top"].center().y
            continue
        x += w + gap
    right = x - gap
    d.wire("m1", [(hold_start + 0.15, hold_bar), (hold_end, hold_bar)], 0.3)

    # the nets' tracks
    for net, (low_x, high_x) in reach.items():
        if net != "MG":
            d.wire("m2", [(low_x, track_y[net]), (max(high_x, low_x + 0.5), track_y[net])], 0.3)

    # n-well on VDD at the left, substrate on VSS at the right, each tapped below and above the row
    d.rect("nwell", -0.03, -0.53, well_edge, 22.44)
    d.tap("n", 0.3, -0.2, well_edge - 0.4, 0.21)
    d.tap("p", well_edge + 0.7, -0.2, right + 1.2, 0.21)
    for kind, (x0, x1), line in (("n", (0.3, well_edge - 0.4), 0.5), ("p", (well_edge + 0.7, right + 1.2), right + 1.0)):
        strip = (x0, 21.7, x1, 22.11)
        d.rect("tap", *strip)
        (d.ntap if kind == "n" else d.ptap).insert(db.Box(*[grid(value) for value in strip]))
        d.cuts("licon", x0 + 0.12, 21.82, x1 - 0.12, 21.99, 0.17, 0.17)
        d.rect("li", x0, 21.82, x1, 21.99)
        d.cuts("mcon", line - 0.15, 21.82, line + 0.15, 21.99, 0.17, 0.19)
        d.wire("m1", [(line, 0.005), (line, 21.905)], 0.3)

    # capacitors over the right of the row on one bottom plate on VSS
    # The plate reaches over the tracks of D, K, M, X5, DMP and SUBOUT, so they see VSS
    # and not the hold node's top plate.
    left = hold_end + 1.8
    hold_top, _ = d.mim(left, 0.5, 22.4, 22.4)
    bias_top, _ = d.mim(left + 23.24, 0.5, 10.0, 10.0)
    shield_top, _ = d.mim(left + 34.08, 0.5, 10.0, 10.0)
    d.rect("m3", left - 0.2, -0.3, left + 44.28, track_y["SUBOUT"] + 0.35)
    d.via(left + 0.5, 0.005, "m1", "m3")

    # hold capacitor to the bar beside the memory transistor, the others up to their tracks
    d.wire("m4", [(hold_top.left + 0.3, 12.0), (hold_end, 12.0)], 0.5)
    d.via(hold_end, 12.0, "m1", "m4")
    for net, plate in (("VC", bias_top), ("VS", shield_top)):
        tab = plate.center().x
        d.wire("m4", [(tab, plate.top - 0.3), (tab, track_y[net])], 0.5)
        d.via(tab, track_y[net], "m2", "m4")
        low_x, high_x = reach[net]
        d.wire("m2", [(min(low_x, tab), track_y[net]), (max(high_x, tab), track_y[net])], 0.3)

    # ports
    d.label("VDD", "m1", 1.0, 0.005)
    d.label("VSS", "m1", right - 1.0, 0.005)
    for net in ("X5", "SUBOUT", "MEM5", "MEMB5", "DUMP5", "DUMPB5", "SUB5", "SUBB5", "NB", "NC"):
        low_x, high_x = reach[net]
        d.label(net, "m2", (low_x + high_x) / 2, track_y[net])
    return d


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
    folder.mkdir(parents=True, exist_ok=True)
    for build in (mirror_1to5, cmi_mirror, memory):
        layout = db.Layout()
        layout.dbu = 0.001
        drawing = build()
        cell = drawing.finish(layout)
        layout.write(str(folder / f"{drawing.name}.gds"))
        box = cell.dbbox()
        print(f"{drawing.name}: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")


if __name__ == "__main__":
    main()
