import sys

import klayout.db as db

from kit import device, pin
from rows import (GATE_SIDE, ROW_GAP, TRACK, TRACK_SPACE, VIA, ResistorRow, Rows, alternate, nmos, ntap, pmos, ptap,
                  segment, snap, via_array)

WIDE = {"vdd": 0.8, "vss": 0.8}
SPINE_WIDE = {"vdd": 1.2, "vss": 1.2}
PORTS = ("vdd", "vss", "park", "nbias", "pbias")


class Drawing(Rows):
    def __init__(self):
        super().__init__("cp_bias")
        self.landings = {}
        self.blocked = []

    # tracks from the top down, one set a group, shared only where a group ends with the net that starts the next
    # A net in both groups gets a track in each, and its spine joins them.
    def channel(self, y, groups):
        placed = []
        previous = None
        for group in groups:
            assert len(set(group)) == len(group), group
            tracks = {}
            for net in group:
                if previous and net == group[0] and previous[0] == net:
                    tracks[net] = previous[1]
                    continue
                width = WIDE.get(net, TRACK)
                tracks[net] = (y - width, y)
                y -= width + TRACK_SPACE
            placed.append(tracks)
            previous = (group[-1], tracks[group[-1]])
        return placed, y + TRACK_SPACE

    # Drops of one net that land side by side from both sides of a channel are bridged over their track,
    # which closes the metal1 notch and lets them share one via.
    def bridge(self):
        for (net, low), landed in self.landings.items():
            high = low + WIDE.get(net, TRACK)
            edges = sorted((x - width / 2, x + width / 2) for x, width in landed)
            for (_, right), (left, _) in zip(edges, edges[1:]):
                if 0 < left - right < 0.4:
                    self.box("Metal1", right, low, left, high)

    # a via only where no earlier drop of the net landed on the same spot
    def land(self, net, low, x, width, centre):
        landed = self.landings.setdefault((net, low), [])
        if all(abs(x - other) >= VIA + 0.22 for other, _ in landed):
            super().land(net, low, x, width, centre)
        landed.append((x, width))


def main(path):
    drawing = Drawing()
    near = 0.5
    apart = 1.0

    # pump source replica, bottom devices at the pump's 7.5 um finger, and the tail mirror
    (ch0,), y = drawing.channel(0.0, [["park", "parkb", "tail_bias", "pbias", "vdd"]])
    y_p1 = y - GATE_SIDE - 7.5
    (ch1_up, ch1_down), y = drawing.channel(y_p1 - ROW_GAP, [["tail", "tail_bias", "parkb", "pb_mid", "nm_mid", "vdd"],
                                                             ["vdd", "pbias"]])
    bottom = dict(w="7.5u", l="1u")
    p1 = [
        ntap(0.0, "7.5u"),
        pmos(["vdd", "vdd"], "vdd", **bottom, gap=apart),
        pmos(["vdd", "pb_mid"], "pbias", **bottom),  # xm_pb1
        pmos(["vdd", "nm_mid"], "pbias", **bottom),  # xm_nm1
        pmos(["pb_mid", "vdd"], "pbias", **bottom),  # xm_pb1
        pmos(["vdd", "vdd"], "vdd", **bottom),
        ntap(apart, "7.5u"),
        pmos(["vdd", "tail_bias"], "tail_bias", "4u", "1u", gap=apart),  # xm_tb
        pmos(["vdd", "tail"], "tail_bias", "4u", "1u"),  # xm_tail
        pmos(["vdd", "tail_bias"], "parkb", "1u", "0.13u", gap=near),  # xm_tbp
        pmos(["vdd", "parkb"], "park", "1u", "0.13u", gap=near),  # xpark_p
        ntap(apart),
    ]
    well_right = drawing.row(p1, 0.0, y_p1, False, ch1_up, ch0)

    # self-cascode tops at the pump's 30 um finger, straight under their bottom devices
    y_p2 = y - ROW_GAP - GATE_SIDE - 30.0
    (ch2_up, ch2_down), y = drawing.channel(y_p2 - ROW_GAP, [["pb_mid", "nm_mid", "nbias", "pbias", "vdd"],
                                                             ["vdd", "vref", "vsense", "parkb"]])
    cascode = dict(w="30u", l="0.5u")
    p2 = [
        ntap(0.0, "30u"),
        pmos(["vdd", "vdd"], "vdd", **cascode, gap=apart),
        pmos(["pb_mid", "pbias"], "pbias", **cascode),  # xm_pb2
        pmos(["nm_mid", "nbias"], "pbias", **cascode),  # xm_nm2
        pmos(["pbias", "pb_mid"], "pbias", **cascode),  # xm_pb2
        pmos(["vdd", "vdd"], "vdd", **cascode),
        ntap(apart, "30u"),
    ]
    well_right = max(well_right, drawing.row(p2, 0.0, y_p2, False, ch2_up, ch1_down))

    # input pair, abba between dummies, and the pbias clamp
    y_p3 = y - ROW_GAP - GATE_SIDE - 4.0
    (ch3_up, ch3_down), y = drawing.channel(y_p3 - ROW_GAP, [["fold", "tail", "gate", "pbias", "vdd"],
                                                             ["vss", "vsense", "pbias", "fold", "gate"]])
    pair = dict(w="4u", l="2u")
    p3 = [
        ntap(0.0, "4u"),
        pmos(["vdd", "vdd"], "vdd", **pair, gap=apart),
        pmos(["fold", "tail"], "vref", **pair),  # xm_in1
        pmos(["tail", "gate"], "vsense", **pair),  # xm_in2
        pmos(["gate", "tail"], "vsense", **pair),  # xm_in2
        pmos(["tail", "fold"], "vref", **pair),  # xm_in1
        pmos(["vdd", "vdd"], "vdd", **pair),
        ntap(apart, "4u"),
        pmos(["vdd", "pbias"], "parkb", "4u", "0.13u", gap=apart),  # xm_pbu
        ntap(apart),
    ]
    well_right = max(well_right, drawing.row(p3, 0.0, y_p3, False, ch3_up, ch2_down))
    well_bottom = y_p3 - 0.31

    # loads, abba between dummies, and the current-setting device
    y_n1 = y - ROW_GAP
    (ch4_up, ch4_down), y = drawing.channel(y_n1 - 5.0 - GATE_SIDE - ROW_GAP,
                                            [["vss", "fold", "gate"], ["nbias", "nb_mid", "vss"]])
    load = dict(w="1u", l="4u")
    n1 = [
        ptap(0.0),
        nmos(["vss", "vss"], "vss", **load, gap=apart),
        nmos(["vss", "fold"], "fold", **load, gap=near),  # xm_ld1
        nmos(["gate", "vss"], "fold", **load, gap=near),  # xm_ld2
        nmos(["vss", "gate"], "fold", **load, gap=near),  # xm_ld2
        nmos(["fold", "vss"], "fold", **load, gap=near),  # xm_ld1
        nmos(["vss", "vss"], "vss", **load, gap=near),
        ptap(apart),
        nmos(alternate("vsense", "pbias", 2), "gate", "10u", "0.5u", 2, apart),  # xm_force
        ptap(apart),
    ]
    drawing.row(n1, 0.0, y_n1, True, ch3_down, ch4_up)

    # pump sink replica, top device at the pump's 24 um finger
    y_n2 = y - ROW_GAP
    (ch5_up, ch5_down), y = drawing.channel(y_n2 - 24.0 - GATE_SIDE - ROW_GAP,
                                            [["vss", "nbias"], ["nbias", "nb_mid", "vss", "parkb", "gate", "div_low", "tb_low"]])
    cascode_n = dict(w="24u", l="0.5u")
    n2 = [
        ptap(0.0, "24u"),
        nmos(["vss", "vss"], "vss", **cascode_n, gap=apart),
        nmos(["nb_mid", "nbias"], "nbias", **cascode_n, gap=near),  # xm_nb2
        nmos(["vss", "vss"], "vss", **cascode_n, gap=near),
        ptap(apart, "24u"),
    ]
    n2_right = drawing.row(n2, 0.0, y_n2, True, ch4_down, ch5_up)
    capacitor(drawing, n2_right + 2.0, y_n2 - 0.5, ch5_down, ch5_up)

    # sink bottom device and the park switches
    y_n3 = y - ROW_GAP
    (ch6_up, ch6_down), y = drawing.channel(y_n3 - 4.0 - GATE_SIDE - ROW_GAP,
                                            [["nbias", "vss", "park", "parkb"],
                                             ["vss", "vdd", "div_low", "tail_bias", "tb_low", "vsense", "gate"]])
    unit_n = dict(w="3u", l="1u")
    n3 = [
        ptap(0.0),
        nmos(["vss", "vss"], "vss", **unit_n, gap=apart),
        nmos(["vss", "nb_mid"], "nbias", **unit_n, gap=near),  # xm_nb1
        nmos(["vss", "vss"], "vss", **unit_n, gap=near),
        ptap(apart),
        nmos(["vss", "nbias"], "park", "2u", "0.13u", gap=apart),  # xm_nbd
        nmos(["vss", "gate"], "park", "1u", "0.13u", gap=near),  # xm_gpd
        nmos(["vss", "parkb"], "park", "0.5u", "0.13u", gap=near),  # xpark_n
        nmos(["vss", "div_low"], "parkb", "4u", "0.13u", gap=near),  # xm_div
        nmos(["vss", "tb_low"], "parkb", "2u", "0.13u", gap=near),  # xm_tbs
        ptap(apart),
    ]
    drawing.row(n3, 0.0, y_n3, True, ch5_down, ch6_up)

    # resistors, then a vss track under the longest bodies
    y_r = y - ROW_GAP
    (ch7,), _ = drawing.channel(y_r - 40.0, [["vref", "vss"]])
    resistors(drawing, y_r, ch6_down, ch7)

    # nwell over the pmos rows
    drawing.box("NWell", -0.6, 0.0, well_right + 0.6, well_bottom)

    spines(drawing)

    drawing.bridge()

    # tracks from their first to their last connection, at least long enough for the metal2 area rule
    for (net, bottom), (x1, x2) in drawing.spans.items():
        top_edge = bottom + WIDE.get(net, TRACK)
        if x2 - x1 < 0.5:
            x1, x2 = (x1 + x2) / 2 - 0.25, (x1 + x2) / 2 + 0.25
        drawing.box("Metal2", x1 - 0.05, bottom, x2 + 0.05, top_edge)

    drawing.layout.write(path)


# metal3 spines, each near the middle of its own connections, ports carried to the top edge
def spines(drawing):
    top = drawing.top
    right = max(high for low, high in drawing.spans.values())
    fixed = {"vdd": right + 1.5, "vss": right + 3.3}
    wanted = {}
    for net, spans in drawing.tracks.items():
        if net in fixed:
            continue
        xs = sorted(x for (key, _), reach in drawing.spans.items() if key == net for x in reach)
        wanted[net] = snap(xs[len(xs) // 2])
    drawn = list(drawing.blocked)

    def free(x, width, low, high):
        for other_x, other_width, other_low, other_high in drawn:
            if other_low < high + TRACK_SPACE and low - TRACK_SPACE < other_high:
                if not (x >= other_x + other_width + TRACK_SPACE or other_x >= x + width + TRACK_SPACE):
                    return False
        return True

    order = sorted(wanted, key=lambda net: (net not in PORTS, wanted[net]))
    for net in list(fixed) + order:
        width = SPINE_WIDE.get(net, TRACK)
        spans = drawing.tracks[net]
        low = min(s[0] for s in spans)
        high = 0.0 if net in PORTS else max(s[1] for s in spans)
        x = fixed.get(net, wanted.get(net))
        step = 0
        while not free(x, width, low, high):
            step += 1
            x = snap(wanted[net] + (step + 1) // 2 * 0.6 * (1 if step % 2 else -1))
        drawn.append((x, width, low, high))
        drawing.box("Metal3", x, low, x + width, high)
        for bottom, top_edge in spans:
            via_array(top, "Via2", x, bottom, x + width, top_edge)
            drawing.reach((net, bottom), x)
            drawing.reach((net, bottom), x + width)
        if net in PORTS:
            pin(top, "Metal3", net, x, -1.0, x + width, 0.0)


# Split bodies are shortened by the extra contact resistance (about 70 ohm um a pair of ends) to keep the total.
def resistors(drawing, y_top, tracks, bottom):
    row = ResistorRow(drawing, y_top, tracks, bottom)

    # divider, six equal bodies between poly dummies, five of them in xr_top
    # Equal bodies keep vref at vdd/6 whatever the contact resistance.
    divider = 38.8
    pitch = 1.0 + 1.0
    row.dummy(1.0, divider)
    row.x += pitch
    cells = []
    for _ in range(6):
        cells.append(row.resistor(1.0, divider))
        row.x += pitch
    row.dummy(1.0, divider)
    row.x += pitch + 0.4
    t1, t2, t3, t4, t5, low = cells
    row.up(t1, "vdd")
    row.link_bottom(t1, t2)
    row.link_top(t2, t3)
    row.link_bottom(t3, t4)
    row.link_top(t4, t5)
    row.link_bottom(t5, low)
    row.down(t5, "vref")
    row.up(low, "div_low")

    # tail bias resistor, four bodies
    chain = []
    length = segment(116.0, 4)
    for _ in range(4):
        chain.append(row.resistor(0.5, length))
        row.x += 0.5 + 1.0
    r1, r2, r3, r4 = chain
    row.up(r1, "tail_bias")
    row.link_bottom(r1, r2)
    row.link_top(r2, r3)
    row.link_bottom(r3, r4)
    row.up(r4, "tb_low")
    row.x += 0.4

    # current-setting resistor
    sense = row.resistor(2.0, 37.5)
    row.up(sense, "vsense")
    row.down(sense, "vss")
    row.x += 2.0 + 1.0

    row.ties((-2.0, row.x))


# compensation cap, top plate on gate through topmetal1, bottom plate on vss
def capacitor(drawing, x, y_top, gate_tracks, vss_tracks):
    top = drawing.top
    size = 14.0
    cell = device(drawing.layout, "cmim", w=f"{size}u", l=f"{size}u")
    y = snap(y_top - 0.6 - size)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))

    # top plate out to a metal5 island beside the cap
    island = x + size + 1.6
    drawing.box("TopMetal1", x + size - 1.0, y + size - 3.0, island + 0.9, y + size - 0.5)
    drawing.box("Metal5", island - 0.4, y + size - 2.6, island + 0.9, y + size - 0.9)
    drawing.box("TopVia1", island - 0.1, y + size - 1.96, island + 0.32, y + size - 1.54)
    stack(drawing, island + 0.1, y + size - 1.75, 5, "gate", gate_tracks)

    # bottom plate through a metal5 tab on the left
    tab = x - 1.2
    drawing.box("Metal5", tab - 0.5, y + size - 2.6, x, y + size - 0.9)
    stack(drawing, tab, y + size - 1.75, 5, "vss", vss_tracks)


# vias from a metal down to metal1, then a riser to the track above
def stack(drawing, x, y, level, net, tracks):
    metals = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
    cuts = ["Via1", "Via2", "Via3", "Via4"]
    for index in range(level - 1):
        drawing.box(cuts[index], x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
    for index in range(level):
        drawing.box(metals[index], x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    drawing.blocked.append((x - 0.25, 0.5, y - 0.25, y + 0.25))
    drawing.drop(x, y, tracks, net)


if __name__ == "__main__":
    main(sys.argv[1])
