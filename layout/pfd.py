import sys

import kit

CHANNEL = 3.9
NMOS_RAIL = -5.0
PMOS_RAIL = -9.0
RAIL_WIDTH = 1.2
EDGE = 27.0
TRACK_PITCH = 0.42

# Every M2 column is vertical and every M3 track horizontal, so two nets can only meet
# where a via is drawn. Tracks are counted from the nmos side of the channel.
TRACKS = {
    "vdd_tie": 0, "b": 0, "rst": 0,
    "x": 1, "n": 1,
    "q": 2,
    "y": 3, "t": 3,
    "upy_cross": 4, "i": 4,
    "dny_cross": 5, "vss_tie": 5,
}
CROSSING = ("rst", "upy_cross", "dny_cross")

# The dn half is drawn at x > 0 and the up half is its mirror image. Each state node runs on
# the same track in its own half and goes over to the far nor gate on a short track of its own.
SIDES = {
    1: {"in": "fb", "b": "fbb", "i": "fbi", "a": "dna", "x": "dnx", "y": "dny", "other": "upy",
        "c": "dnc", "q": "dnq", "n": "dnn", "t": "dnt", "o": "dn", "ob": "dnb", "r": "rsr"},
    -1: {"in": "ref", "b": "refb", "i": "refi", "a": "upa", "x": "upx", "y": "upy", "other": "dny",
         "c": "upc", "q": "upq", "n": "upn", "t": "upt", "o": "up", "ob": "upb", "r": "rsq"},
}

# row, origin x, w, fingers, gate, strips from the axis outward. A track strip leaves on the
# far side and comes back on M2, a link joins the next device on the far side, and an across
# strip is drawn over the channel by its pair.
HALF = [
    # nor
    ("n", 1.5, 1.0, 1, "y", [("bar", "rsp"), ("rail", "vss")]),
    ("p", 0.9, 8.0, 1, "other", [("drop", "rsp"), ("link", "r")]),
    ("p", 2.4, 8.0, 1, "y", [("link", "r"), ("rail", "vdd")]),
    # flip-flop
    ("p", 4.0, 14.0, 2, "x", [("track", "y"), ("rail", "vdd"), ("track", "y")]),
    ("p", 6.4, 1.0, 1, "rst", [("track", "x"), ("link", "a")]),
    ("p", 7.9, 1.0, 1, "i", [("link", "a"), ("rail", "vdd")]),
    ("n", 6.4, 4.0, 1, "rst", [("track", "x"), ("rail", "vss")]),
    ("n", 7.9, 1.5, 1, "i", [("track", "y"), ("link", "c")]),
    ("n", 9.4, 1.5, 1, "x", [("link", "c"), ("rail", "vss")]),
]

# origin x, nmos w, pmos w, input, output. The drains meet across the channel on M1, and the
# gate contact sits beside the source strip, away from the drain.
INVERTERS = [
    (10.8, 0.5, 1.0, "in", "b"),
    (12.5, 1.0, 2.0, "b", "i"),
    (14.2, 3.0, 6.0, "y", "q"),
    (15.9, 1.5, 3.0, "q", "n"),
    (19.9, 0.3, 0.6, "n", "t"),
    (21.6, 0.3, 0.6, "t", "n"),
    (23.3, 2.0, 4.0, "n", "o"),
    (25.0, 2.0, 4.0, "t", "ob"),
]
INVERTER_CONTACT = -0.25

PASS_GATE = 17.9
VSS_TIE = 17.05
VDD_TIE = 19.07

# ports that are pads on M3 over their own device, with the track height they sit at
PORT_PADS = {"in": "b", "o": "q", "ob": "vss_tie"}
CROSS_COLUMN = 1.905
RESET_LENGTH = 1.75
RESET_BAR = -0.99 - RESET_LENGTH


def track_y(key):
    return 1.0 + TRACK_PITCH * TRACKS[key]


def track_key(key, net):
    if key == "other":
        return net + "_cross"
    return key if key in TRACKS or key in PORT_PADS else net


def local_y(row, y):
    """0 at the active edge facing the channel, negative towards the rail"""
    return y if row == "n" else CHANNEL - y


class Block:
    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.track_points = {}

    def box(self, layer, x1, x2, y1, y2, sign=1):
        if sign < 0:
            x1, x2 = -x2, -x1
        kit.rect(self.top, layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))

    def via(self, layer, x, y, sign):
        self.box(layer, x - 0.095, x + 0.095, y - 0.095, y + 0.095, sign)

    def column(self, x, y1, y2, sign):
        self.box("Metal2", x - 0.13, x + 0.13, y1, y2, sign)

    def to_track(self, net, key, x, y_from, sign):
        y = track_y(PORT_PADS.get(key, key))
        self.column(x, min(y_from, y) - 0.15, max(y_from, y) + 0.15, sign)
        self.via("Via2", x, y, sign)
        if key not in PORT_PADS:
            side = 0 if key in CROSSING else sign
            self.track_points.setdefault((net, key, side), []).append(sign * x)

    def pad(self, net, x, y, sign):
        x = sign * x
        kit.pin(self.top, "Metal3", net, x - 0.4, y - 0.1, x + 0.4, y + 0.1)

    def draw_tracks(self):
        for (net, key, side), points in self.track_points.items():
            y = track_y(key)
            kit.rect(self.top, "Metal3", min(points) - 0.15, y - 0.1, max(points) + 0.15, y + 0.1)


def draw_device(block, sign, names, row, x, w, fingers, gate, strips, links, contact=None):
    kind = "nmos" if row == "n" else "pmos"
    cell = kit.device(block.layout, kind, w=f"{w:g}u", l="0.13u", ng=str(fingers))
    w = w / fingers
    y_place = -w if row == "n" else CHANNEL
    if sign > 0:
        kit.place(block.top, cell, x, y_place)
    else:
        kit.place(block.top, cell, -x, y_place, rotation=180, mirror=True)

    def box(layer, x1, x2, y1, y2):
        block.box(layer, x1, x2, local_y(row, y1), local_y(row, y2), sign)

    def net(key):
        return names.get(key, key)

    # gate contact, between the fingers unless placed elsewhere
    gates = [x + 0.34 + 0.51 * k for k in range(fingers)]
    centre = (gates[0] + gates[-1] + 0.13) / 2 if contact is None else x + contact
    for g in gates:
        box("GatPoly", g, g + 0.13, 0.0, 0.25)
    box("GatPoly", min(gates[0], centre - 0.15), max(gates[-1] + 0.13, centre + 0.15), 0.2, 0.5)
    box("Cont", centre - 0.08, centre + 0.08, 0.27, 0.43)
    box("Metal1", centre - 0.13, centre + 0.13, 0.2, 0.6)
    box("Via1", centre - 0.095, centre + 0.095, 0.36, 0.55)
    if gate == "pass":
        tie = "vss" if row == "p" else "vdd"
        block.to_track(tie, tie + "_tie", centre, local_y(row, 0.31), sign)
    else:
        block.to_track(net(gate), track_key(gate, net(gate)), centre, local_y(row, 0.31), sign)

    # sources and drains
    rail = NMOS_RAIL if row == "n" else PMOS_RAIL
    far = -w - 0.35
    for k, (how, key) in enumerate(strips):
        left = x + 0.07 + 0.51 * k
        right = left + 0.16
        if how == "rail":
            box("Metal1", left, right, -w, rail - 0.1)
        elif how in ("track", "drop"):
            column_x = x + 0.51 * fingers + 0.55 if k == len(strips) - 1 else x - 0.25
            box("Metal1", left, right, -w, far - 0.15)
            box("Metal1", min(column_x - 0.15, left), max(column_x + 0.15, right), far - 0.15, far + 0.15)
            block.via("Via1", column_x, local_y(row, far), sign)
            if how == "track":
                block.to_track(net(key), track_key(key, net(key)), column_x, local_y(row, far), sign)
            else:
                block.column(column_x, RESET_BAR - 0.145, local_y(row, far) + 0.15, sign)
                block.via("Via1", column_x, RESET_BAR, sign)
        elif how == "link":
            links.setdefault((row, key), []).append((left, right, w))
        elif how == "bar":
            box("Metal1", left, right, -w, RESET_BAR - 0.13)


def draw_across(block, sign, names, x, key):
    """a strip of both rows carried over the channel on M1, with a via stack at its track"""
    net = names.get(key, key)
    block.box("Metal1", x - 0.08, x + 0.08, 0.0, CHANNEL, sign)
    level = PORT_PADS.get(key, key)
    y = track_y(level)
    block.box("Metal1", x - 0.105, x + 0.105, y - 0.15, y + 0.15, sign)
    block.via("Via1", x, y, sign)
    block.column(x, y - 0.28, y + 0.28, sign)
    block.via("Via2", x, y, sign)
    if key in PORT_PADS:
        block.pad(net, x, y, sign)
    else:
        block.track_points.setdefault((net, key, sign), []).append(sign * x)


def draw_half(block, sign):
    names = SIDES[sign]
    links = {}
    for row, x, w, fingers, gate, strips in HALF:
        draw_device(block, sign, names, row, x, w, fingers, gate, strips, links)
    for x, wn, wp, source, drain in INVERTERS:
        for row, w, rail in (("n", wn, "vss"), ("p", wp, "vdd")):
            strips = [("rail", rail), ("across", drain)]
            draw_device(block, sign, names, row, x, w, 1, source, strips, links, contact=INVERTER_CONTACT)
        draw_across(block, sign, names, x + 0.66, drain)

    # The pass gate has both strips in the channel, so its gate contacts sit beside the device.
    # The nmos gate rises to vdd_tie on the lowest track and the pmos gate drops to vss_tie on
    # the highest, so the two columns never meet.
    strips = [("across", "q"), ("across", "t")]
    for row, w in (("n", 1.5), ("p", 3.0)):
        draw_device(block, sign, names, row, PASS_GATE, w, 1, "pass", strips, links, contact=-0.35)
    draw_across(block, sign, names, PASS_GATE + 0.15, "q")
    draw_across(block, sign, names, PASS_GATE + 0.66, "t")
    block.pad(names["in"], INVERTERS[0][0] + INVERTER_CONTACT, track_y(PORT_PADS["in"]), sign)

    # far-side links
    for (row, key), ends in links.items():
        (left_a, right_a, w_a), (left_b, right_b, w_b) = sorted(ends)
        y = -max(w_a, w_b) - 0.35
        for left, right, w in ends:
            block.box("Metal1", left, right, local_y(row, -w), local_y(row, y - 0.15), sign)
        block.box("Metal1", left_a, right_b, local_y(row, y - 0.15), local_y(row, y + 0.15), sign)

    # state node to the far nor gate
    state = names["y"]
    block.to_track(state, "y", CROSS_COLUMN, track_y(state + "_cross"), sign)
    block.to_track(state, state + "_cross", CROSS_COLUMN, track_y("y"), sign)

    # pass gate ties
    block.to_track("vss", "vss_tie", VSS_TIE, NMOS_RAIL - RAIL_WIDTH / 2, sign)
    block.via("Via1", VSS_TIE, NMOS_RAIL - RAIL_WIDTH / 2, sign)
    top_rail = CHANNEL - PMOS_RAIL + RAIL_WIDTH / 2
    block.to_track("vdd", "vdd_tie", VDD_TIE, top_rail, sign)
    block.via("Via1", VDD_TIE, top_rail, sign)


def draw_reset(block):
    resistor = kit.device(block.layout, "rhigh", w="0.5u", l=f"{RESET_LENGTH:g}u")
    kit.place(block.top, resistor, -0.25, -0.71 - RESET_LENGTH)

    # rst up from the top head, rsp bar through the bottom head
    block.via("Via1", 0.0, -0.43, 1)
    block.to_track("rst", "rst", 0.0, -0.43, 1)
    block.box("Metal1", -1.73, 1.73, RESET_BAR - 0.13, RESET_BAR + 0.13)


def draw_rails(block):
    bottom = NMOS_RAIL - RAIL_WIDTH
    top = CHANNEL - PMOS_RAIL + RAIL_WIDTH
    kit.pin(block.top, "Metal1", "vss", -EDGE, bottom, EDGE, NMOS_RAIL)
    kit.pin(block.top, "Metal1", "vdd", -EDGE, CHANNEL - PMOS_RAIL, EDGE, top)
    kit.rect(block.top, "NWell", -EDGE, CHANNEL - 0.31, EDGE, top + 0.3)

    # The ntap brings its own nBuLay, which must lie inside the one that the deck grows from
    # NWell, so the outer ties stay 1.3 um in from the well edge.
    ptap = kit.device(block.layout, "ptap1")
    ntap = kit.device(block.layout, "ntap1", w="1u", l="0.78u")
    for k in range(15):
        centre = -25.2 + 3.6 * k
        kit.place(block.top, ptap, centre - 0.39, bottom + 0.21)
        kit.place(block.top, ntap, centre - 0.5, CHANNEL - PMOS_RAIL + 0.21)


def main(path):
    layout = kit.new_layout()
    top = layout.create_cell("pfd")
    block = Block(layout, top)
    draw_reset(block)
    for sign in (1, -1):
        draw_half(block, sign)
    block.draw_tracks()
    draw_rails(block)
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
