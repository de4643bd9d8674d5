import sys

from kit import pin
from rows import (GATE_SIDE, ROW_GAP, TRACK, TRACK_SPACE, ResistorRow, Rows, alternate, nmos, ntap, pmos, ptap,
                  segment, via_array)

WIDE = {"vdd": 0.8, "vss": 0.8, "out": 1.5}
SPINE_WIDE = {"vdd": 1.2, "vss": 1.2}


class Drawing(Rows):
    wide = WIDE

    def __init__(self):
        super().__init__("cp_amp")

    # tracks from the top down, one shared where a group ends with the net that starts the next
    def channel(self, y, groups):
        names = []
        for group in groups:
            for net in group:
                if not names or names[-1] != net:
                    names.append(net)
        return super().channel(y, names)


def main(path):
    drawing = Drawing()
    top = drawing.top
    near = 0.5
    apart = 1.0

    # gate tracks of the bias row
    y = 0.0
    ch0, y = drawing.channel(y, [["park", "pb_ref"]])
    y_p1 = y - GATE_SIDE - 4.0

    # bias pmos row
    ch1, y = drawing.channel(y_p1 - ROW_GAP, [["pb_ref", "nb_ref", "sw_top", "ptail", "vdd"],
                                              ["vdd", "vsw", "inp", "inn"]])
    p1 = [
        ntap(0.0),
        pmos(["vdd", "pb_ref"], "pb_ref", "4u", "0.5u", 1, apart),  # xm_pref
        pmos(["vdd", "nb_ref"], "pb_ref", "4u", "0.5u", 1),  # xm_pmir
        pmos(alternate("vdd", "ptail", 2), "pb_ref", "8u", "0.5u", 2),  # xm_ptail
        pmos(["vdd", "sw_top"], "park", "1u", "0.13u", 1),  # xm_park_sw
        pmos(["vdd", "nb_ref"], "park", "0.15u", "20u", 1),  # xm_start
        ntap(apart),
    ]
    well_right = drawing.row(p1, 0.0, y_p1, False, ch1, ch0)
    y_p2 = y - ROW_GAP - GATE_SIDE - 4.0

    # input pmos pair, abba between dummies, and the current switch
    ch2, y = drawing.channel(y_p2 - ROW_GAP, [["pa1", "steer", "pa2", "ptail", "vdd"],
                                              ["vdd", "na1", "na_cm", "pc", "na2"]])
    dummy_p = dict(nets=["vdd"] * 3, gate="vdd", w="8u", l="0.25u", ng=2)
    p2 = [
        ntap(0.0),
        pmos(**dummy_p, gap=apart),
        pmos(alternate("ptail", "pa1", 2), "inp", "8u", "0.25u", 2),  # xm_p1
        pmos(alternate("ptail", "pa2", 2), "inn", "8u", "0.25u", 2),  # xm_p2
        pmos(alternate("ptail", "pa2", 2), "inn", "8u", "0.25u", 2),  # xm_p2
        pmos(alternate("ptail", "pa1", 2), "inp", "8u", "0.25u", 2),  # xm_p1
        pmos(**dummy_p),
        pmos(alternate("ptail", "steer", 8), "vsw", "32u", "0.25u", 8),  # xm_sw
        ntap(apart),
    ]
    well_right = max(well_right, drawing.row(p2, 0.0, y_p2, False, ch2, ch1))
    y_p3 = y - ROW_GAP - GATE_SIDE - 5.0

    # output pmos beside the out port, then the loads that npo mirrors
    # Three fingers a side share a centroid only around a middle dummy, as abbdaab.
    ch3, y = drawing.channel(y_p3 - ROW_GAP, [["na1", "vdd", "na2", "out"],
                                              ["out", "vss", "pa1", "nc", "pa2", "pc"]])
    load = dict(w="4u", l="0.25u", ng=1)
    p3 = [
        pmos(alternate("vdd", "out", 12), "pc", "60u", "0.25u", 12, 0.6),  # xm_ppo
        pmos(alternate("vdd", "out", 12), "na1", "60u", "0.25u", 12),  # xm_npo
        ntap(apart),
        pmos(["vdd", "vdd"], "vdd", **load, gap=apart),
        pmos(["vdd", "na1"], "na_cm", **load),  # xm_na1
        pmos(["vdd", "na2"], "na_cm", **load),  # xm_na2
        pmos(["na2", "vdd"], "na_cm", **load),  # xm_na2
        pmos(["vdd", "vdd"], "vdd", **load),
        pmos(["vdd", "na1"], "na_cm", **load),  # xm_na1
        pmos(["na1", "vdd"], "na_cm", **load),  # xm_na1
        pmos(["na2", "vdd"], "na_cm", **load),  # xm_na2
        pmos(["vdd", "vdd"], "vdd", **load),
        pmos(alternate("vdd", "nc", 3), "na2", "12u", "0.25u", 3),  # xm_npc
        pmos(alternate("vdd", "pc", 3), "pc", "12u", "0.25u", 3),  # xm_pcd
        ntap(apart),
    ]
    well_right = max(well_right, drawing.row(p3, 0.0, y_p3, False, ch3, ch2))
    well_bottom = y_p3 - 0.31

    # output nmos, mirrored so that out is one track
    # nno and pno sit on the finger pitch of ppo above, so that their drops onto out either meet or clear
    y_n1 = y - ROW_GAP
    ch4, y = drawing.channel(y_n1 - 5.0 - GATE_SIDE - ROW_GAP,
                             [["pa1", "pa_cm", "pa2", "nc", "vss"],
                              ["vss", "na1", "ntail", "na2", "steer", "nb_ref", "rs", "pb_ref"]])
    tail = dict(w="2u", l="0.25u", ng=1)
    n1 = [
        nmos(alternate("vss", "out", 4), "nc", "20u", "0.25u", 4, 0.91),  # xm_nno
        nmos(alternate("vss", "out", 4), "pa1", "20u", "0.25u", 4, 0.33),  # xm_pno
        ptap(apart),
        nmos(alternate("vss", "nc", 2), "nc", "4u", "0.25u", 2, apart),  # xm_ncd
        nmos(alternate("vss", "pc", 2), "pa2", "4u", "0.25u", 2, near),  # xm_pnc
        nmos(["vss", "vss"], "vss", **tail, gap=near),
        nmos(["vss", "pa1"], "pa_cm", **tail, gap=near),  # xm_pa1
        nmos(["pa2", "vss"], "pa_cm", **tail, gap=near),  # xm_pa2
        nmos(["vss", "pa2"], "pa_cm", **tail, gap=near),  # xm_pa2
        nmos(["pa1", "vss"], "pa_cm", **tail, gap=near),  # xm_pa1
        nmos(["vss", "vss"], "vss", **tail, gap=near),
        ptap(apart),
    ]
    drawing.row(n1, 0.0, y_n1, True, ch3, ch4)

    # bias and tail mirror, then the input nmos pair under the loads
    y_n2 = y - ROW_GAP
    ch5, y = drawing.channel(y_n2 - 4.0 - GATE_SIDE - ROW_GAP,
                             [["inp", "inn", "steer", "nb_ref", "park", "vss"],
                              ["vss", "na1", "na_cm", "na2", "pa1", "pa_cm", "pa2", "rs", "sw_top", "vsw"]])
    pair = dict(w="4u", l="0.25u", ng=1)
    n2 = [
        ptap(0.0),
        nmos(["vss", "nb_ref"], "park", "0.5u", "0.13u", 1, apart),  # xm_park_ref
        nmos(["vss", "nb_ref"], "nb_ref", "2u", "1u", 1, near),  # xm_nref
        nmos(alternate("rs", "pb_ref", 2), "nb_ref", "8u", "1u", 2, near),  # xm_nbig
        nmos(alternate("vss", "steer", 2), "steer", "8u", "0.5u", 2, near),  # xm_steer
        nmos(alternate("vss", "ntail", 2), "steer", "8u", "0.5u", 2, near),  # xm_ntail
        nmos(["vss", "vss"], "vss", **pair, gap=3.0),
        nmos(["ntail", "na1"], "inp", **pair, gap=near),  # xm_n1
        nmos(["na2", "ntail"], "inn", **pair, gap=near),  # xm_n2
        nmos(["ntail", "na2"], "inn", **pair, gap=near),  # xm_n2
        nmos(["na1", "ntail"], "inp", **pair, gap=near),  # xm_n1
        nmos(["vss", "vss"], "vss", **pair, gap=near),
        ptap(apart),
    ]
    drawing.row(n2, 0.0, y_n2, True, ch4, ch5)

    # resistors, a vss track under the longest bodies
    y_r = y - ROW_GAP
    ch6, _ = drawing.channel(y_r - 31.5, [["vss"]])
    resistors(drawing, y_r, ch5, ch6)

    # nwell over the pmos rows
    drawing.box("NWell", -0.6, 0.0, well_right + 0.6, well_bottom)

    # metal3 spines over the rows, near the middle of their connections, and the rails at the right
    # The two sides of each pair keep their spines apart, because the coupling between them counts twice.
    right = max(high for low, high in drawing.spans.values())
    spines = {"park": 2.4, "nb_ref": 4.6, "pb_ref": 6.2, "ptail": 7.0, "pa1": 8.0, "nc": 9.2, "steer": 10.2,
              "pa2": 12.0, "pa_cm": 13.8, "inn": 15.0, "inp": 16.2, "na1": 18.4, "na_cm": 21.2, "na2": 24.0,
              "rs": 25.3, "pc": 26.5, "sw_top": 27.5, "vsw": 29.0, "vdd": right + 1.5, "vss": right + 3.3}
    drawn = []
    for net, spine_x in spines.items():
        width = SPINE_WIDE.get(net, TRACK)
        spans = drawing.tracks[net]
        ports = net in ("vdd", "vss", "inp", "inn", "park")
        low = min(s[0] for s in spans)
        high = 0.0 if ports else max(s[1] for s in spans)
        for other_x, other_width, other_low, other_high in drawn:
            if other_low < high and low < other_high:
                assert spine_x >= other_x + other_width + TRACK_SPACE or other_x >= spine_x + width + TRACK_SPACE, net
        drawn.append((spine_x, width, low, high))
        drawing.box("Metal3", spine_x, low, spine_x + width, high)
        for bottom, top_edge in spans:
            via_array(top, "Via2", spine_x, bottom, spine_x + width, top_edge)
            drawing.reach((net, bottom), spine_x)
            drawing.reach((net, bottom), spine_x + width)
        if ports:
            pin(top, "Metal3", net, spine_x, -1.0, spine_x + width, 0.0)

    # tracks from their first to their last connection
    for (net, bottom), (x1, x2) in drawing.spans.items():
        top_edge = bottom + WIDE.get(net, TRACK)
        if net == "out":
            x1 = -1.0
        drawing.box("Metal2", x1 - 0.05, bottom, x2 + 0.05, top_edge)
    low, high = list(drawing.tracks["out"])[0]
    pin(top, "Metal2", "out", -1.0, low, 1.0, high)

    drawing.layout.write(path)


# Split bodies are shortened by the extra contact resistance (about 70 ohm um a pair of ends) to keep the total.
def resistors(drawing, y_top, tracks, bottom):
    row = ResistorRow(drawing, y_top, tracks, bottom)

    # matched pairs, abba between poly dummies
    for l_total, ends in ((38.8, ("pa1", "pa2", "pa_cm")), (58.2, ("na1", "na2", "na_cm"))):
        l = segment(l_total, 2)
        pitch = 1.0 + 1.0
        row.dummy(1.0, l)
        row.x += pitch
        cells = []
        for _ in range(4):
            cells.append(row.resistor(1.0, l))
            row.x += pitch
        row.dummy(1.0, l)
        row.x += pitch + 0.4
        a1, b1, b2, a2 = cells
        row.up(a1, ends[0])
        row.up(b1, ends[1])
        row.up(b2, ends[2])
        row.up(a2, ends[2])
        row.link_bottom(b1, b2)
        row.link_bottom(a1, a2, 0.8)

    # gm resistor
    bias = row.resistor(1.0, 8.0)
    row.up(bias, "rs")
    drawing.drop(bias["x"] + 0.5, bias["bottom"], bottom, "vss")
    row.x += 2.0 + 0.4

    # switch divider, four bodies a side
    chain = []
    for l_total in (110.0, 90.0):
        l = segment(l_total, 4)
        for _ in range(4):
            chain.append(row.resistor(0.5, l))
            row.x += 0.5 + 1.0
    s1, s2, s3, s4, t1, t2, t3, t4 = chain
    row.up(s1, "sw_top")
    row.link_bottom(s1, s2)
    row.link_top(s2, s3)
    row.link_bottom(s3, s4)
    row.up(s4, "vsw")
    row.up(t1, "vsw")
    row.link_bottom(t1, t2)
    row.link_top(t2, t3)
    row.link_bottom(t3, t4)
    row.up(t4, "vss")

    row.ties((-2.0, row.x + 0.5))


if __name__ == "__main__":
    main(sys.argv[1])
