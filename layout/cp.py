import sys

import klayout.db as db

from kit import device, new_layout, pin, place, rect

GRID = 0.005
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]


def snap(value):
    return round(value / GRID) * GRID


def box(cell, name, x1, y1, x2, y2):
    rect(cell, name, snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))


def hwire(cell, metal, x1, x2, y, width):
    box(cell, metal, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)


def vwire(cell, metal, x, y1, y2, width):
    box(cell, metal, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)


def via(cell, x, y, low, high):
    for level in range(low, high):
        box(cell, VIAS[level - 1], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for level in range(low, high + 1):
        if level in (low, high):
            box(cell, METALS[level - 1], x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        else:
            box(cell, METALS[level - 1], x - 0.11, y - 0.33, x + 0.11, y + 0.33)


def contact(cell, x, y):
    box(cell, "GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box(cell, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box(cell, "Metal1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)


class Mos:
    """kit PCell at (x, y), w is the total width; columns alternate between the two diffusions"""

    def __init__(self, cell, kind, w, l, ng, x, y):
        x, y = snap(x), snap(y)
        self.height = w / ng
        pitch = l + 0.38
        self.columns = [snap(x + 0.15 + i * pitch) for i in range(ng + 1)]
        self.gates = [(snap(x + 0.34 + i * pitch), snap(x + 0.34 + i * pitch + l)) for i in range(ng)]
        self.x1, self.x2 = x, snap(x + ng * pitch + 0.3)
        self.y1, self.y2 = y, snap(y + self.height)
        place(cell, device(cell.layout(), kind, w=f"{w:.6g}u", l=f"{l:.6g}u", ng=str(ng)), x, y)


def tap(cell, kind, x, y, w, l):
    place(cell, device(cell.layout(), kind, w=f"{w:.6g}u", l=f"{l:.6g}u"), snap(x), snap(y))
    box(cell, "Metal1", x, y, x + w, y + l)


# logic strips
# An nmos row sits on the vss tap row and a pmos row hangs from the vdd tap row. Every other
# terminal reaches its own metal1 track between the rows on a stub, metal2 from the nmos row and
# metal3 from the pmos row.

TRACK_PITCH = 0.5
STUB = 0.22


def build_strip(cell, y0, y1, stages, exits=(), exit_side=1, gap=0.4):
    """stages of (nmos, pmos) specs placed left to right from x = 0; returns tracks, exits and extent"""
    nmos = [spec for stage_n, _ in stages for spec in stage_n]
    pmos = [spec for _, stage_p in stages for spec in stage_p]
    height_n = max(d["w"] / d.get("ng", 1) for d in nmos)
    height_p = max(d["w"] / d.get("ng", 1) for d in pmos)
    base_n = snap(y0 + 0.45)
    top_p = snap(y1 - 0.6)
    channel_lo = base_n + height_n + 0.78
    channel_hi = top_p - height_p - 0.78

    def device_stubs(spec, x, is_n, track):
        ng = spec.get("ng", 1)
        height = spec["w"] / ng
        pitch = spec["l"] + 0.38
        rail = "vss" if is_n else "vdd"
        low = base_n if is_n else top_p - height
        high = low + height
        stubs = []
        for i, net in enumerate(spec["nets"]):
            if net != rail:
                y_from = snap(high - 0.2 if is_n else low + 0.2)
                stubs.append((snap(x + 0.15 + i * pitch), y_from, track(net), net))
        gate_x = snap(x + 0.15 + ng * pitch + 0.5)
        y_gate = snap(high + 0.33 if is_n else low - 0.33)
        stubs.append((gate_x, y_gate, track(spec["gate"]), spec["gate"]))
        return stubs, snap(gate_x + gap)

    def conflict(pad, stub):
        # pmos stubs run on metal3, so only their metal2 pad at the track can meet an nmos stub
        x, _, y, net = pad
        ox, oa, ob, onet = stub
        return (onet != net or ox != x) and abs(ox - x) < 0.6 and min(oa, ob) - 0.6 < y < max(oa, ob) + 0.6

    def layout_pass(track, check):
        n_at, p_at, nstubs, pstubs = [], [], [], []
        x_n = x_p = 0.0
        for stage_n, stage_p in stages:
            x_n = x_p = max(x_n, x_p)
            for specs, is_n in ((stage_n, True), (stage_p, False)):
                for spec in specs:
                    x = x_n if is_n else x_p
                    while True:
                        stubs, x_next = device_stubs(spec, x, is_n, track)
                        if is_n:
                            clash = any(conflict(p, s) for s in stubs for p in pstubs)
                        else:
                            clash = any(conflict(s, n) for s in stubs for n in nstubs)
                        if not check or not clash:
                            break
                        x = snap(x + 0.05)
                    (n_at if is_n else p_at).append(x)
                    (nstubs if is_n else pstubs).extend(stubs)
                    if is_n:
                        x_n = x_next
                    else:
                        x_p = x_next
        return n_at, p_at, nstubs + pstubs

    def exit_points(stubs):
        x_hi = max(s[0] for s in stubs) + 0.8
        if exit_side > 0:
            return {net: snap(x_hi + 0.65 * i) for i, net in enumerate(exits)}
        return {net: snap(-0.8 - 0.65 * i) for i, net in enumerate(exits)}

    def spans(stubs, exit_x):
        found = {}
        for x, _, _, net in stubs:
            found.setdefault(net, []).append(x)
        for net, x in exit_x.items():
            found.setdefault(net, []).append(x)
        return found

    # one track a net in order of first use, fixed before the pmos row shifts
    middle = (channel_lo + channel_hi) / 2
    _, _, trial = layout_pass(lambda net: middle, False)
    first = {net: min(xs) for net, xs in spans(trial, {}).items()}
    order = sorted(first, key=lambda net: first[net]) + [net for net in exits if net not in first]
    track_y = {net: snap(channel_lo + 0.25 + TRACK_PITCH * i) for i, net in enumerate(order)}
    n_at, p_at, stubs = layout_pass(lambda net: track_y[net], True)
    exit_x = exit_points(stubs)
    top_track = max(track_y.values())
    assert top_track <= channel_hi - 0.25, f"strip channel short by {top_track - channel_hi + 0.25:.2f} um"

    # devices, rail columns and gate bars
    for specs, places, is_n in ((nmos, n_at, True), (pmos, p_at, False)):
        for spec, x in zip(specs, places):
            ng = spec.get("ng", 1)
            height = spec["w"] / ng
            y = base_n if is_n else snap(top_p - height)
            mos = Mos(cell, "nmos" if is_n else "pmos", spec["w"], spec["l"], ng, x, y)
            rail = "vss" if is_n else "vdd"
            for column, net in zip(mos.columns, spec["nets"]):
                if net == rail and is_n:
                    box(cell, "Metal1", column - 0.08, y0 - 0.4, column + 0.08, mos.y1 + 0.1)
                elif net == rail:
                    box(cell, "Metal1", column - 0.08, mos.y2 - 0.1, column + 0.08, y1 + 0.4)
            gate_x = snap(mos.columns[-1] + 0.5)
            if is_n:
                bar, gate_y = (mos.y2 + 0.15, mos.y2 + 0.48), mos.y2 + 0.33
            else:
                bar, gate_y = (mos.y1 - 0.48, mos.y1 - 0.15), mos.y1 - 0.33
            box(cell, "GatPoly", mos.gates[0][0], bar[0], gate_x + 0.15, bar[1])
            contact(cell, gate_x, gate_y)

    # stubs and tracks
    for sx, y_from, y_to, net in stubs:
        level = 2 if y_to > y_from else 3
        via(cell, sx, y_from, 1, level)
        via(cell, sx, y_to, 1, level)
        vwire(cell, METALS[level - 1], sx, y_from, y_to, STUB)
    reach = {net: (min(xs), max(xs)) for net, xs in spans(stubs, exit_x).items()}
    for net, (x1, x2) in reach.items():
        hwire(cell, "Metal1", x1, x2, track_y[net], 0.26)

    # pmos implant, the caller draws the well
    x_lo = min(n_at + p_at)
    x_hi = max(s[0] for s in stubs) + 0.3
    box(cell, "pSD", x_lo - 0.3, top_p - height_p - 0.18, x_hi, top_p + 0.18)
    for net, x in exit_x.items():
        via(cell, x, track_y[net], 1, 3)
    extent = [x_lo - 0.3, x_hi] + [x - 0.3 for x in exit_x.values()] + [x + 0.3 for x in exit_x.values()]
    return dict(track_y=track_y, exit_x=exit_x, x_lo=min(extent), x_hi=max(extent), spans=reach)


def strip_cell(layout, name, y0, y1, stages, exits=(), exit_side=1):
    cell = layout.create_cell(name)
    info = build_strip(cell, y0, y1, stages, exits, exit_side)
    info["cell"] = cell
    return info


def place_strip(top, info, x):
    place(top, info["cell"], x, 0)
    info["dx"] = x
    info["exits"] = {net: (snap(x + ex), info["track_y"][net]) for net, ex in info["exit_x"].items()}


def device_spec(w, l, nets, gate, ng=1):
    return dict(w=w, l=l, nets=nets, gate=gate, ng=ng)


# switch drive, one path

def driver_specs(path, on_n, on_p, off_n, off_p, out_net, mirror=False):
    """nor, nand and the two tapers of one path as stages, the stage driving the out switch at the
    exit end; final stages given as (w, ng)"""
    a, b = f"{path}_on", f"{path}_off"
    inb = f"{path}b"
    nor = ([device_spec(2, 0.13, ["vss", f"{a}_a"], inb), device_spec(1, 0.13, [f"{a}_a", "vss"], "hiz")],
           [device_spec(8, 0.13, ["vdd", f"{path}_x"], "hiz"), device_spec(8, 0.13, [f"{path}_x", f"{a}_a"], inb)])
    nand = ([device_spec(4, 0.13, [f"{path}_y", f"{b}_a"], path), device_spec(4, 0.13, ["vss", f"{path}_y"], "hizb")],
            [device_spec(4.25, 0.13, ["vdd", f"{b}_a"], path), device_spec(2, 0.13, ["vdd", f"{b}_a"], "hizb")])
    stages = []
    paths = [(b, nand, off_n, off_p), (a, nor, on_n, on_p)]
    if paths[0][0] == out_net:
        paths.reverse()
    for net, first, last_n, last_p in paths:
        stages.append(first)
        stages.append(([device_spec(3, 0.13, ["vss", f"{net}_b"], f"{net}_a")],
                       [device_spec(6, 0.13, alternate("vdd", f"{net}_b", 2), f"{net}_a", 2)]))
        stages.append(([device_spec(last_n[0], 0.13, alternate("vss", net, last_n[1]), f"{net}_b", last_n[1])],
                       [device_spec(last_p[0], 0.13, alternate("vdd", net, last_p[1]), f"{net}_b", last_p[1])]))
    return stages[::-1] if mirror else stages


def alternate(first, second, ng):
    return [first if i % 2 == 0 else second for i in range(ng + 1)]


def register_spec(bit):
    return [device_spec(0.5, 0.13, ["vss", f"{bit}b"], bit)], [device_spec(1, 0.13, ["vdd", f"{bit}b"], bit)]


def gate_switch_specs(bit, source, target, held_low):
    """pass gate from the bias line to a dac gate line, and its hold-off device"""
    nmos = [device_spec(1, 0.13, [source, target], bit)]
    pmos = [device_spec(1, 0.13, [source, target], f"{bit}b")]
    if held_low:
        nmos.append(device_spec(1, 0.13, ["vss", target], f"{bit}b"))
    else:
        pmos.append(device_spec(1, 0.13, ["vdd", target], bit))
    return nmos, pmos


# current source arrays
# A unit is a column: long-channel bottom device next to the rail, self-cascode top next to the
# output bus, and a channel of metal2 buses between them for the gate and middle nodes.

PITCH = 3.0
BOTTOM_L, TOP_L = 1.0, 0.5


def dac_column(cell, kind, x0, bottom_w, top_w, channel, rail_y, bus_y, gate_y, mid_y, up):
    """up: bottom device above the channel (pmos); returns the drain column x"""
    ch_lo, ch_hi = channel
    sign = 1 if up else -1
    b_edge, t_edge = (ch_hi, ch_lo) if up else (ch_lo, ch_hi)
    b_y = b_edge if up else snap(b_edge - bottom_w)
    t_y = snap(t_edge - top_w) if up else t_edge
    bottom = Mos(cell, kind, bottom_w, BOTTOM_L, 1, x0, b_y)
    top = Mos(cell, kind, top_w, TOP_L, 1, x0 + 1.38, t_y)
    b_far = bottom.y2 if up else bottom.y1
    t_far = top.y1 if up else top.y2
    source_x, mid_x, drain_x = bottom.columns[0], bottom.columns[1], top.columns[1]
    b_gate = (bottom.gates[0][0] + bottom.gates[0][1]) / 2
    t_gate = (top.gates[0][0] + top.gates[0][1]) / 2

    # rail side of the bottom device
    box(cell, "Metal1", source_x - 0.08, b_far, source_x + 0.08, rail_y)

    # middle node through the channel
    box(cell, "Metal1", mid_x - 0.08, ch_lo - 0.1, mid_x + 0.08, ch_hi + 0.1)
    if gate_y is None:
        # shorted dummy: one metal1 plate ties gates, middle and drain to the rail column
        middle = (ch_lo + ch_hi) / 2
        for mos, edge, y in ((bottom, b_edge, middle + 0.35 * sign), (top, t_edge, middle - 0.35 * sign)):
            gate = mos.gates[0]
            box(cell, "GatPoly", gate[0], edge, gate[1], y)
            contact(cell, (gate[0] + gate[1]) / 2, y)
        box(cell, "Metal1", source_x - 0.08, ch_lo - 0.2, drain_x + 0.08, ch_hi + 0.2)
        return drain_x

    # gates meet their bus
    box(cell, "GatPoly", bottom.gates[0][0], min(b_edge, gate_y), bottom.gates[0][1], max(b_edge, gate_y))
    box(cell, "GatPoly", top.gates[0][0], min(t_edge, gate_y), top.gates[0][1], max(t_edge, gate_y))
    for x in (b_gate, t_gate):
        contact(cell, x, gate_y)
        via(cell, x, gate_y, 1, 2)
    if mid_y is not None:
        via(cell, mid_x, mid_y, 1, 2)

    # drain to its bus
    if bus_y is not None:
        box(cell, "Metal1", drain_x - 0.08, min(t_far, bus_y), drain_x + 0.08, max(t_far, bus_y))
        via(cell, drain_x, bus_y, 1, 2)
    return drain_x


def common_centroid(pairs, singles, ends):
    """column groups from the centre out: singles first (the centre and its neighbours), then pairs
    spread by largest remaining share, then dummies"""
    total = sum(pairs.values())
    left, right = [], []
    centre = singles[0] if len(singles) % 2 else None
    rest = singles[1:] if centre else singles
    for i in range(0, len(rest), 2):
        left.append(rest[i])
        right.append(rest[i + 1])
    taken = {name: 0 for name in pairs}
    for k in range(total):
        name = max(pairs, key=lambda n: (pairs[n] * (k + 1) / total - taken[n], pairs[n]))
        taken[name] += 1
        left.append(name)
        right.append(name)
    left += ["dummy"] * ends
    right += ["dummy"] * ends
    return left[::-1] + ([centre] if centre else []) + right


def main(path):
    layout = new_layout()
    top = layout.create_cell("cp")

    # column plan shared by both arrays, so the pmos and nmos arrays mirror each other
    plan = common_centroid(
        pairs=dict(base=7, bit1=1, bit2=2, bit3=4, bit4=8, trim2=1, trim3=2, tref=2),
        singles=["bit0", "base", "trim0", "trim1", "tref"], ends=1)
    columns = len(plan)

    # tap columns between groups of units keep every pmos within latch-up reach of an n tie
    tap_after = [7, 15, 24, 35, 44, 52]

    def column_x(index):
        return snap(index * PITCH + 2.4 * sum(1 for after in tap_after if index > after))

    array_x2 = snap(column_x(columns - 1) + 2.56)
    centre = array_x2 / 2

    # heights, from the vss rail up
    n_ch = (4.5, 16.5)
    sink_bus, ref_bus_n = 45.2, 43.3
    band = (47.6, 69.6)
    source_bus = 72.2
    p_ch = (103.8, 111.0)
    vdd_rail = 119.1

    # nmos array
    n_gates = ["nbias", "ng0", "ng1", "ng2", "ng3", "ng4", "tg0", "tg1", "tg2", "tg3", "trim_ref"]
    n_mids = ["n_base", "n_bit1", "n_bit2", "n_bit3", "n_bit4", "n_trim2", "n_trim3", "n_tref"]
    n_track = {net: snap(n_ch[0] + 0.6 + 0.6 * i) for i, net in enumerate(n_gates + n_mids)}
    n_groups = dict(base=("nbias", "n_base"), tref=("trim_ref", "n_tref"))
    for i in range(5):
        n_groups[f"bit{i}"] = (f"ng{i}", f"n_bit{i}")
    for i in range(4):
        n_groups[f"trim{i}"] = (f"tg{i}", f"n_trim{i}")
    n_sizes = dict(trim0=(1.62, 12.96), trim1=(3.24, 25.92), trim2=(3.24, 25.92), trim3=(3.24, 25.92),
                   tref=(3.0, 24.0))
    for index, group in enumerate(plan):
        x0 = column_x(index)
        bottom_w, top_w = n_sizes.get(group, (2.73, 21.84))
        if group == "dummy":
            dac_column(top, "nmos", x0, bottom_w, top_w, n_ch, 0.4, None, None, None, False)
            continue
        gate, mid = n_groups[group]
        bus = ref_bus_n if group == "tref" else sink_bus - 0.6
        dac_column(top, "nmos", x0, bottom_w, top_w, n_ch, 0.4, bus, n_track[gate], n_track.get(mid), False)

    # pmos array, trim columns left as dummies
    p_gates = ["pbias", "pg0", "pg1", "pg2", "pg3", "pg4"]
    p_mids = ["p_base", "p_bit1", "p_bit2", "p_bit3", "p_bit4"]
    p_track = {net: snap(p_ch[0] + 0.6 + 0.6 * i) for i, net in enumerate(p_gates + p_mids)}
    p_groups = dict(base=("pbias", "p_base"))
    for i in range(5):
        p_groups[f"bit{i}"] = (f"pg{i}", f"p_bit{i}")
    for index, group in enumerate(plan):
        x0 = column_x(index)
        if group not in p_groups:
            dac_column(top, "pmos", x0, 7.5, 30, p_ch, vdd_rail + 0.5, None, None, None, True)
            continue
        gate, mid = p_groups[group]
        dac_column(top, "pmos", x0, 7.5, 30, p_ch, vdd_rail + 0.5, source_bus + 0.6, p_track[gate], p_track.get(mid), True)

    # drain switches
    # The out switches sit in the middle and the idle switches outside them, with pmos above and
    # nmos below, so each driver reaches its out switch directly and its idle switch across the zone.
    n_y, p_y, strap_y = 50.8, 58.4, 57.6
    out_n = Mos(top, "nmos", 18, 0.13, 3, centre - 0.6 - 1.83, n_y)
    out_p = Mos(top, "pmos", 40, 0.13, 5, centre + 0.6, p_y)
    idle_p = Mos(top, "pmos", 40, 0.13, 5, out_n.x1 - 0.6 - 2.85, p_y)
    idle_n = Mos(top, "nmos", 18, 0.13, 3, out_p.x2 + 0.6, n_y)
    n_gate_y, p_gate_y = snap(n_y + 6.0 + 0.315), snap(p_y - 0.315)
    switches = (
        (out_n, ["out", "sink"] * 2, -1, n_gate_y),
        (idle_n, ["sink", "idle"] * 2, 1, n_gate_y),
        (idle_p, ["idle", "source"] * 3, -1, p_gate_y),
        (out_p, ["source", "out"] * 3, 1, p_gate_y),
    )
    gate_x = {}
    for mos, nets, side, gate_y in switches:
        for x, net in zip(mos.columns, nets):
            if net == "source":
                box(top, "Metal1", x - 0.08, mos.y2 - 0.1, x + 0.08, source_bus - 0.6)
                via(top, x, source_bus - 0.6, 1, 2)
            elif net == "sink":
                box(top, "Metal1", x - 0.08, sink_bus + 0.6, x + 0.08, mos.y1 + 0.1)
                via(top, x, sink_bus + 0.6, 1, 2)
            else:
                box(top, "Metal1", x - 0.08, min(mos.y2, strap_y), x + 0.08, max(mos.y1, strap_y))
                box(top, "Metal1", x - 0.15, strap_y - 0.15, x + 0.15, strap_y + 0.15)
                if net == "idle":
                    via(top, x, strap_y, 1, 2)
        contact_x = snap(mos.columns[0] - 0.5) if side < 0 else snap(mos.columns[-1] + 0.5)
        x1, x2 = min(contact_x - 0.15, mos.gates[0][0]), max(contact_x + 0.15, mos.gates[-1][1])
        box(top, "GatPoly", x1, gate_y - 0.165, x2, gate_y + 0.165)
        contact(top, contact_x, gate_y)
        gate_x[mos] = contact_x

    # out strap on metal1 between the middle pair, idle strap on metal2 over it
    out_columns = [x for mos, nets, _, _ in switches for x, net in zip(mos.columns, nets) if net == "out"]
    idle_columns = [x for mos, nets, _, _ in switches for x, net in zip(mos.columns, nets) if net == "idle"]
    hwire(top, "Metal1", min(out_columns), max(out_columns), strap_y, 0.3)
    hwire(top, "Metal2", min(idle_columns), max(idle_columns), strap_y, 0.3)
    pin(top, "Metal1", "out", centre - 0.15, strap_y - 0.15, centre + 0.15, strap_y + 0.15)
    pin(top, "Metal2", "idle", centre - 0.15, strap_y - 0.15, centre + 0.15, strap_y + 0.15)

    # switch drive, the two paths drawn by the same code
    up = strip_cell(layout, "cp_drive_up", band[0], band[1], driver_specs("up", (5, 1), (20, 4), (5, 1), (20, 4), "up_on"),
                    exits=["hiz", "hizb", "up_off", "up_on"])
    dn = strip_cell(layout, "cp_drive_dn", band[0], band[1], driver_specs("dn", (10, 2), (10, 2), (10, 2), (10, 2), "dn_off", mirror=True),
                    exits=["hiz", "hizb", "dn_on", "dn_off"], exit_side=-1)
    place_strip(top, up, snap(gate_x[idle_p] - 1.8 - up["exit_x"]["up_on"]))
    place_strip(top, dn, snap(gate_x[idle_n] + 1.8 - dn["exit_x"]["dn_off"]))

    # register bits and dac gate switches
    stages = [register_spec("hiz")]
    for i in range(4):
        bit_n, bit_p = register_spec(f"trim{i}")
        switch_n, switch_p = gate_switch_specs(f"trim{i}", "trim_ref", f"tg{i}", True)
        stages.append((bit_n + switch_n, bit_p + switch_p))
    trims = strip_cell(layout, "cp_trim_bits", band[0], band[1], stages,
                       exits=["hiz", "hizb", "trim_ref", "tg0", "tg1", "tg2", "tg3"])
    place_strip(top, trims, snap(up["dx"] + up["x_lo"] - 2.0 - trims["x_hi"]))
    stages, exits = [], ["pbias", "nbias"]
    for i in range(5):
        bit_n, bit_p = register_spec(f"icp{i}")
        p_n, p_p = gate_switch_specs(f"icp{i}", "pbias", f"pg{i}", False)
        n_n, n_p = gate_switch_specs(f"icp{i}", "nbias", f"ng{i}", True)
        stages.append((bit_n + p_n + n_n, bit_p + p_p + n_p))
        exits += [f"pg{i}", f"ng{i}"]
    codes = strip_cell(layout, "cp_code_bits", band[0], band[1], stages, exits=exits)
    place_strip(top, codes, snap(dn["dx"] + dn["x_hi"] + 2.0 - codes["x_lo"]))
    assert trims["dx"] + trims["x_lo"] > 0.5, "trim bits run past the array"

    # trim reference, a tenth of the source dac, beside the pmos array
    strips_x2 = codes["dx"] + codes["x_hi"]
    ref_x = snap(max(array_x2, strips_x2) + 3.2)
    ref_bus_p = 54.9
    reference = [("pbias", 11.25, 45)] + [(f"pg{i}", 0.75 * 2 ** i, 3 * 2 ** i) for i in range(5)]
    for index, (gate, bottom_w, top_w) in enumerate(reference):
        dac_column(top, "pmos", ref_x + index * PITCH, bottom_w, top_w, p_ch, vdd_rail + 5.0, ref_bus_p,
                   p_track[gate], None, True)
    ref_x2 = snap(ref_x + (len(reference) - 1) * PITCH + 2.56)

    # channel buses
    bus_x1 = -0.5
    for net, y in n_track.items():
        x2 = ref_x + 1.0 if net == "trim_ref" else strips_x2 + 0.5
        hwire(top, "Metal2", bus_x1, x2, y, 0.3)
    for net, y in p_track.items():
        x2 = ref_x2 + 0.5 if net in p_gates else strips_x2 + 0.5
        hwire(top, "Metal2", bus_x1, x2, y, 0.3)
    box(top, "Metal2", -0.5, sink_bus - 1.0, array_x2 + 0.5, sink_bus + 1.0)
    box(top, "Metal2", -0.5, ref_bus_n - 0.3, ref_x + 1.0, ref_bus_n + 0.3)
    box(top, "Metal2", -0.5, source_bus - 1.0, array_x2 + 0.5, source_bus + 1.0)
    box(top, "Metal2", ref_x - 0.5, ref_bus_p - 0.3, ref_x2 + 0.5, ref_bus_p + 0.3)

    # trim_ref joins the nmos diode and its channel bus on metal3
    join_x = ref_x + 0.5
    vwire(top, "Metal3", join_x, n_track["trim_ref"], ref_bus_p, 0.3)
    for y in (n_track["trim_ref"], ref_bus_n, ref_bus_p):
        via(top, join_x, y, 2, 3)

    # taps: rails, rows beside the middle band and columns at the array ends
    tap(top, "ptap1", -2.0, 0.0, array_x2 + 4.0, 0.78)
    tap(top, "ntap1", -2.2, vdd_rail, array_x2 + 4.4, 1.0)
    box(top, "Metal1", -2.0, 0.0, array_x2 + 2.0, 0.8)
    box(top, "Metal1", -2.2, vdd_rail, array_x2 + 2.2, vdd_rail + 1.0)
    for x in (-2.0, array_x2 + 1.0):
        tap(top, "ptap1", x, 1.2, 0.78, 45.2)
        box(top, "Metal1", x, 0.0, x + 0.78, band[0])
    for x in (-2.2, ref_x - 2.2):
        tap(top, "ntap1", x, 56.0 if x > 0 else 72.6, 1.0, 117.1 - (56.0 if x > 0 else 72.6))
        box(top, "Metal1", x, 56.0 if x > 0 else band[1], x + 1.0, vdd_rail + 1.0)
    for after in tap_after:
        x = snap(column_x(after) + 3.48)
        tap(top, "ptap1", x, 1.2, 0.78, 45.2)
        box(top, "Metal1", x, 0.0, x + 0.78, band[0])
        tap(top, "ntap1", x, 72.6, 1.0, 44.5)
        box(top, "Metal1", x, band[1], x + 1.0, vdd_rail + 1.0)
    gap_lo, gap_hi = snap(centre - 7.5), snap(centre + 7.5)
    for x1, x2 in ((-0.9, gap_lo), (gap_hi, ref_x - 4.5)):
        tap(top, "ptap1", x1, band[0] - 0.8, x2 - x1, 0.78)
        tap(top, "ntap1", x1, band[1], x2 - x1, 1.0)
        box(top, "Metal1", x1 - (1.2 if x1 < 0 else 0), band[0] - 0.8, x2, band[0])
        box(top, "Metal1", x1, band[1], x2 + (1.0 if x1 > 0 else 0), band[1] + 1.0)
    box(top, "Metal1", -2.2, band[1], -0.9, band[1] + 1.0)

    # reference column taps and its own rail
    tap(top, "ntap1", ref_x - 0.5, vdd_rail + 4.5, ref_x2 - ref_x + 3.0, 1.0)
    tap(top, "ntap1", ref_x2 + 1.0, 56.0, 1.0, vdd_rail + 2.5 - 56.0)
    box(top, "Metal1", ref_x2 + 1.0, 56.0, ref_x2 + 2.0, vdd_rail + 5.5)
    box(top, "Metal1", ref_x - 0.5, vdd_rail + 4.5, ref_x2 + 2.5, vdd_rail + 5.5)
    box(top, "Metal1", array_x2 + 0.8, vdd_rail, ref_x + 0.1, vdd_rail + 5.5)

    # wells and pmos implant
    box(top, "NWell", -2.6, 57.6, ref_x - 2.0, vdd_rail + 1.24)
    box(top, "NWell", ref_x - 2.5, 54.0, ref_x2 + 2.3, vdd_rail + 5.74)
    firsts = [0] + [after + 1 for after in tap_after]
    lasts = tap_after + [columns - 1]
    for first, last in zip(firsts, lasts):
        box(top, "pSD", column_x(first) - 0.18, p_ch[0] - 30.0 - 0.18, column_x(last) + 2.74, p_ch[1] + 7.5 + 0.18)
    box(top, "pSD", ref_x - 0.18, p_ch[0] - 48.0 - 0.18, ref_x2 + 0.18, p_ch[1] + 12.0 + 0.18)

    # strip exits to the array buses
    for net, (x, y) in list(codes["exits"].items()) + list(trims["exits"].items()):
        if net in p_track:
            vwire(top, "Metal3", x, y, p_track[net], 0.3)
            via(top, x, p_track[net], 2, 3)
        elif net in n_track:
            vwire(top, "Metal3", x, y, n_track[net], 0.3)
            via(top, x, n_track[net], 2, 3)

    # hiz and hizb on metal4 under the switch zone, up_off and dn_on cross it to the idle switches
    trunks = dict(hiz=48.3, hizb=48.9)
    for net, y in trunks.items():
        points = [strip["exits"][net] for strip in (trims, up, dn)]
        for x, track in points:
            vwire(top, "Metal3", x, track, y, 0.3)
            via(top, x, y, 3, 4)
        hwire(top, "Metal4", min(x for x, _ in points), max(x for x, _ in points), y, 0.3)
    crossings = (("up_on", up, gate_x[out_n], n_gate_y, None),
                 ("dn_off", dn, gate_x[out_p], p_gate_y, None),
                 ("up_off", up, gate_x[idle_n], n_gate_y, (49.5, gate_x[idle_n] + 0.9)),
                 ("dn_on", dn, gate_x[idle_p], p_gate_y, (67.5, gate_x[idle_p] - 0.9)))
    for net, strip, gate_x, gate_y, cross in crossings:
        x, track = strip["exits"][net]
        if cross is None:
            vwire(top, "Metal3", x, track, gate_y, 0.3)
            via(top, x, gate_y, 1, 3)
            hwire(top, "Metal1", x, gate_x, gate_y, 0.26)
            continue
        y, landing = cross
        vwire(top, "Metal3", x, track, y, 0.3)
        via(top, x, y, 3, 4)
        hwire(top, "Metal4", x, landing, y, 0.3)
        via(top, landing, y, 3, 4)
        vwire(top, "Metal3", landing, y, gate_y, 0.3)
        via(top, landing, gate_y, 1, 3)
        hwire(top, "Metal1", landing, gate_x, gate_y, 0.26)

    # idle node: series rppd and the cap_cmim beside the arrays
    rp_x, rp_y = -10.0, snap(strap_y - 3.28)
    place(top, device(layout, "rppd", w="4u", l="3u"), rp_x, rp_y)
    cap_x, cap_y = -52.0, snap(strap_y - 19.0)
    place(top, device(layout, "cmim", w="38u", l="66u"), cap_x, cap_y)
    tv_x, tv_y = rp_x + 2.0, snap(rp_y - 0.28)
    via(top, tv_x, tv_y, 1, 5)
    box(top, "Metal5", tv_x - 0.4, tv_y - 0.4, tv_x + 0.4, tv_y + 0.4)
    box(top, "TopVia1", tv_x - 0.21, tv_y - 0.21, tv_x + 0.21, tv_y + 0.21)
    box(top, "TopMetal1", cap_x + 37.5, tv_y - 0.9, tv_x + 1.0, tv_y + 0.9)
    via(top, tv_x, strap_y, 1, 4)
    hwire(top, "Metal4", tv_x, idle_p.columns[0], strap_y, 0.3)
    via(top, idle_p.columns[0], strap_y, 2, 4)
    plate_x = cap_x + 38.6 + 1.0
    box(top, "Metal5", cap_x + 38.0, cap_y + 0.4, plate_x + 0.4, cap_y + 1.4)
    via(top, plate_x, cap_y + 0.9, 1, 5)
    hwire(top, "Metal1", plate_x, -1.5, cap_y + 0.9, 0.4)

    # direct idle cap under the series one, its top plate reaching the idle strap on topmetal1
    direct_y = cap_y - 20.6
    place(top, device(layout, "cmim", w="38u", l="17.5u"), cap_x, direct_y)
    box(top, "Metal5", cap_x + 38.0, direct_y + 0.4, plate_x + 0.4, direct_y + 1.4)
    via(top, plate_x, direct_y + 0.9, 1, 5)
    hwire(top, "Metal1", plate_x, -1.5, direct_y + 0.9, 0.4)
    riser_x, branch_y = -4.0, snap(direct_y + 8.75)
    hwire(top, "TopMetal1", cap_x + 37.5, riser_x, branch_y, 1.8)
    vwire(top, "TopMetal1", riser_x, branch_y, strap_y, 1.8)
    box(top, "TopVia1", riser_x - 0.21, strap_y - 0.21, riser_x + 0.21, strap_y + 0.21)
    box(top, "Metal5", riser_x - 0.4, strap_y - 0.4, riser_x + 0.4, strap_y + 0.4)
    via(top, riser_x, strap_y, 4, 5)

    # ports
    pin(top, "Metal1", "vdd", 0.0, vdd_rail, 1.0, vdd_rail + 1.0)
    pin(top, "Metal1", "vss", 0.0, 0.0, 1.0, 0.8)
    pin(top, "Metal2", "pbias", ref_x2, p_track["pbias"] - 0.15, ref_x2 + 0.5, p_track["pbias"] + 0.15)
    pin(top, "Metal2", "nbias", -0.5, n_track["nbias"] - 0.15, 0.0, n_track["nbias"] + 0.15)
    for strip, nets in ((up, ["up", "upb"]), (dn, ["dn", "dnb"]), (trims, ["hiz", "trim0", "trim1", "trim2", "trim3"]),
                        (codes, ["icp0", "icp1", "icp2", "icp3", "icp4"])):
        for net in nets:
            x = strip["dx"] + strip["spans"][net][0]
            y = strip["track_y"][net]
            pin(top, "Metal1", net, x - 0.13, y - 0.13, x + 0.13, y + 0.13)

    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
