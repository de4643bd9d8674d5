import klayout.db as db

from kit import device, layer, new_layout, rect

GRID = 0.005
VIA = 0.19
EXTENSION = 0.29
TRACK = 0.3
TRACK_SPACE = 0.3
ROW_GAP = 0.5
GATE_SIDE = 1.6


def snap(value):
    return round(value / GRID) * GRID


def unique(boxes):
    seen = []
    for box in boxes:
        if box not in seen:
            seen.append(box)
    return sorted(seen, key=lambda box: (box.left, box.bottom))


def via_array(cell, cut, x1, y1, x2, y2, space=0.3):
    columns = max(1, int((x2 - x1 - 0.1 + space) // (VIA + space)))
    rows = max(1, int((y2 - y1 - 0.1 + space) // (VIA + space)))
    x0 = (x1 + x2 - columns * VIA - (columns - 1) * space) / 2
    y0 = (y1 + y2 - rows * VIA - (rows - 1) * space) / 2
    for i in range(columns):
        for j in range(rows):
            x = snap(x0 + i * (VIA + space))
            y = snap(y0 + j * (VIA + space))
            rect(cell, cut, x, y, x + VIA, y + VIA)


class Unit:
    def __init__(self, kind, nets, gate=None, gap=None, **params):
        self.kind = kind
        self.nets = nets
        self.gate = gate
        self.params = params
        self.gap = gap

    def build(self, layout):
        self.cell = device(layout, self.kind, **self.params)
        metal = layer(layout, "Metal1")
        poly = layer(layout, "GatPoly")
        self.strips = unique([s.dbbox() for s in self.cell.each_shape(metal) if not s.is_text()])
        if self.kind in ("ntap1", "ptap1"):
            self.strips = self.strips[:1]
        self.fingers = unique([s.dbbox() for s in self.cell.each_shape(poly) if not s.is_text()])
        self.width = self.cell.dbbox().width()
        self.left = self.cell.dbbox().left
        assert len(self.strips) == len(self.nets), (self.kind, self.params, len(self.strips))


def pmos(nets, gate, w, l, ng=1, gap=0.1):
    return Unit("pmos", nets, gate, gap, w=w, l=l, ng=ng)


def nmos(nets, gate, w, l, ng=1, gap=None):
    return Unit("nmos", nets, gate, gap, w=w, l=l, ng=ng)


def alternate(source, drain, ng):
    return [source if i % 2 == 0 else drain for i in range(ng + 1)]


def ntap(gap=1.0, height="1u"):
    return Unit("ntap1", ["vdd"], None, gap, w="1u", l=height)


def ptap(gap=1.0, height="1u"):
    return Unit("ptap1", ["vss"], None, gap, w="1u", l=height)


class Rows:
    """device rows whose terminals drop on metal1 to metal2 tracks in the channels between them"""

    # poly of a gate bar beyond the outer fingers
    overhang = 0.05
    # track widths that differ from TRACK
    wide = {}

    def __init__(self, name):
        self.layout = new_layout()
        self.top = self.layout.create_cell(name)
        self.tracks = {}
        self.spans = {}

    def box(self, name, x1, y1, x2, y2):
        rect(self.top, name, snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))

    # metal2 tracks from y down, one a net
    def channel(self, y, names):
        assert len(set(names)) == len(names), names
        placed = {}
        for net in names:
            width = self.wide.get(net, TRACK)
            placed[net] = (y - width, y)
            y -= width + TRACK_SPACE
        return placed, y + TRACK_SPACE

    def reach(self, key, x):
        low, high = self.spans.get(key, (x, x))
        self.spans[key] = (min(low, x), max(high, x))

    def track(self, tracks, net):
        low, high = tracks[net]
        self.tracks.setdefault(net, set()).add((low, high))
        return low, high

    # metal1 from a device terminal to its track, and the via onto it
    def drop(self, x, y_from, tracks, net, width=EXTENSION):
        low, high = self.track(tracks, net)
        far = low if low < y_from else high
        self.box("Metal1", x - width / 2, y_from, x + width / 2, far)
        self.land(net, low, x, width, (low + high) / 2)
        self.reach((net, low), x - width / 2)
        self.reach((net, low), x + width / 2)

    def land(self, net, low, x, width, centre):
        self.box("Via1", x - VIA / 2, centre - VIA / 2, x + VIA / 2, centre + VIA / 2)

    # flip puts the strips above y0 and the gates below
    def row(self, units, x, y0, flip, terminals, gates):
        sense = -1 if flip else 1
        for unit in units:
            unit.build(self.layout)
        for unit in units:
            x += unit.gap if unit.gap is not None else 0
            origin = x - unit.left
            trans = db.DCplxTrans(1.0, 0, flip, origin, y0)
            self.top.insert(db.DCellInstArray(unit.cell.cell_index(), trans))

            for strip, net in zip(unit.strips, unit.nets):
                centre = origin + strip.center().x
                self.drop(centre, y0 + sense * strip.bottom, terminals, net)

            if unit.gate:
                self.gate(unit, origin, y0, sense, gates)
            x += unit.width
        return x

    # rppd hanging from y_top, with its contact heads 0.3 um inside each end
    def resistor(self, x, y_top, w, l):
        cell = device(self.layout, "rppd", w=f"{w}u", l=f"{l}u", b="0", ps="0.18u")
        origin_y = y_top - (l + 0.43)
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, origin_y))))
        return {"x": x, "w": w, "l": l, "top": y_top - 0.3, "bottom": origin_y - 0.43}

    def poly_dummy(self, x, y_top, w, l):
        self.box("GatPoly", x, y_top - 0.43 - l, x + w, y_top - 0.43)

    def resistor_drop(self, res, end, tracks, net):
        centre = res["x"] + res["w"] / 2
        self.drop(centre, res[end], tracks, net, min(EXTENSION, res["w"] - 0.04))

    # poly bar over the finger ends, one contact a finger, metal1 riser to the gate track
    def gate(self, unit, origin, y0, sense, gates):
        fingers = unit.fingers
        poly_top = max(finger.top for finger in fingers)
        left = origin + fingers[0].left - self.overhang
        right = origin + fingers[-1].right + self.overhang
        centres = [origin + finger.center().x for finger in fingers]
        if right - left < 0.3:
            left, right = (left + right) / 2 - 0.15, (left + right) / 2 + 0.15
        self.box("GatPoly", left, y0 + sense * poly_top, right, y0 + sense * (poly_top + 0.3))
        for centre in centres:
            self.box("Cont", centre - 0.08, y0 + sense * (poly_top + 0.07),
                     centre + 0.08, y0 + sense * (poly_top + 0.23))
        self.box("Metal1", centres[0] - 0.13, y0 + sense * (poly_top + 0.02),
                 centres[-1] + 0.13, y0 + sense * (poly_top + 0.28))
        riser = (centres[0] + centres[-1]) / 2
        self.drop(riser, y0 + sense * (poly_top + 0.15), gates, unit.gate)


class ResistorRow:
    """rppd bodies side by side from x = 0, hanging from y_top between a track channel above and one below"""

    def __init__(self, drawing, y_top, tracks, bottom):
        self.drawing = drawing
        self.y_top = y_top
        self.tracks = tracks
        self.bottom = bottom
        self.x = 0.0

    def resistor(self, w, l):
        return self.drawing.resistor(self.x, self.y_top, w, l)

    def dummy(self, w, l):
        self.drawing.poly_dummy(self.x, self.y_top, w, l)

    def up(self, res, net):
        self.drawing.resistor_drop(res, "top", self.tracks, net)

    def down(self, res, net):
        self.drawing.resistor_drop(res, "bottom", self.bottom, net)

    # depth takes both ends down before the link, to pass under a link at the bottom ends between them
    def link_bottom(self, first, second, depth=0.0):
        y1 = first["bottom"]
        if depth:
            for res in (first, second):
                self.drawing.box("Metal1", res["x"] + 0.02, y1, res["x"] + res["w"] - 0.02, y1 - depth)
        self.drawing.box("Metal1", first["x"] + 0.02, y1 - depth, second["x"] + second["w"] - 0.02, y1 - depth + 0.3)

    def link_top(self, first, second):
        self.drawing.box("Metal1", first["x"] + 0.02, self.y_top, second["x"] + second["w"] - 0.02, self.y_top - 0.3)

    # substrate ties beside the bodies, each dropped to the vss track above
    def ties(self, xs):
        for tie_x in xs:
            cell = device(self.drawing.layout, "ptap1", w="1u", l="1u")
            self.drawing.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(tie_x, self.y_top - 1.0))))
            self.drawing.drop(tie_x + 0.5, self.y_top - 0.03, self.tracks, "vss")


# one straight piece of a resistor cut into count, each shortened for its extra contact heads
def segment(length, count):
    return snap((length - (count - 1) * 0.269) / count)
