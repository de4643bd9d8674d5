import sys

from kit import device, pin, place
from rows import GATE_SIDE, ROW_GAP, TRACK, Rows, Unit, alternate, ntap, ptap, segment, snap, via_array

WIDE = {"vdd": 0.8, "vss": 0.8}
FINGER = 10.0

C1_SIDE = 69.0
C1_PITCH = 72.0
C1_COLUMNS = 2
C1_ROWS = 4
C2_SIDE = 44.7
STRAP = 3.0


def stack(cell, bottom, top, x, y, columns=2, rows=2):
    place(cell, device(cell.layout(), "via_stack", b_layer=bottom, t_layer=top,
                       vn_columns=columns, vn_rows=rows), snap(x), snap(y))


class Drawing(Rows):
    overhang = 0.1
    wide = WIDE

    def __init__(self):
        super().__init__("filter")

    # metal3 from the first track of a net to its last, with vias onto each
    def spine(self, net, x):
        spans = sorted(self.tracks[net])
        low, high = spans[0][0], spans[-1][1]
        self.box("Metal3", x, low, x + TRACK, high)
        for bottom, top_edge in spans:
            via_array(self.top, "Via2", x, bottom, x + TRACK, top_edge)
            self.reach((net, bottom), x)
            self.reach((net, bottom), x + TRACK)
        return low, high


def columns(layout, units):
    x = 0.0
    placed = []
    for unit in units:
        unit.build(layout)
        x += unit.gap if unit.gap is not None else 0
        placed.append([x - unit.left + strip.center().x for strip in unit.strips])
        x += unit.width
    return placed


def pmos(nets, gate, w, ng, gap=0.1):
    return Unit("pmos", nets, gate, gap, w=w, l="0.13u", ng=ng)


def nmos(nets, gate, w, ng, gap=0.5):
    return Unit("nmos", nets, gate, gap, w=w, l="0.13u", ng=ng)


def switch(drawing):
    # pmos gate tracks
    upper_gates, y = drawing.channel(0.0, ["iso", "isob"])
    y_p = y - GATE_SIDE - FINGER

    # terminal tracks, pmos row above vctrl and nmos row below it
    # vctrl is the one track that both rows share, with three tracks between it and isob on either side.
    upper, _ = drawing.channel(y_p - ROW_GAP, ["vdd", "isob", "midn", "in", "midp", "vctrl"])
    lower, y = drawing.channel(upper["vctrl"][1], ["vctrl", "midp", "in", "midn", "isob", "vss"])

    # inverter, pull-up and the pass pmos, then its twin row of nmos
    p_row = [
        ntap(0.0),
        pmos(["isob", "vdd"], "iso", "2u", 1, 1.0),  # xm2
        pmos(["midn", "vdd"], "isob", "0.5u", 1),  # xm7
        pmos(alternate("midp", "in", 8), "iso", "80u", 8, 1.0),  # xm5
        pmos(alternate("midp", "vctrl", 3), "iso", "24u", 3),  # xm6
        ntap(1.0),
    ]
    n_row = [
        ptap(0.0),
        nmos(["isob", "vss"], "iso", "1u", 1, 1.0),  # xm1
        nmos(["midp", "vss"], "iso", "0.5u", 1),  # xm8
        nmos(alternate("midn", "in", 8), "isob", "80u", 8, 1.0),  # xm3
        nmos(alternate("midn", "vctrl", 8), "isob", "80u", 8),  # xm4
        ptap(1.0),
    ]

    # Both rows land on the vctrl track, so xm6 is moved onto the strip pitch of xm4 and their vias meet.
    p_columns = columns(drawing.layout, p_row)
    n_columns = columns(drawing.layout, n_row)
    start = p_columns[3][-1] + 0.72
    for column in n_columns[4][1::2]:
        shift = column - p_columns[4][1]
        if p_columns[4][0] + shift - 0.15 >= start:
            p_row[4].gap += shift
            break
    else:
        raise AssertionError("xm6 finds no vctrl strip of xm4")

    right = drawing.row(p_row, 0.0, y_p, False, upper, upper_gates)
    y_n = y - ROW_GAP
    lower_gates, y = drawing.channel(y_n - FINGER - GATE_SIDE - ROW_GAP, ["isob", "iso"])
    right = max(right, drawing.row(n_row, 0.0, y_n, True, lower, lower_gates))

    drawing.box("NWell", -0.6, y_p - 0.31, right + 0.6, y_p + FINGER + 0.6)
    return right, y, upper, lower


def resistor(drawing, x, top, length):
    cell = device(drawing.layout, "rppd", w="2u", l=f"{length}u", b="0", ps="0.18u")
    place(drawing.top, cell, x, top - length - 0.28)
    return {"x": x, "top": top, "bottom": top - length - 0.56}


# Each extra pair of ends adds about 70 ohm um, so the pieces are shortened by 0.269 um a joint.
def main(path):
    drawing = Drawing()
    top = drawing.top
    right, y_block, upper, lower = switch(drawing)

    # spines of the nets that both rows reach
    iso_low, iso_high = drawing.spine("iso", -3.4)
    drawing.spine("isob", -2.4)
    x_in = 8.0
    for net, x in (("midn", x_in - 1.6), ("in", x_in), ("midp", x_in + 1.6)):
        drawing.spine(net, x)

    # zero resistor, three straight pieces folded in series
    vctrl_low, vctrl_high = upper["vctrl"]
    vctrl_y = (vctrl_low + vctrl_high) / 2
    length = segment(70.0, 3)
    x_r = right + 3.0
    pieces = [resistor(drawing, x_r + 3.0 * i, vctrl_y, length) for i in range(3)]
    first, middle, last = pieces
    drawing.box("Metal1", first["x"] + 0.02, first["bottom"] - 0.15, middle["x"] + 1.98, first["bottom"] + 0.15)
    drawing.box("Metal1", middle["x"] + 0.02, middle["top"] - 0.15, last["x"] + 1.98, middle["top"] + 0.15)
    via_array(top, "Via1", first["x"] + 0.5, vctrl_low, first["x"] + 1.5, vctrl_high)
    drawing.reach(("vctrl", vctrl_low), first["x"] + 1.5)

    # c2 right of the resistor, its top plate on vctrl
    x_c2 = last["x"] + 8.0
    y_c2 = snap(vctrl_y + 2.0 - C2_SIDE)
    place(top, device(drawing.layout, "cmim", w=f"{C2_SIDE}u", l=f"{C2_SIDE}u"), x_c2, y_c2)
    x_v = last["x"] + 4.8
    drawing.box("Metal2", first["x"] + 1.5, vctrl_low, x_v, vctrl_high)
    stack(top, "Metal2", "TopMetal1", x_v, vctrl_y)
    drawing.box("TopMetal1", x_v - 0.82, vctrl_y - 0.82, x_c2 + 2.0, vctrl_y + 0.82)

    # c1 array under everything
    y_c1 = snap(min(y_block, y_c2, last["bottom"]) - 6.0 - C1_PITCH)
    corners = [(C1_PITCH * column, y_c1 - C1_PITCH * row) for row in range(C1_ROWS) for column in range(C1_COLUMNS)]
    for x, y in corners:
        place(top, device(drawing.layout, "cmim", w=f"{C1_SIDE}u", l=f"{C1_SIDE}u"), x, y)

    # c1 plates joined, top plates on zero and bottom plates on vss
    # The vss straps run 8 um beside the zero straps, so that the two nets overlap only inside the plates.
    array_right = (C1_COLUMNS - 1) * C1_PITCH + C1_SIDE
    array_bottom = y_c1 - (C1_ROWS - 1) * C1_PITCH
    middle_y = y_c1 + C1_SIDE / 2
    for row in range(C1_ROWS):
        y = middle_y - C1_PITCH * row
        drawing.box("TopMetal1", 0.0, y - STRAP / 2, array_right, y + STRAP / 2)
        drawing.box("Metal5", -0.6, y - STRAP / 2 + 8.0, array_right + 0.6, y + STRAP / 2 + 8.0)
    for column in range(C1_COLUMNS):
        x = C1_PITCH * column + C1_SIDE / 2
        drawing.box("TopMetal1", x - STRAP / 2, array_bottom, x + STRAP / 2, middle_y)
        drawing.box("Metal5", x - STRAP / 2 + 8.0, array_bottom, x + STRAP / 2 + 8.0, middle_y + 8.0)

    # zero from the last piece down to the first row of plates
    zero_x = last["x"] + 1.0
    drawing.box("Metal1", last["x"] + 0.02, last["bottom"] - 1.2, last["x"] + 1.98, last["bottom"] + 0.15)
    stack(top, "Metal1", "TopMetal1", zero_x, last["bottom"] - 0.8)
    drawing.box("TopMetal1", zero_x - 1.0, middle_y, zero_x + 1.0, last["bottom"] - 0.8)

    # c2 bottom plate down to the array
    plate_x = x_c2 + C2_SIDE / 2
    drawing.box("Metal5", plate_x - STRAP / 2, middle_y + 8.0, plate_x + STRAP / 2, y_c2)

    # vss from the nmos row down to the array
    vss_low, vss_high = lower["vss"]
    vss_x = right + 1.0
    drawing.reach(("vss", vss_low), vss_x + 0.5)
    via_array(top, "Via2", vss_x - 0.5, vss_low, vss_x + 0.5, vss_high)
    drawing.box("Metal3", vss_x - 0.5, y_c1 + C1_SIDE + 1.5, vss_x + 0.5, vss_high)
    stack(top, "Metal3", "Metal5", vss_x, y_c1 + C1_SIDE + 2.0)
    drawing.box("Metal5", vss_x - 0.5, middle_y + 8.0, vss_x + 0.5, y_c1 + C1_SIDE + 2.5)

    # tracks from their first to their last connection, ports at the left
    ports = {"vdd": upper["vdd"][0], "in": upper["in"][0], "vss": lower["vss"][0]}
    for (net, bottom), (x1, x2) in drawing.spans.items():
        if ports.get(net) == bottom:
            x1 = -5.0
        drawing.box("Metal2", x1 - 0.05, bottom, x2 + 0.05, bottom + WIDE.get(net, TRACK))
    for net, bottom in ports.items():
        pin(top, "Metal2", net, -5.0, bottom, -4.0, bottom + WIDE.get(net, TRACK))
    pin(top, "Metal2", "vctrl", x_v - 1.5, vctrl_low, x_v - 0.5, vctrl_high)
    drawing.box("Metal3", -3.4, iso_high, -3.1, iso_high + 1.0)
    pin(top, "Metal3", "iso", -3.4, iso_high + 0.5, -3.1, iso_high + 1.0)

    drawing.layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
