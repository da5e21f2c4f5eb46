import os
import sys
from pathlib import Path

KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path += [str(KIT), str(KIT / "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

OUTPUT = Path("build/layout/core.gds")
DECAP_UNITS = 2  # cap_cmim 25.8u units on each of VTHP and VTHN, as in circuit/core.sp

# LAYERS
LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
CUT = [0.19, 0.19, 0.19, 0.19, 0.42, 0.9]
PAD_BELOW = [0.31, 0.38, 0.38, 0.38, 0.62, 1.9]
PAD_ABOVE = [0.38, 0.38, 0.38, 0.38, 1.64, 2.0]

# RULES OF THE ROUTING
STUB = 0.6     # spacing of vertical stubs in one row
TRACK = 0.6    # spacing of channel tracks
GAP = 0.8      # clearance between device slots
WIRE = 0.2     # stub and track width (Metal2 to Metal4)
AXIS = 3.0     # free span about a comparator's axis, where paired tracks cross


# DRAWING
class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {name: self.layout.layer(*number) for name, number in LAYER.items()}

    def box(self, layer, x1, y1, x2, y2):
        x1, y1, x2, y2 = (snap(v) for v in (x1, y1, x2, y2))
        self.top.shapes(self.index[layer]).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(self, x, y, bottom, top):
        for level in range(METALS.index(bottom), METALS.index(top)):
            self.square(CUTS[level], x, y, CUT[level])
            self.square(METALS[level], x, y, PAD_BELOW[level])
            self.square(METALS[level + 1], x, y, PAD_ABOVE[level])

    def vline(self, layer, x, y1, y2, width=WIRE):
        self.box(layer, x - width / 2, y1, x + width / 2, y2)

    def hline(self, layer, y, x1, x2, width=WIRE):
        self.box(layer, x1, y - width / 2, x2, y + width / 2)

    def label(self, metal, x, y, text):
        self.top.shapes(self.layout.layer(LAYER[metal][0], 25)).insert(db.DText(text, x, y))

    def pcell(self, name, params):
        return self.layout.create_cell(name, "SG13_dev", params)

    def place(self, cell, trans):
        self.top.insert(db.DCellInstArray(cell.cell_index(), snapped(trans)))

    def shapes(self, cell, layer):
        index = self.layout.find_layer(*LAYER[layer])
        found = sorted((s.dbox for s in cell.each_shape(index)), key=lambda b: (b.left, b.bottom))
        unique = []
        for b in found:
            if not unique or abs(b.left - unique[-1].left) > 1e-4:
                unique.append(b)
        return unique


def snap(value):
    return round(value / 0.005) * 0.005


def shift(x, y):
    return db.DTrans(db.DVector(snap(x), snap(y)))


def snapped(trans):
    return db.DTrans(trans.rot, trans.is_mirror(), snap(trans.disp.x), snap(trans.disp.y))


# DEVICES
class Mos:
    """One MOS PCell. In its own frame the active runs from y = 0 to the finger
    width, the gate bar and drain bar lie above it and the source bar below.
    Fingers share one gate unless split, where each finger has its own contact
    over the outer column beside it."""

    def __init__(self, canvas, model, w, l, ng, drain, gate, source, split=False):
        self.canvas = canvas
        self.nets = {"d": drain, "g": gate, "s": source}
        self.cell = canvas.pcell(model, {"w": f"{w}u", "l": f"{l}u", "ng": ng})
        self.finger = round(w / ng, 4)
        self.columns = [b.center().x for b in canvas.shapes(self.cell, "Metal1")]
        self.poly = canvas.shapes(self.cell, "GatPoly")
        self.width = self.columns[-1] + 0.23
        self.split = split
        self.drain_bar = self.finger + 0.855
        self.gate_bar = self.finger + 0.35
        self.source_bar = -0.355

    def draw(self, trans, extend_drain=None, extend_source=None):
        self.trans = trans = snapped(trans)
        self.canvas.place(self.cell, trans)
        top, sources, drains = self.finger, self.columns[0::2], self.columns[1::2]
        bar = top + 0.18
        if not self.split:
            left = min(self.poly[0].left, sources[0] - 0.15)
            right = max(self.poly[-1].right, sources[-1] + 0.15)
            self.box("GatPoly", left, bar, right, bar + 0.32)
            pads = sources
        else:
            pads = [self.columns[0], self.columns[2]]
            for x, finger in zip(pads, self.poly):
                left, right = min(x - 0.15, finger.left), max(x + 0.15, finger.right)
                self.box("GatPoly", left, bar, right, bar + 0.32)
        for x in pads:
            self.box("Cont", x - 0.08, bar + 0.09, x + 0.08, bar + 0.25)
            self.box("Metal1", x - 0.155, bar + 0.015, x + 0.155, bar + 0.325)
        if not self.split:
            for x in drains:
                self.box("Metal1", x - 0.08, 0, x + 0.08, top + 1.01)
            for x in sources:
                self.box("Metal1", x - 0.08, -0.51, x + 0.08, top)
            d1, d2 = drains[0] - 0.08, drains[-1] + 0.08
            s1, s2 = sources[0] - 0.08, sources[-1] + 0.08
            if extend_drain is not None:
                d1, d2 = min(d1, extend_drain - 0.155), max(d2, extend_drain + 0.155)
            if extend_source is not None:
                s1, s2 = min(s1, extend_source - 0.155), max(s2, extend_source + 0.155)
            self.box("Metal1", d1, top + 0.70, d2, top + 1.01)
            self.box("Metal1", s1, -0.51, s2, -0.20)

    def box(self, layer, x1, y1, x2, y2):
        b = self.trans * db.DBox(x1, y1, x2, y2)
        self.canvas.box(layer, b.left, b.bottom, b.right, b.top)

    def at(self, x, y):
        p = self.trans * db.DPoint(x, y)
        return p.x, p.y


# ROWS AND CHANNEL
# The PMOS row sits above a channel of Metal3 tracks and the NMOS row below it.
# Pins of the upper row drop to their track on Metal2, pins of the lower row
# rise on Metal4, so the two rows never need to share a column.
class Item:
    well = None

    def pins(self):
        return []

    def draw(self, x, front, upper, rail_y):
        return []


class Device(Item):
    def __init__(self, name, mos, rail=None, well=None):
        self.name, self.mos, self.rail, self.well, self.flip = name, mos, rail, well, False
        columns = mos.columns
        self.gate_x = columns[0]
        self.drain_x = max(columns[1], self.gate_x + STUB)
        self.source_x = None if rail else self.drain_x + STUB
        self.right = max(mos.width, self.drain_x + 0.155, (self.source_x or 0) + 0.155)
        self.width = self.right + GAP

    def mirrored(self):
        self.flip = True
        return self

    def local(self, x):
        return self.right - x if self.flip else x

    def pins(self):
        pins = [(self.mos.nets["g"], self.gate_x), (self.mos.nets["d"], self.drain_x)]
        if self.source_x is not None:
            pins.append((self.mos.nets["s"], self.source_x))
        return [(net, self.local(x)) for net, x in pins]

    def draw(self, x, front, upper, rail_y):
        mos = self.mos
        if upper:
            origin = front + mos.finger + 1.01
            turn = db.DTrans.R180 if self.flip else db.DTrans.M0
        else:
            origin = front - mos.finger - 1.01
            turn = db.DTrans.M90 if self.flip else db.DTrans.R0
        corner = x + self.right if self.flip else x
        mos.draw(db.DTrans(turn, corner, origin), self.drain_x, self.source_x)
        pins = [(mos.nets["g"], *mos.at(self.gate_x, mos.gate_bar)),
                (mos.nets["d"], *mos.at(self.drain_x, mos.drain_bar))]
        if self.source_x is not None:
            pins.append((mos.nets["s"], *mos.at(self.source_x, mos.source_bar)))
        if self.rail:
            sources = mos.columns[0::2]
            x1, edge = mos.at(sources[0] - 0.08, -0.51)
            x2, _ = mos.at(sources[-1] + 0.08, -0.51)
            mos.canvas.box("Metal1", x1, edge, x2, rail_y)
        return [(net, px, py, "Metal1") for net, px, py in pins]


class RailTap(Item):
    """Joins a track to the supply rail of its row."""
    width = 0.4 + GAP

    def __init__(self, net):
        self.net = net
        self.well = "VDD" if net == "VDD" else None

    def pins(self):
        return [(self.net, 0.2)]

    def draw(self, x, front, upper, rail_y):
        return [(self.net, x + 0.2, rail_y, "Metal1")]


class Row:
    def __init__(self):
        self.items = []
        self.cursor = 0.0

    def put(self, item):
        return self.place(item, self.cursor)

    def place(self, item, x):
        self.items.append((x, item))
        self.items.sort(key=lambda entry: entry[0])
        self.cursor = max(self.cursor, x + item.width)
        return item

    def mirror(self, axis, pairs):
        """Places (left, right) pairs outward from the axis, the right one mirrored."""
        edge = axis - AXIS / 2
        for left, right in pairs:
            edge -= left.right
            self.place(left, edge)
            self.place(right.mirrored(), 2 * axis - edge - right.right)
            edge -= GAP

    def pins(self):
        return [(net, x + local) for x, item in self.items for net, local in item.pins()]

    def check(self, name):
        """Stubs of one row must keep their spacing, since they share a layer."""
        stubs = sorted((x + local, getattr(item, "name", net))
                       for x, item in self.items for net, local in item.pins())
        for (a, first), (b, second) in zip(stubs, stubs[1:]):
            if b - a < STUB - 1e-6:
                raise SystemExit(f"{name} row: stubs of {first} and {second} collide at {a:.3f}")


def assign_tracks(pins, fixed, pairs=()):
    spans, count = {}, {}
    for net, x in pins:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
        count[net] = count.get(net, 0) + 1
    reserve = dict(spans)
    for first, second in pairs:
        union = (min(spans[first][0], spans[second][0]), max(spans[first][1], spans[second][1]))
        reserve[first] = reserve[second] = union
    used, track = {}, {}
    for net, index in fixed.items():
        if net in spans:
            low, high = reserve[net]
            if any(low < end + 1.0 and high > begin - 1.0 for begin, end in used.get(index, [])):
                raise SystemExit(f"{net} overlaps another net on track {index}")
            track[net] = index
            used.setdefault(index, []).append((low, high))
    for net, (low, high) in sorted(spans.items(), key=lambda item: item[1]):
        if net in track or count[net] < 2:
            continue
        index = 0
        while any(low < end + 1.0 and high > begin - 1.0 for begin, end in used.get(index, [])):
            index += 1
        track[net] = index
        used.setdefault(index, []).append((low, high))
    return track, spans, max(track.values()) + 1


# FRONT END
# Sample switches, steering quad and C_C, mirror-symmetric about plate A.
# From the channel up: XSAP, the PMOS steering pair (PIPB | PINB), the joiner
# where OUTP and OUTN leave, the NMOS steering pair (PIP | PIN), XSAN and C_C.
# Plate A runs up the axis as the middle column of all four and rises to C_C
# from the joiner.
class FrontEnd(Item):
    half = 6.6
    sides = {"SFP": 1.2, "PSB": 1.8, "PB": 3.0, "PS": 3.6, "OUT": 4.2, "VDD": 5.4, "VSS": 6.0}

    def __init__(self, canvas):
        self.canvas, self.labels = canvas, []
        self.width = 2 * self.half + GAP
        self.sample_p = Mos(canvas, "pmos", 2, 0.13, 2, "PA", "PSB", "SFP")            # XSAP
        self.sample_n = Mos(canvas, "nmos", 1, 0.13, 2, "PA", "PS", "SFP")             # XSAN
        self.steer_p = Mos(canvas, "pmos", 1, 0.13, 2, "PA", None, None, split=True)   # XIPP, XINP
        self.steer_n = Mos(canvas, "nmos", 1, 0.13, 2, "PA", None, None, split=True)   # XIPN, XINN
        self.capacitor = canvas.pcell("cmim", {"w": "5.7u", "l": "5.7u"})

    def pins(self):
        pins = []
        for net, offset in self.sides.items():
            if net == "OUT":
                pins += [("OUTP", self.half - offset), ("OUTN", self.half + offset)]
            else:
                pins += [(net, self.half - offset), (net, self.half + offset)]
        return pins

    def draw(self, x, front, upper, rail_y):
        canvas, center = self.canvas, x + self.half
        sides = self.sides
        middle = self.sample_p.columns[1]
        y1 = front + 1.11
        b2 = y1 + 2.25
        b3 = b2 + 1.7
        b4 = b3 + 1.75
        joiner = b2 + 1.1
        self.sample_p.draw(shift(center - middle, y1))
        self.steer_p.draw(db.DTrans(db.DTrans.M0, center - middle, b2 + 0.5))
        self.steer_n.draw(shift(center - middle, b3))
        self.sample_n.draw(db.DTrans(db.DTrans.M0, center - middle, b4 + 0.5))
        pitch = self.sample_p.columns[1] - self.sample_p.columns[0]

        # plate A
        canvas.box("Metal1", center - 0.08, y1, center + 0.08, b4 + 0.5)
        canvas.via(center, joiner, "Metal1", "TopMetal1")

        # outputs and their steering columns
        pins = []
        for sign, net in ((-1, "OUTP"), (1, "OUTN")):
            column = center + sign * pitch
            canvas.box("Metal1", column - 0.08, b2, column + 0.08, b3 + 0.5)
            canvas.hline("Metal1", joiner, column, center + sign * (sides["OUT"] + 0.155), 0.31)
            pins.append((net, center + sign * sides["OUT"], joiner, "Metal1"))

        # gate lines, one to each side
        lines = [("PSB", y1 + 1.35, sides["PSB"]), ("PS", b4 - 0.35, sides["PS"])]
        for net, y, offset in lines:
            for sign in (-1, 1):
                canvas.hline("Metal1", y, center + sign * pitch, center + sign * (offset + 0.155), 0.31)
                pins.append((net, center + sign * offset, y, "Metal1"))
        for y, nets in ((b2 - 0.35, ("PIPB", "PINB")), (b3 + 0.85, ("PIP", "PIN"))):
            for sign, net in zip((-1, 1), nets):
                end = center + sign * 2.4
                canvas.hline("Metal1", y, center + sign * pitch, end, 0.31)
                self.labels.append((net, end - sign * 0.2, y))

        # follower output to both sample switches
        for sign in (-1, 1):
            reach = center + sign * (sides["SFP"] + 0.155)
            canvas.hline("Metal1", y1 - 0.355, center + sign * pitch, reach, 0.31)
            canvas.hline("Metal1", b4 + 0.855, center + sign * pitch, reach, 0.31)
            canvas.via(center + sign * sides["SFP"], y1 - 0.355, "Metal1", "Metal2")
            pins.append(("SFP", center + sign * sides["SFP"], b4 + 0.855, "Metal1"))

        # C_C, plate B on Metal5
        plate = b4 + 1.61
        canvas.place(self.capacitor, shift(center - 2.85, plate + 0.6))
        canvas.box("TopMetal1", center - 0.82, joiner - 0.82, center + 0.82, plate + 1.5)
        for sign in (-1, 1):
            pins.append(("PB", center + sign * sides["PB"], plate + 0.3, "Metal5"))

        # VSS shield on Metal3 between the gate lines and plate A's rise to C_C
        canvas.box("Metal3", center - 1.6, joiner + 0.7, center + 1.6, plate - 0.3)
        for sign in (-1, 1):
            canvas.hline("Metal3", b3 + 0.99, center + sign * 1.6, center + sign * sides["VSS"], 0.5)
            canvas.via(center + sign * sides["VSS"], b3 + 0.99, "Metal1", "Metal3")

        # wells and taps
        canvas.box("NWell", center - 6.2, y1 - 0.7, center + 6.2, b2 + 0.81)
        tap = canvas.pcell("ntap1", {"w": "1u", "l": "1u"})
        ptap = canvas.pcell("ptap1", {})
        for sign in (-1, 1):
            canvas.place(tap, shift(center + sign * sides["VDD"] - 0.5, y1))
            pins.append(("VDD", center + sign * sides["VDD"], y1 + 0.5, "Metal1"))
            canvas.place(ptap, shift(center + sign * sides["VSS"] - 0.39, b3 + 0.6))
            pins.append(("VSS", center + sign * sides["VSS"], b3 + 0.99, "Metal1"))

        self.center, self.joiner, self.top = center, joiner, plate + 6.9
        return pins


# LOAD ARRAY
# Sixteen units of C_L+ (A) and sixteen of C_L- (B) in four rows of eight
# columns ordered ABBAABBA, so both centroids fall on the centre, inside a
# ring of dummy units. Every Metal5 plate is VSS. The dummies' top plates are
# joined in a TopMetal1 ring that is tied down to Metal5 at the corners.
# Each active column has a TopMetal2 strap down to its TopMetal1 bus below.
class LoadArray:
    unit, pitch, columns, rows = 20.3, 23.0, 10, 6
    pattern = "ABBAABBA"

    def __init__(self, canvas):
        self.canvas = canvas
        self.cell = canvas.pcell("cmim", {"w": f"{self.unit}u", "l": f"{self.unit}u"})
        self.width = self.columns * self.pitch - (self.pitch - self.unit)

    def dummy(self, column, row):
        return column in (0, self.columns - 1) or row in (0, self.rows - 1)

    def draw(self, x0, y0, taps):
        canvas, pitch, unit = self.canvas, self.pitch, self.unit
        gap = pitch - unit
        for row in range(self.rows):
            for column in range(self.columns):
                x, y = x0 + column * pitch, y0 + row * pitch
                canvas.place(self.cell, shift(x, y))
                if column + 1 < self.columns:
                    canvas.box("Metal5", x + unit, y + 8.15, x + pitch, y + 12.15)
                if row + 1 < self.rows:
                    canvas.box("Metal5", x + 8.15, y + unit, x + 12.15, y + pitch)

        # dummy ring on TopMetal1
        ring = [(c, r) for r in range(self.rows) for c in range(self.columns) if self.dummy(c, r)]
        for c, r in ring:
            x, y = x0 + c * pitch, y0 + r * pitch
            if self.dummy(c + 1, r) and c + 1 < self.columns and r in (0, self.rows - 1):
                canvas.box("TopMetal1", x + unit - 0.5, y + 8.0, x + pitch + 0.5, y + 12.3)
            if self.dummy(c, r + 1) and r + 1 < self.rows and c in (0, self.columns - 1):
                canvas.box("TopMetal1", x + 8.0, y + unit - 0.5, x + 12.3, y + pitch + 0.5)
        last_column, last_row = self.columns - 2, self.rows - 1
        for c, r in ((0, 0), (last_column, 0), (0, last_row), (last_column, last_row)):
            x, y = x0 + c * pitch + unit + gap / 2, y0 + r * pitch + 10.15
            for dx in (-0.42, 0.42):
                for dy in (-0.42, 0.42):
                    canvas.square("TopVia1", x + dx, y + dy, 0.42)

        # straps and buses
        buses = {"OUTP": y0 - 3.5, "OUTN": y0 - 8.5}
        reach = {net: [] for net in buses}
        for index, kind in enumerate(self.pattern):
            net = "OUTP" if kind == "A" else "OUTN"
            x = x0 + (index + 1) * pitch + unit / 2
            top = y0 + (self.rows - 2) * pitch + unit / 2
            canvas.box("TopMetal2", x - 1.5, buses[net] - 1.5, x + 1.5, top + 2.0)
            for row in range(1, self.rows - 1):
                for dy in (-1.0, 1.0):
                    canvas.square("TopVia2", x, y0 + row * pitch + unit / 2 + dy, 0.9)
            canvas.square("TopVia2", x, buses[net], 0.9)
            reach[net].append(x)
        self.buses, self.reach = buses, reach

        # Metal5 tabs down to the supply risers below the buses
        for x, y in taps:
            canvas.box("Metal5", x - 1.0, y - 0.5, x + 1.0, y0 + 1.0)

    def bus(self, net, x):
        self.reach[net].append(x)

    def finish(self):
        for net, y in self.buses.items():
            xs = self.reach[net]
            self.canvas.box("TopMetal1", min(xs) - 1.5, y - 1.5, max(xs) + 1.5, y + 1.5)


# REFERENCE DECOUPLING
class Decaps(Item):
    side, pitch = 25.8, 28.5

    def __init__(self, canvas, units):
        self.canvas, self.units = canvas, units
        self.cell = canvas.pcell("cmim", {"w": f"{self.side}u", "l": f"{self.side}u"})
        self.width = 2 * self.pitch + GAP
        self.tab = self.side / 2

    def pins(self):
        return [("VTHP", 0.6 + self.tab), ("VSS", 0.6 + 4.0),
                ("VTHN", 0.6 + self.pitch + self.tab), ("VSS", 0.6 + self.pitch + 4.0)]

    def draw(self, x, front, upper, rail_y):
        canvas, side, pitch = self.canvas, self.side, self.pitch
        bottom = front + 2.6
        pins = []
        for index, net in enumerate(("VTHP", "VTHN")):
            left = x + 0.6 + index * pitch
            for unit in range(self.units):
                y = bottom + unit * pitch
                canvas.place(self.cell, shift(left, y))
                if unit + 1 < self.units:
                    canvas.box("TopMetal1", left + 8, y + side - 0.5, left + 12.3, y + pitch + 0.5)
                    canvas.box("Metal5", left + 8, y + side, left + 12.3, y + pitch)
            tab = left + self.tab
            canvas.box("TopMetal1", tab - 0.82, bottom - 2.32, tab + 0.82, bottom + 1.0)
            pins.append((net, tab, bottom - 1.5, "TopMetal1"))
            pins.append(("VSS", left + 4.0, bottom - 0.3, "Metal5"))
        for unit in range(self.units):
            y = bottom + unit * pitch
            canvas.box("Metal5", x + 0.6 + side, y + 8, x + pitch + 0.6, y + 12.3)
        self.bottom, self.left = bottom, x + 0.6
        return pins


class Riser(Item):
    """A pin above the rows, reached by a stub through the upper row."""
    width = 0.4 + GAP

    def __init__(self, net, layer):
        self.net, self.layer, self.y = net, layer, None

    def pins(self):
        return [(self.net, 0.2)]

    def draw(self, x, front, upper, rail_y):
        self.x = x + 0.2
        return [(self.net, self.x, self.y, self.layer)]


class Spacer(Item):
    def __init__(self, width):
        self.width = width


class Tie(Item):
    """A ptap1 strip up the side of NMOS whose far ends the rail taps alone
    leave more than 20 um from a tie (LU.b), joined to the VSS rail."""
    right = 1.0
    width = right + GAP

    def __init__(self, canvas):
        self.canvas = canvas

    def mirrored(self):
        return self

    def draw(self, x, front, upper, rail_y):
        low, high = rail_y + 0.5, front - 1.01
        strip = self.canvas.pcell("ptap1", {"w": "1u", "l": f"{snap(high - low):.3f}u"})
        self.canvas.place(strip, shift(x, low))
        self.canvas.box("Metal1", x + 0.08, rail_y - 0.5, x + 0.92, low + 0.5)
        return []


# BLOCKS
def pmos(canvas, name, drain, gate, source, w, l, ng=1, well="VDD"):
    mos = Mos(canvas, "pmos", w, l, ng, drain, gate, source)
    return Device(name, mos, rail="VDD" if source == "VDD" else None, well=well)


def nmos(canvas, name, drain, gate, source, w, l, ng=1):
    mos = Mos(canvas, "nmos", w, l, ng, drain, gate, source)
    return Device(name, mos, rail="VSS" if source == "VSS" else None)


def section(strip, upper, lower):
    """Places one group of devices with its lower row starting under its upper row."""
    start = strip.cursor()
    strip.upper.cursor = strip.lower.cursor = start
    for item in upper:
        strip.upper.put(item)
    for item in lower:
        strip.lower.put(item)


def comparator(canvas, main, prefix, inp, inn, q):
    """Draws one comparator mirror-symmetric about one axis, the P side of each
    stage left of it and the N side right of it. The input stage goes in the
    main strip, the second stage and the latch in a block below it."""
    ports = {"INP": inp, "INN": inn, "REFP": "VTHP", "REFN": "VTHN", "CMP": "CMP",
             "CMPB": "CMPB", "Q": q, "VDD": "VDD", "VSS": "VSS"}

    def net(name):
        return ports.get(name, prefix + name)

    def p(name, d, g, s, w, l, ng=1):
        return pmos(canvas, prefix + name, net(d), net(g), net(s), w, l, ng)

    def n(name, d, g, s, w, l, ng=1):
        return nmos(canvas, prefix + name, net(d), net(g), net(s), w, l, ng)

    def signal(name, d, g, fingers=1):
        return p(name, d, g, "tail_signal", 12 * fingers, 0.75, fingers)

    def reference(name, d, g, fingers=1):
        return p(name, d, g, "tail_reference", 12 * fingers, 0.75, fingers)

    # INPUT STAGE
    # Each pair is placed ABBA in 12 um fingers: the outer device as two
    # single fingers, the inner one as a two-finger device between them. The
    # signal pair lies left of the axis and the reference pair mirrored right
    # of it, so first_n and first_p meet the same neighbours. The outer
    # device drives first_p on the signal side and first_n on the reference
    # side, so each of first_n and first_p carries three drain columns. Four
    # single fingers in each pair gave four columns and slowed the decision
    # by 2 %, and the outer device on first_n moved the offset by -0.16 mV at
    # ff_hot.
    inputs = [
        (signal("XMSN", "first_p", "INN"), reference("XMRN", "first_n", "REFN")),
        (signal("XMSP", "first_n", "INP", 2), reference("XMRP", "first_p", "REFP", 2)),
        (signal("XMSN", "first_p", "INN"), reference("XMRN", "first_n", "REFN")),
        (p("XMTS", "tail_signal", "CMPB", "VDD", 5, 0.5),
         p("XMTR", "tail_reference", "CMPB", "VDD", 5, 0.5)),
    ]
    latch = [
        (n("XMNP", "first_n", "first_p", "VSS", 8, 0.4, 2),
         n("XMNN", "first_p", "first_n", "VSS", 8, 0.4, 2)),
        (n("XMDP", "first_p", "CMPB", "VSS", 0.5, 0.13),
         n("XMDN", "first_n", "CMPB", "VSS", 0.5, 0.13)),
        (Tie(canvas), Tie(canvas)),
        (Feed(net("first_p")), Feed(net("first_n"))),
    ]

    logic = Logic(canvas, prefix, q)
    start = main.cursor()
    half = max(sum(left.width for left, _ in inputs), sum(left.width for left, _ in latch[:-1]),
               logic.half + Feed.width) + AXIS / 2
    axis = start + half
    main.upper.mirror(axis, inputs)
    main.lower.mirror(axis, latch[:-1])
    for feed, side in ((latch[-1][0], -1), (latch[-1][1], 1)):
        main.lower.place(feed, axis + side * logic.feed - 0.2)
    # The VSS tap's riser is kept 2 um off the first_n feed. Right beside it,
    # it gave first_n 0.4 fF more than first_p and about 1 mV of offset.
    main.upper.put(RailTap("VDD"))
    main.lower.put(Spacer(2.0))
    main.lower.put(RailTap("VSS"))

    # The first stage's pair is twisted at the axis so that both nets see
    # the same neighbours.
    main.twists.append((axis, prefix + "first_n", prefix + "first_p"))
    main.fixed.update({prefix + "first_n": 1, prefix + "first_p": 2})
    logic.axis = axis
    return logic


# SECOND STAGE AND LATCH
# Below the shared VSS rail, NMOS on top and PMOS below, each NMOS above its
# PMOS partner so that a shared gate or drain is one Metal1 column across the
# gap. Neighbours in a row that share a node are joined by a Metal1 jumper
# across their diffusions. The P side of every stage lies left of the axis and
# its N side mirrored right of it. Nets that go further run on Metal2 at four
# levels beside the pins (gate and drain levels of each row) and on three
# lines in the gap; set_n and reset_n swap levels at the axis.
class Logic:
    pitch = 1.2
    columns = [  # NMOS (drain, gate, source, w), PMOS (drain, gate, source, w), shared
        (("set_n", "reset_n", "second_p", 0.5), ("set_n", "reset_n", "VDD", 0.5), "gd"),
        (("second_p", "first_p", "second_tail", 6), ("second_p", "CMP", "VDD", 0.3), "d"),
        (("second_tail", "CMP", "VSS", 3), ("set_n", "CMP", "VDD", 0.3), "g"),
        (("set", "set_n", "VSS", 1), ("set", "set_n", "VDD", 2), "gd"),
        (("hold_n", "hold", "VSS", (0.3, 3)), ("hold_n", "hold", "hold_n_top", (6, 0.5)), "gd"),
        (("hold_n", "set", "VSS", 1), ("hold_n_top", "set", "VDD", (6, 0.5)), "g"),
        (("spare", "hold", "VSS", 2), ("spare", "hold", "spare_top", 6), "gd"),
        (("spare", "set", "VSS", 2), ("spare_top", "set", "VDD", 4), "g"),
    ]
    names = [("XM3P", "XM4P", "XM3N", "XM4N"), ("XM2P", "XM5P", "XM2N", "XM5N"),
             ("XM2T", "XM6P", "XM2T", "XM6N"), ("XMSJ", "XMSI", "XMRJ", "XMRI"),
             ("XMQ8", "XMQ6", "XMQ4", "XMQ2"), ("XMQ7", "XMQ5", "XMQ3", "XMQ1"),
             ("XMYN", "XMYP", "XMON", "XMOP"), ("XMYS", "XMYR", "XMOS", "XMOR")]
    partner = {"set_n": "reset_n", "reset_n": "set_n", "second_p": "second_n", "first_p": "first_n",
               "set": "reset", "hold": "hold_n", "hold_n": "hold", "hold_n_top": "hold_top",
               "spare": "Q", "spare_top": "output_top"}
    gap = ["hold_n", "hold", "twist"]   # gap lines from the NMOS side down
    # A pair of widths is (P side, N side): the NOR gates of the latch are
    # skewed so that it powers up with Q low. The output gate NOR(hold_n,
    # reset) is on the N side, and its mirror on the P side, NOR(hold, set)
    # on the spare net, gives first_p, set and hold the same neighbours and
    # loads as first_n, reset and hold_n.

    def __init__(self, canvas, prefix, q):
        self.canvas, self.prefix, self.q = canvas, prefix, q
        self.half = AXIS / 2 + len(self.columns) * self.pitch
        self.feed = self.half + 0.6

    def net(self, name, side):
        if side > 0:
            name = self.partner.get(name, name)
        if name in ("VDD", "VSS", "CMP"):
            return name
        return self.q if name == "Q" else self.prefix + name

    @staticmethod
    def widest(w):
        return max(w) if isinstance(w, tuple) else w

    def levels(self):
        fingers_n = max(self.widest(n[3]) for n, _, _ in self.columns)
        fingers_p = max(self.widest(p[3]) for _, p, _ in self.columns)
        self.front_n = -0.5 - 1.52 - fingers_n
        self.lines = [self.front_n - 0.7 - TRACK * index for index in range(len(self.gap))]
        self.front_p = self.lines[-1] - 0.7
        self.rail = self.front_p - 1.01 - fingers_p - 0.51 - 0.5
        self.gate_n, self.drain_n = self.front_n + 0.66, self.front_n + 0.105
        self.gate_p, self.drain_p = self.front_p - 0.66, self.front_p - 0.105

    def draw(self):
        canvas, axis, pitch = self.canvas, self.axis, self.pitch
        self.levels()
        points = {}

        def add(net, x, kind):
            points.setdefault(net, []).append((x, kind))

        for index, (spec_n, spec_p, shared) in enumerate(self.columns):
            names = self.names[index]
            for side in (-1, 1):
                left = axis - AXIS / 2 - index * pitch - 0.81
                gate = left + 0.15 if side < 0 else 2 * axis - left - 0.15
                drain = left + 0.66 if side < 0 else 2 * axis - left - 0.66
                for row, spec, name in ((0, spec_n, names[0 if side < 0 else 2]),
                                        (1, spec_p, names[1 if side < 0 else 3])):
                    d, g, s = (self.net(n, side) for n in spec[:3])
                    w = spec[3][0 if side < 0 else 1] if isinstance(spec[3], tuple) else spec[3]
                    model = "nmos" if row == 0 else "pmos"
                    length = spec[4] if len(spec) > 4 else 0.13
                    mos = Mos(canvas, model, w, length, 1, d, g, s)
                    if row == 0:
                        origin = self.front_n + w + 1.01
                        turn = db.DTrans.R180 if side > 0 else db.DTrans.M0
                        rail = 0.0
                    else:
                        origin = self.front_p - w - 1.01
                        turn = db.DTrans.M90 if side > 0 else db.DTrans.R0
                        rail = self.rail
                    mos.draw(db.DTrans(turn, 2 * axis - left if side > 0 else left, origin))
                    if s in ("VSS", "VDD"):
                        edge = mos.at(0, -0.51)[1]
                        x = mos.at(mos.columns[0], 0)[0]
                        canvas.box("Metal1", x - 0.15, edge, x + 0.15, rail)
                    kind = "N" if row == 0 else "P"
                    if "g" not in shared:
                        add(g, gate, kind + "G")
                    if "d" not in shared:
                        add(d, drain, kind + "D")
                n_gate = self.net(spec_n[1], side)
                n_drain = self.net(spec_n[0], side)
                if "g" in shared:
                    canvas.vline("Metal1", gate, self.gate_p, self.gate_n)
                    add(n_gate, gate, "S")
                if "d" in shared:
                    canvas.vline("Metal1", drain, self.front_p - 0.155, self.front_n + 0.155)
                    add(n_drain, drain, "S")
                    if n_drain == self.q:
                        self.label = (drain, (self.front_p + self.front_n) / 2)

        # JUMPERS between neighbours that share a node
        for index in range(len(self.columns) - 1):
            for row, y in ((0, self.front_n + 1.16), (1, self.front_p - 1.16)):
                inner, outer = self.columns[index][row], self.columns[index + 1][row]
                if outer[0] == inner[2] and inner[2] not in ("VSS", "VDD"):
                    for side in (-1, 1):
                        left = axis - AXIS / 2 - index * pitch - 0.81
                        a, b = left + 0.15, left - pitch + 0.66
                        if side > 0:
                            a, b = 2 * axis - a, 2 * axis - b
                        canvas.hline("Metal1", y, min(a, b) - 0.08, max(a, b) + 0.08, 0.16)

        # LEVELS
        # Beside the rows: first_p and first_n at the NMOS gates, second_tail,
        # set and reset at the NMOS drains, set_n and reset_n at the PMOS
        # drains, CMP at the PMOS gates. Q and spare join their two NMOS on
        # the lowest gap line, which is free outside the twist.
        def n(name):
            return self.prefix + name

        feeds = [(axis - self.feed, n("first_p")), (axis + self.feed, n("first_n"))]
        for x, net in feeds:
            canvas.vline("Metal2", x, self.gate_n, 0.5)
            add(net, x, "F")
        placed = {n("first_p"): self.gate_n, n("first_n"): self.gate_n,
                  n("second_tail"): self.drain_n, n("set"): self.drain_n, n("reset"): self.drain_n,
                  "CMP": self.gate_p, n("hold_n"): self.lines[0], n("hold"): self.lines[1]}
        for net, y in placed.items():
            self.wire(net, y, points[net])
        self.twist(points[n("set_n")], points[n("reset_n")])
        self.wire(self.q, self.lines[-1], points[self.q])
        self.wire(n("spare"), self.lines[-1], points[n("spare")])
        self.cmp = [x for x, _ in points["CMP"]]
        self.wells()

    def wells(self):
        canvas, axis, half = self.canvas, self.axis, self.half
        fingers = max(self.widest(p[3]) for _, p, _ in self.columns)
        canvas.box("NWell", axis - half - 0.3, self.front_p - 0.6, axis + half + 0.3, self.rail - 1.5)
        canvas.box("pSD", axis - half, self.front_p - 0.71, axis + half, self.front_p - 1.31 - fingers)
        tap = canvas.pcell("ntap1", {"w": "1u", "l": "1u"})
        for index in range(4):
            x = axis - half + (2 * half) * (index + 0.5) / 4
            canvas.place(tap, shift(x - 0.5, self.rail - 1.0))

    def drop(self, x, kind, y):
        pin = {"NG": self.gate_n, "ND": self.front_n + 0.155, "PG": self.gate_p,
               "PD": self.front_p - 0.155}.get(kind)
        if pin is not None:
            self.canvas.vline("Metal1", x, pin, y)

    def wire(self, net, y, points, low=None, high=None):
        canvas = self.canvas
        xs = sorted(x for x, _ in points)
        low = xs[0] if low is None else low
        high = xs[-1] if high is None else high
        canvas.hline("Metal2", y, low - 0.1, high + 0.1)
        for x, kind in points:
            if kind != "F":
                self.drop(x, kind, y)
                canvas.via(x, y, "Metal1", "Metal2")
        for a, b in zip(xs, xs[1:]):
            if b - a < STUB:
                canvas.hline("Metal2", y, a, b, 0.38)

    def twist(self, set_n, reset_n):
        """set_n runs at the PMOS drain level left of the axis and on the lowest
        gap line right of it; reset_n the other way round, stepping over set_n
        on Metal3."""
        canvas, axis = self.canvas, self.axis
        low, drain = self.lines[-1], self.drain_p
        def left(points):
            return [(x, kind) for x, kind in points if x < axis]

        def right(points):
            return [(x, kind) for x, kind in points if x > axis]

        self.wire(self.prefix + "set_n", drain, left(set_n), high=axis - 0.3)
        self.wire(self.prefix + "set_n", low, right(set_n), low=axis - 0.3)
        canvas.vline("Metal2", axis - 0.3, drain, low)
        self.wire(self.prefix + "reset_n", low, left(reset_n), high=axis - 0.9)
        self.wire(self.prefix + "reset_n", drain, right(reset_n), low=axis + 0.3)
        canvas.via(axis - 0.9, low, "Metal2", "Metal3")
        canvas.via(axis + 0.3, drain, "Metal2", "Metal3")
        canvas.vline("Metal3", axis - 0.9, drain, low)
        canvas.hline("Metal3", drain, axis - 1.0, axis + 0.4)


def followers(canvas, strip):
    top, bottom = strip.upper, strip.lower

    # FOLLOWERS, ABBA, each half in a well tied to its own source
    top.put(pmos(canvas, "XMFP", "VSS", "INP", "SFP", 10, 0.25, well="SFP"))
    top.put(Spacer(2.0))
    top.put(pmos(canvas, "XMFN", "VSS", "INN", "SFN", 10, 0.25, well="SFN"))
    top.put(pmos(canvas, "XMFN", "VSS", "INN", "SFN", 10, 0.25, well="SFN"))
    top.put(Spacer(2.0))
    top.put(pmos(canvas, "XMFP", "VSS", "INP", "SFP", 10, 0.25, well="SFP"))
    top.put(Spacer(2.0))

    # CURRENT SOURCES AROUND THE MIRROR DIODE
    top.put(RailTap("VDD"))
    for name, drain in (("XMCP", "SFP"), ("XMCN", "SFN")):
        top.put(pmos(canvas, name, drain, "IB", "VDD", 50, 1, 5))
    top.put(pmos(canvas, "XMD1", "IB", "IB", "VDD", 10, 1))
    top.put(pmos(canvas, "XMD2", "IB", "IB", "VDD", 10, 1))
    for name, drain in (("XMCN", "SFN"), ("XMCP", "SFP")):
        top.put(pmos(canvas, name, drain, "IB", "VDD", 50, 1, 5))

    # PLATE B SWITCHES
    section(strip, [pmos(canvas, "XSBP", "SFN", "PSB", "PB", 2, 0.13),
                    pmos(canvas, "XCP", "PB", "PCB", "VSS", 1, 0.13), RailTap("VDD")],
            [nmos(canvas, "XSBN", "SFN", "PS", "PB", 1, 0.13),
             nmos(canvas, "XCN", "PB", "PC", "VSS", 1, 0.13), Tie(canvas), RailTap("VSS")])


def steering(canvas, strip):
    # RESET SWITCHES BESIDE THE FRONT END
    section(strip, [pmos(canvas, "XRPP", "OUTP", "PRB", "VSS", 4, 0.13)],
            [Tie(canvas), nmos(canvas, "XRPN", "OUTP", "PR", "VSS", 72, 0.13, 3)])
    strip.upper.put(Spacer(1.0))
    front = strip.upper.put(FrontEnd(canvas))
    strip.upper.put(Spacer(1.0))
    section(strip, [pmos(canvas, "XRNP", "OUTN", "PRB", "VSS", 4, 0.13)],
            [nmos(canvas, "XRNN", "OUTN", "PR", "VSS", 72, 0.13, 3), Tie(canvas)])
    return front


# STRIPS
class Strip:
    """The PMOS row above a channel of tracks and the NMOS row below it."""

    def __init__(self, canvas):
        self.canvas = canvas
        self.upper, self.lower = Row(), Row()
        self.twists, self.fixed = [], {}

    def cursor(self):
        return max(self.upper.cursor, self.lower.cursor)

    def route(self):
        self.upper.check("upper")
        self.lower.check("lower")
        pairs = [(a, b) for _, a, b in self.twists]
        self.tracks, self.spans, self.count = assign_tracks(
            self.upper.pins() + self.lower.pins(), self.fixed, pairs)
        fingers = {row: max(item.mos.finger for _, item in row.items if isinstance(item, Device))
                   for row in (self.upper, self.lower)}
        self.rail_low = 1.0
        self.front_low = self.rail_low + 1.02 + fingers[self.lower] + 1.01
        self.base = self.front_low + 0.8
        self.front_high = self.base + TRACK * (self.count - 1) + 0.8
        self.rail_high = self.front_high + fingers[self.upper] + 1.01 + 0.51 + 0.8

    def draw(self):
        self.pins_high, self.pins_low = [], []
        for x, item in self.lower.items:
            self.pins_low += item.draw(x, self.front_low, False, self.rail_low)
        for x, item in self.upper.items:
            self.pins_high += item.draw(x, self.front_high, True, self.rail_high)
        draw_channel(self.canvas, self.pins_high, self.pins_low, self.tracks, self.spans,
                     self.base, self.twists)

    def label(self, net):
        if net in self.tracks:
            low, _ = self.spans[net]
            self.canvas.label("Metal3", low, self.base + TRACK * self.tracks[net], net)
            return True
        for n, x, y, layer in self.pins_high + self.pins_low:
            if n == net:
                self.canvas.label(layer, x, y, net)
                return True
        return False


class Feed(Item):
    """A pin on the VSS rail, where a Metal2 column from a second-stage block
    below meets the strip."""
    width = 0.4 + GAP

    def __init__(self, net):
        self.net = net

    def pins(self):
        return [(self.net, 0.2)]

    def draw(self, x, front, upper, rail_y):
        return [(self.net, x + 0.2, 0.5, "Metal2")]


# ASSEMBLY
def draw_channel(canvas, top_pins, bottom_pins, tracks, spans, base, twists):
    """Draws stubs and tracks. A twisted pair swaps its two tracks at the axis:
    the lower net steps up on Metal2, the upper one steps over it on Metal4."""
    segments = {}
    for net, index in tracks.items():
        low, high = spans[net]
        segments[net] = [(index, low - 0.19, high + 0.19)]
    for axis, lower, upper in twists:
        i, j = tracks[lower], tracks[upper]
        low, high = spans[lower]
        segments[lower] = [(i, low - 0.19, axis - 0.3), (j, axis - 0.3, high + 0.19)]
        canvas.via(axis - 0.3, base + TRACK * i, "Metal2", "Metal3")
        canvas.via(axis - 0.3, base + TRACK * j, "Metal2", "Metal3")
        canvas.vline("Metal2", axis - 0.3, base + TRACK * i, base + TRACK * j)
        low, high = spans[upper]
        segments[upper] = [(j, low - 0.19, axis - 0.9), (i, axis + 0.3, high + 0.19)]
        canvas.via(axis - 0.9, base + TRACK * j, "Metal3", "Metal4")
        canvas.via(axis + 0.3, base + TRACK * i, "Metal3", "Metal4")
        canvas.hline("Metal4", base + TRACK * j, axis - 0.9, axis + 0.4)
        canvas.vline("Metal4", axis + 0.3, base + TRACK * i, base + TRACK * j)

    def level(net, x):
        for index, low, high in segments[net]:
            if low <= x <= high:
                return base + TRACK * index
        raise SystemExit(f"{net}: no track at {x:.3f}")

    for net, x, y, layer in top_pins:
        if net not in tracks:
            continue
        if layer == "Metal1":
            canvas.via(x, y, "Metal1", "Metal2")
        elif layer != "Metal2":
            canvas.via(x, y, "Metal2", layer)
        canvas.vline("Metal2", x, level(net, x), y)
        canvas.via(x, level(net, x), "Metal2", "Metal3")
    for net, x, y, layer in bottom_pins:
        if net not in tracks:
            continue
        canvas.via(x, y, layer, "Metal4")
        canvas.vline("Metal4", x, y, level(net, x))
        canvas.via(x, level(net, x), "Metal3", "Metal4")
    for net, parts in segments.items():
        xs = sorted(x for n, x, _, _ in top_pins + bottom_pins if n == net)
        for index, low, high in parts:
            y = base + TRACK * index
            canvas.hline("Metal3", y, low, high)
            inside = [x for x in xs if low <= x <= high]
            for a, b in zip(inside, inside[1:]):
                if b - a < STUB:
                    canvas.hline("Metal3", y, a, b, 0.38)


def wells(canvas, row, front, rail):
    """NWell and taps of the PMOS row: shared VDD wells tapped under the rail,
    the followers' own wells tapped beside the source bar."""
    groups = []
    for x, item in row.items:
        if item.well is None:
            continue
        if groups and groups[-1][0] == item.well and x - groups[-1][2] < 3.0:
            groups[-1][2] = x + item.width - GAP
            groups[-1][3].append((x, item))
        else:
            groups.append([item.well, x, x + item.width - GAP, [(x, item)]])
    tap = canvas.pcell("ntap1", {"w": "1u", "l": "1u"})
    for net, left, right, items in groups:
        if net == "VDD":
            canvas.box("NWell", left - 0.5, front + 0.5, right + 0.5, rail + 1.5)
            count = max(1, int((right - left) // 6.0))
            for index in range(count):
                x = left + (right - left) * (index + 0.5) / count
                canvas.place(tap, shift(x - 0.5, rail))
        else:
            x, item = items[0]
            mos = item.mos
            sources = mos.columns[0::2]
            bar = mos.at(0, -0.51)[1]
            middle = x + (mos.columns[0] + mos.columns[-1]) / 2
            canvas.place(tap, shift(middle - 0.5, bar + 0.5))
            canvas.box("Metal1", min(x + sources[0] - 0.08, middle - 0.3), bar - 0.1,
                       max(x + sources[-1] + 0.08, middle + 0.3), bar + 0.6)
            canvas.box("NWell", left - 0.6, front + 0.5, right + 0.6, bar + 2.1)


def main():
    canvas = Canvas("core")
    strip = Strip(canvas)
    array = LoadArray(canvas)
    top, bottom = strip.upper, strip.lower

    top.put(Riser("VSS", "Metal5"))
    followers(canvas, strip)
    front = steering(canvas, strip)
    top.put(RailTap("VDD"))
    bottom.put(RailTap("VSS"))
    feed = bottom.put(Feed("VDD"))
    logics = [comparator(canvas, strip, prefix, inp, inn, q)
              for prefix, inp, inn, q in (("a_", "OUTP", "OUTN", "DA"), ("b_", "OUTN", "OUTP", "DB"))]
    top.put(Riser("VSS", "Metal5"))
    top.put(Spacer(2.0))
    decaps = top.put(Decaps(canvas, DECAP_UNITS))
    strip.fixed.update({"VSS": 0, "VDD": 3})

    # ROWS
    strip.route()
    vdd_low = strip.rail_high
    for x, item in top.items:
        if isinstance(item, Riser):
            item.y = vdd_low + 2.5
    strip.draw()
    for logic in logics:
        logic.draw()

    # SECOND STAGES: CMP, VDD and DA, DB
    a, b = logics
    canvas.hline("Metal2", a.gate_p, max(a.cmp), min(b.cmp))
    feed_x = [x for x, item in bottom.items if item is feed][0] + 0.2
    canvas.vline("Metal2", feed_x, a.rail - 0.5, 0.5)
    canvas.via(feed_x, a.rail - 0.5, "Metal1", "Metal2")
    canvas.box("Metal1", feed_x - 0.5, a.rail - 1.0, b.axis + b.half + 0.5, a.rail)

    # RAILS, WELLS AND TAPS
    width = max(top.cursor, bottom.cursor)
    canvas.box("Metal1", 0, 0, bottom.cursor, 1.0)
    ptap = canvas.pcell("ptap1", {})
    for index in range(int(bottom.cursor // 6.0)):
        canvas.place(ptap, shift(3.0 + 6.0 * index - 0.39, 0.11))
    rail_from = None
    for x, item in top.items + [(top.cursor, None)]:
        blocked = item is None or isinstance(item, (FrontEnd, Decaps))
        if blocked and rail_from is not None:
            canvas.box("Metal1", rail_from, vdd_low, x - GAP / 2, vdd_low + 1.0)
            rail_from = None
        elif not blocked and rail_from is None:
            rail_from = x
    wells(canvas, top, strip.front_high, vdd_low)

    # LOAD ARRAY ABOVE THE ROWS
    risers = [item for _, item in top.items if isinstance(item, Riser)]
    array_x = min(front.center - array.width / 2, decaps.left - array.width - 3.0)
    array_y = max(front.top, vdd_low + 1.0) + 19.0
    array.draw(array_x, array_y, [(r.x, r.y) for r in risers])
    for sign, net in ((-1, "OUTP"), (1, "OUTN")):
        x = front.center + sign * FrontEnd.sides["OUT"]
        y = array.buses[net]
        canvas.vline("Metal2", x, front.joiner, y)
        canvas.via(x, y, "Metal2", "TopMetal1")
        array.bus(net, x)
    array.finish()

    # LABELS
    ports = ["INP", "INN", "IB", "VTHP", "VTHN", "PS", "PSB", "PC", "PCB", "PR", "PRB",
             "CMPB", "OUTP", "OUTN"]
    for net in ports:
        if not strip.label(net):
            raise SystemExit(f"port {net} has no pin")
    for logic in logics:
        canvas.label("Metal1", *logic.label, logic.q)
    canvas.label("Metal2", a.cmp[0], a.gate_p, "CMP")
    for net, x, y in front.labels:
        canvas.label("Metal1", x, y, net)
    canvas.label("Metal1", 0.5, 0.5, "VSS")
    canvas.label("Metal1", top.items[1][0] + 0.5, vdd_low + 0.5, "VDD")
    canvas.label("TopMetal1", front.center, front.joiner, "PA")

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    canvas.layout.write(str(OUTPUT))
    print(f"{OUTPUT}: {width:.1f} um wide, {strip.count} tracks")


if __name__ == "__main__":
    main()
