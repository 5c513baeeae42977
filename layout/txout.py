#!/usr/bin/env python3
# Output stage layout
import argparse
import math
import os

import klayout.db as db

GRID = 0.005

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "rpm": (86, 20), "polyres": (66, 13),
    "li.label": (67, 5), "met1.label": (68, 5), "met2.label": (69, 5), "met3.label": (70, 5),
    "met1.pin": (68, 16), "met2.pin": (69, 16), "met3.pin": (70, 16),
}

# Routing pitches
TRACK = 0.26          # met1 track width, holds an mcon or a via with their enclosures
TRACK_PITCH = 0.56
COLUMN = 0.32         # met2 column width, holds a via2
COLUMN_PITCH = 0.56
WIRE3 = 0.36          # met3 wire width, holds a via2
WIRE3_PITCH = 0.72
SD = 0.36             # source or drain length between gates, one licon with 0.095 to each gate


def snap(value):
    return round(value / GRID) * GRID


class Cell:
    def __init__(self, layout, name):
        self.layout, self.cell, self.name = layout, layout.create_cell(name), name

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        left, right = sorted((snap(x1), snap(x2)))
        bottom, top = sorted((snap(y1), snap(y2)))
        self.cell.shapes(index).insert(db.DBox(left, bottom, right, top))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        index = self.layout.layer(*LAYERS[layer + ".label"])
        self.cell.shapes(index).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))
        index = self.layout.layer(*LAYERS[layer + ".pin"])
        self.cell.shapes(index).insert(db.DBox(snap(x) - 0.07, snap(y) - 0.07, snap(x) + 0.07, snap(y) + 0.07))

    def place(self, child, x, y, mirror=False):
        trans = db.DCplxTrans(1, 0, mirror, db.DVector(snap(x), snap(y)))
        self.cell.insert(db.DCellInstArray(child.cell.cell_index(), trans))


def contacts_along(start, stop, size, space, edge):
    """Centres of a row of cuts between start and stop, each edge kept from the ends."""
    length = stop - start - 2 * edge
    count = max(1, int(math.floor((length - size) / (size + space) + 1e-9)) + 1)
    span = count * size + (count - 1) * space
    first = snap(start + (stop - start - span) / 2 + size / 2)
    return [first + i * (size + space) for i in range(count)]


def via1(cell, x, y):
    cell.square("via", x, y, 0.15)


def via2(cell, x, y):
    cell.square("via2", x, y, 0.2)
    cell.box("met2", x - COLUMN / 2, y - 0.185, x + COLUMN / 2, y + 0.185)
    cell.box("met3", x - 0.18, y - 0.18, x + 0.18, y + 0.18)


class Row:
    """Vertical gate fingers on diffusions side by side, gate tracks on one side, source-drain
    tracks on the other, each listed from the diffusion out (None leaves a slot empty).
    lvt is True or the indices of the low-Vt bands."""

    gap_sd, gap_gate, space = 0.4, 0.55, 0.65

    def __init__(self, kind, bands, gate_tracks, sd_tracks, gate_up, lvt=False, width=None, rails=()):
        self.kind, self.bands, self.gate_tracks, self.sd_tracks = kind, bands, gate_tracks, sd_tracks
        self.gate_up, self.lvt, self.rails = gate_up, lvt, set(rails)
        self.width = width if width is not None else max(band[1] for band in bands)
        self.length = sum(len(band[2]) * snap(band[0] + SD) + SD for band in bands) + self.space * (len(bands) - 1)

    def height(self):
        return (len(self.sd_tracks) * TRACK_PITCH + self.gap_sd + self.width + self.gap_gate
                + len(self.gate_tracks) * TRACK_PITCH)

    def draw(self, cell, x0, y0):
        """Draw with the row's lowest edge at y0; returns the track centres by net."""
        sign = 1 if self.gate_up else -1
        base = (y0 + len(self.sd_tracks) * TRACK_PITCH + self.gap_sd if self.gate_up
                else y0 + len(self.gate_tracks) * TRACK_PITCH + self.gap_gate + self.width)
        far = base + sign * self.width
        gate_y = {net: far + sign * (self.gap_gate + (i + 0.5) * TRACK_PITCH)
                  for i, net in enumerate(self.gate_tracks) if net is not None}
        sd_y = {net: base - sign * (self.gap_sd + (i + 0.5) * TRACK_PITCH)
                for i, net in enumerate(self.sd_tracks) if net is not None}
        self.reach = {}
        x = x0
        for index, (length, width, gates, nets) in enumerate(self.bands):
            assert len(nets) == len(gates) + 1
            width = snap(width)
            pitch = snap(length + SD)
            x_end = x + len(gates) * pitch + SD
            bottom, top = (base, base + width) if self.gate_up else (base - width, base)

            # Diffusion and implants
            cell.box("diff", x, bottom, x_end, top)
            cell.box("psdm" if self.kind == "p" else "nsdm", x - 0.125, bottom - 0.125, x_end + 0.125, top + 0.125)
            if self.lvt is True or index in (self.lvt or ()):
                cell.box("lvtn", x - 0.18, bottom - 0.18, x_end + 0.18, top + 0.18)

            # Source and drain strips
            cuts = contacts_along(bottom, top, 0.17, 0.17, 0.06)
            for j, net in enumerate(nets):
                xc = x + j * pitch + SD / 2
                for yc in cuts:
                    cell.square("licon", xc, yc, 0.17)
                yt = sd_y[net]
                low, high = min(cuts[0] - 0.165, yt - 0.085), max(cuts[-1] + 0.165, yt + 0.085)
                cell.box("li", xc - 0.085, low, xc + 0.085, high)
                if net not in self.rails:
                    cell.square("mcon", xc, yt, 0.17)
                self.reach.setdefault(("s", net), []).append(xc)

            # Gate fingers and their heads
            for i, net in enumerate(gates):
                xl = x + SD + i * pitch
                xc = xl + length / 2
                yt = gate_y[net]
                head = max(length, 0.27)
                low, high = (bottom - 0.13, yt + 0.165) if self.gate_up else (yt - 0.165, top + 0.13)
                cell.box("poly", xl, low, xl + length, high)
                cell.box("poly", xc - head / 2, yt - 0.165, xc + head / 2, yt + 0.165)
                cell.square("licon", xc, yt, 0.17)
                cell.box("li", xc - 0.085, yt - 0.175, xc + 0.085, yt + 0.175)
                cell.square("mcon", xc, yt, 0.17)
                self.reach.setdefault(("g", net), []).append(xc)
            if gates:
                ys = [gate_y[net] for net in gates]
                cell.box("npc", x - 0.1, min(ys) - 0.27, x_end + 0.1, max(ys) + 0.27)
            x = x_end + self.space

        return {**{("g", net): y for net, y in gate_y.items()}, **{("s", net): y for net, y in sd_y.items()}}


def fingers(width, most):
    count = max(1, int(math.ceil(width / most - 1e-9)))
    return count, snap(width / count)


def alternate(count, first, second, gate):
    return [gate] * count, [first if i % 2 == 0 else second for i in range(count + 1)]


def series(count, outer, inner, middle, gate_outer, gate_inner):
    """Fingers of two stacked devices, from the outer net to the inner one and back."""
    gates, nets = [], [outer]
    for i in range(count):
        gates += [gate_outer, gate_inner] if i % 2 == 0 else [gate_inner, gate_outer]
        nets += [middle, inner if i % 2 == 0 else outer]
    return gates, nets


def tap_row(cell, kind, x1, x2, y, rail_width=0.48):
    """A row of substrate or well ties under a supply rail centred at y, kept off the ends."""
    track(cell, x1, x2, y, rail_width)
    cell.box("nsdm" if kind == "n" else "psdm", x1, y - 0.295, x2, y + 0.295)
    x1, x2 = x1 + 0.2, x2 - 0.2
    cell.box("tap", x1, y - 0.17, x2, y + 0.17)
    cell.box("li", x1, y - 0.17, x2, y + 0.17)
    for xc in contacts_along(x1, x2, 0.17, 0.17, 0.12):
        cell.square("licon", xc, y, 0.17)
    for xc in contacts_along(x1, x2, 0.17, 0.19, 0.1):
        cell.square("mcon", xc, y, 0.17)


# Logic gates
# Every gate has the same height, three track slots on each side of each row and
# its rails at the edges, so gates abut in one row.
N_MOST = 2.0
P_MOST = 3.0
RAIL = 0.48


def gate_rows(kind, wn, wp):
    """Bands and tracks of one gate, and its pin columns."""
    count, w = fingers(wn, N_MOST)
    most, v = fingers(wp, P_MOST)
    if kind == "tg":
        return ([(0.15, w) + alternate(count, "a", "b", "c")], [(0.15, v) + alternate(most, "a", "b", "cb")],
                ["c"], ["cb"], ["a", "b", "vss"], ["a", "b", "vdd"], ["a", "c", "cb", "b"])
    if kind == "inv":
        return ([(0.15, w) + alternate(count, "vss", "y", "a")], [(0.15, v) + alternate(most, "vdd", "y", "a")],
                ["a"], ["a"], ["y", None, "vss"], ["y", None, "vdd"], ["a", "y"])
    if kind == "tinv":
        return ([(0.15, w) + series(count, "vss", "y", "n1", "a", "en")],
                [(0.15, v) + series(most, "vdd", "y", "p1", "a", "en_b")],
                ["a", "en"], ["a", "en_b"], ["n1", "y", "vss"], ["p1", "y", "vdd"], ["a", "en", "en_b", "y"])
    if kind == "nand2":
        return ([(0.15, w) + series(count, "y", "vss", "n1", "a", "b")],
                [(0.15, v, ["a", "b"] * most, ["vdd"] + ["y", "vdd"] * most)],
                ["a", "b"], ["a", "b"], ["n1", "y", "vss"], ["y", None, "vdd"], ["a", "b", "y"])
    if kind == "aoi21":
        return ([(0.15, w) + series(count, "y", "vss", "n1", "a", "b"), (0.15, 0.42, ["c"], ["y", "vss"])],
                [(0.15, v, ["a", "b"] * most + ["c", "c"] * most, ["p1"] + ["vdd", "p1"] * most + ["y", "p1"] * most)],
                ["a", "b", "c"], ["a", "b", "c"], ["n1", "y", "vss"], ["p1", "y", "vdd"], ["a", "b", "c", "y"])
    raise ValueError(kind)


def gate_cell(layout, name, kind, wn, wp):
    """One logic gate with vss at the bottom, vdd at the top and met2 pin columns."""
    n_bands, p_bands, n_gates, p_gates, n_sd, p_sd, columns = gate_rows(kind, wn, wp)
    cell = Cell(layout, name)
    n = Row("n", n_bands, n_gates + [None] * (3 - len(n_gates)), n_sd, True, width=N_MOST, rails=["vss"])
    p = Row("p", p_bands, p_gates + [None] * (3 - len(p_gates)), p_sd, False, width=P_MOST, rails=["vdd"])
    x0 = 0.45

    # Put the rails on the outermost source-drain slots
    y_n = -0.5 * TRACK_PITCH
    y_p = y_n + n.height() + 0.3
    tracks, reach = {}, {}
    for side, row, y0 in (("n", n, y_n), ("p", p, y_p)):
        tracks.update({(side,) + key: y for key, y in row.draw(cell, x0, y0).items()})
        reach.update({(side,) + key: xs for key, xs in row.reach.items()})
    top = y_p + p.height() - 0.5 * TRACK_PITCH
    # Pin columns run over the devices
    width = snap(x0 + max(n.length, p.length, len(columns) * COLUMN_PITCH) + 0.45)

    # Rails with their ties, and the inner tracks kept off the cell edges
    tap_row(cell, "p", 0.0, width, 0.0)
    tap_row(cell, "n", 0.0, width, top)
    column_x = {net: x0 - 0.05 + (k + 0.5) * COLUMN_PITCH for k, net in enumerate(columns)}
    for key, y in tracks.items():
        if key[2] not in ("vss", "vdd"):
            xs = reach[key] + ([column_x[key[2]]] if key[2] in column_x else [])
            track(cell, min(xs) - 0.2, max(xs) + 0.2, y)
    cell.nwell = (y_p - 0.1, top + 0.5)
    cell.box("nwell", 0.0, cell.nwell[0], width, cell.nwell[1])

    # Pin columns only as long as their vias; the level above extends them to its wires
    cell.pins, cell.spans, cell.height, cell.width = column_x, {}, top, width
    for net, x in column_x.items():
        vias = [y for key, y in tracks.items() if key[2] == net]
        column(cell, x, min(vias), max(vias), vias)
        cell.spans[net] = (min(vias) - 0.13, max(vias) + 0.13)
    return cell


def track(cell, x1, x2, y, width=TRACK):
    cell.box("met1", x1, y - width / 2, x2, y + width / 2)


def column(cell, x, y1, y2, vias=()):
    cell.box("met2", x - COLUMN / 2, min(y1, y2) - 0.13, x + COLUMN / 2, max(y1, y2) + 0.13)
    for y in vias:
        via1(cell, x, y)


def resistor(cell, xc, y0, width=1.0, body=3.3, head=2.08):
    """A vertical poly resistor from y0 up, its implants left to the caller; returns its head boxes."""
    top, half = y0 + 2 * head + body, width / 2
    cell.box("poly", xc - half, y0, xc + half, top)
    cell.box("polyres", xc - half, y0 + head, xc + half, y0 + head + body)
    heads = []
    for low, high in ((y0, y0 + head), (top - head, top)):
        # slot contacts start at the body's edge and stop 0.08 short of the poly's end
        cut = (low + 0.08, high) if low == y0 else (low, high - 0.08)
        cell.box("licon", xc - 0.095, cut[0], xc + 0.095, cut[1])
        cell.box("li", xc - half, cut[0] - 0.08, xc + half, cut[1] + 0.08)
        for yc in contacts_along(low, high, 0.17, 0.19, 0.06):
            for xm in (xc - 0.2, xc + 0.2):
                cell.square("mcon", xm, yc, 0.17)
        box = (xc - half + 0.05, low + 0.02, xc + half - 0.05, high - 0.02)
        cell.box("met1", *box)
        heads.append(box)
    return heads


# Unit pair
# One unit from its pull-down control fingers at the bottom, through both ballasts at
# the pad strap, to its pull-up control fingers at vddq. Code lines, rails and the pad
# strap run to both cell edges. The branch nets stop short of them and are bridged
# between the units of one branch, so that a unit abuts any other.
UNIT_PITCH = 10.0
BAND_X = 0.45
ROW_GAP = 0.3
EDGE = 0.15
BRANCH_NETS = ("dn1", "dn2", "up1", "up2", "pug", "pdg")
COLUMN_X = {"vss": 0.5, "dn1": 1.06, "up1": 1.62, "pug": 2.74, "pdg": 3.86, "dn2": 6.0, "up2": 8.0}
RESISTOR_X = (6.0, 8.0)

# Pull-down control rows in pairs around a vss rail: 16, 8, 5, 4, 2 and 1 fingers
N_PAIRS = [(["gn4"] * 6, ["gn4"] * 6), (["gn4"] * 4 + ["gn1"] * 2, ["gn3"] * 6),
           (["gn3"] * 2 + ["gn2"] * 4, ["vctln"] * 5 + ["gn0"])]


def control(gates, kind):
    rail, inner = ("vddq", "up1") if kind == "p" else ("vss", "dn1")
    return gates, [rail if i % 2 == 0 else inner for i in range(len(gates) + 1)]


def unit_cell(layout):
    cell, tracks = Cell(layout, "txout_unit"), []

    def put(row, y0):
        for (side, net), y in row.draw(cell, BAND_X, y0).items():
            if not (side == "s" and net in row.rails):
                tracks.append((net, y))

    def pair(lower, upper, kind, y0):
        """Two rows facing one supply rail with its ties; returns the rail."""
        put(lower, y0)
        rail = y0 + lower.height() - 0.5 * TRACK_PITCH
        tap_row(cell, kind, 0.0, UNIT_PITCH, rail)
        put(upper, rail - 0.5 * TRACK_PITCH)
        return rail

    # Place the pull-down control pairs with their substrate ties
    y, rails = EDGE, []
    for low, high in N_PAIRS:
        rows = [Row("n", [(1.0, 0.5) + control(gates, "n")], list(dict.fromkeys(gates)), ["dn1", "vss"],
                    up, lvt=True, rails=["vss"]) for gates, up in ((low, False), (high, True))]
        rails.append(pair(rows[0], rows[1], "p", y))
        y = rails[-1] - 0.5 * TRACK_PITCH + rows[1].height() + ROW_GAP

    # Place the pull-down switch
    switch = Row("n", [(0.15, 2.0) + alternate(4, "dn1", "dn2", "pdg")], ["pdg"], ["dn2", "dn1"], False)
    put(switch, y)
    y += switch.height() + ROW_GAP

    # Add both ballasts side by side, their pad heads on one strap
    y_res = y + 0.2
    heads_n = resistor(cell, RESISTOR_X[0], y_res, body=3.45)
    heads_p = resistor(cell, RESISTOR_X[1], y_res, body=3.3)
    top_res = y_res + 2 * 2.08 + 3.45
    for layer, margin_x, margin_y in (("rpm", 0.79, 0.2), ("psdm", 0.61, 0.11), ("npc", 0.595, 0.095)):
        cell.box(layer, RESISTOR_X[0] - margin_x, y_res - margin_y, RESISTOR_X[1] + margin_x, top_res + margin_y)
    cell.box("met1", 0.0, heads_n[0][1], UNIT_PITCH, heads_n[0][3])
    cell.pad, cell.pad_width = (heads_n[0][1] + heads_n[0][3]) / 2, heads_n[0][3] - heads_n[0][1]
    heads = [("dn2", (heads_n[1][1] + heads_n[1][3]) / 2), ("up2", (heads_p[1][1] + heads_p[1][3]) / 2)]

    # Place the pull-up switch and control fingers around the well tie
    y = top_res + 0.7
    lower = Row("p", [(0.15, 4.0) + alternate(4, "up2", "up1", "pug"), (0.35, 1.15) + control(["gp3"] * 8, "p")],
                ["pug", "gp3"], ["up2", "up1", "vddq"], False, lvt=(1,), rails=["vddq"])
    upper = Row("p", [(0.35, 1.15) + control(["vctlp"] * 4 + ["gp2"] * 4 + ["gp1"] * 2 + ["gp0"], "p")],
                ["vctlp", "gp2", "gp1", "gp0"], ["up1", "vddq"], True, lvt=True, rails=["vddq"])
    rail_p = pair(lower, upper, "n", y)
    top = rail_p - 0.5 * TRACK_PITCH + upper.height() + EDGE
    cell.box("nwell", 0.0, y - 0.1, UNIT_PITCH, top)

    # Draw the tracks, the branch nets short of the edges
    for net, y_track in tracks:
        edge = EDGE if net in BRANCH_NETS else 0.0
        track(cell, edge, UNIT_PITCH - edge, y_track)

    # Join each net's rows with a column over its own section only
    column(cell, COLUMN_X["vss"], min(rails), max(rails), rails)
    cell.reach = {net: [y_track for name, y_track in tracks + heads if name == net] for net in BRANCH_NETS}
    for net, vias in cell.reach.items():
        if len(vias) > 1:
            column(cell, COLUMN_X[net], min(vias), max(vias), vias)
    cell.tracks = [(net, y_track) for net, y_track in tracks if net in BRANCH_NETS]
    cell.globals = sorted({(net, y_track) for net, y_track in tracks if net not in BRANCH_NETS})
    cell.well, cell.height = (y - 0.1, top), top
    cell.rails = [("vss", r) for r in rails] + [("vddq", rail_p)]
    return cell


# Logic
# The clock gate and retimers stand where the streams enter, then the five branches.
# Each gate is (name, kind, wn, wp, pins); a net named after a branch ("b8.d") is local.
def retimer(name, d, y, flop):
    m, mb = name + ".m", name + ".mb"
    gates = [(name + ".xin", "tinv", 1 if flop else 2, 2 if flop else 4,
              {"a": d, "y": m, "en": "ckb_g", "en_b": "ck_g"})]
    if flop:
        s, q = name + ".s", name + ".q"
        gates += [(name + ".xmaster", "inv", 0.84, 1.68, {"a": m, "y": mb}),
                  (name + ".xmhold", "tinv", 0.42, 0.84, {"a": mb, "y": m, "en": "ck_g", "en_b": "ckb_g"}),
                  (name + ".xpass", "tinv", 4, 8, {"a": m, "y": s, "en": "ck_g", "en_b": "ckb_g"}),
                  (name + ".xslave", "inv", 0.42, 0.84, {"a": s, "y": q}),
                  (name + ".xshold", "tinv", 0.42, 0.84, {"a": q, "y": s, "en": "ckb_g", "en_b": "ck_g"}),
                  (name + ".xout", "inv", 12, 24, {"a": s, "y": y})]
    else:
        gates += [(name + ".xinv", "inv", 3, 6, {"a": m, "y": mb}),
                  (name + ".xhold", "tinv", 0.42, 0.84, {"a": mb, "y": m, "en": "ck_g", "en_b": "ckb_g"}),
                  (name + ".xout", "inv", 12, 24, {"a": mb, "y": y})]
    return gates


CLOCK_GATE = [
    ("xenl.xin", "tg", 0.42, 0.42, {"a": "oe_t", "b": "xenl.m", "c": "ckb", "cb": "ck"}),
    ("xenl.xinv", "inv", 0.42, 0.84, {"a": "xenl.m", "y": "xenl.mb"}),
    ("xenl.xhold", "tinv", 0.42, 0.84, {"a": "xenl.mb", "y": "xenl.m", "en": "ck", "en_b": "ckb"}),
    ("xenl.xout", "inv", 1, 2, {"a": "xenl.mb", "y": "en_l"}),
    ("xgck", "nand2", 8.5, 9.5, {"a": "ck", "b": "en_l", "y": "ck_n"}),
    ("xbck", "inv", 13.5, 24, {"a": "ck_n", "y": "ck_g"}),
    ("xick", "inv", 5.75, 15.5, {"a": "ckb", "y": "ck_i"}),
    ("xbckb", "nand2", 25, 33, {"a": "ck_i", "b": "en_l", "y": "ckb_g"}),
]


def branch_gates(name, units, tap, tap_b):
    """Mux and predriver of one branch, sized as the schematic's parameters."""
    front, last = (max(units, 8) + 4) / 33, (units + 4) / 33
    wn, wp = 8 * front, 24 * front
    a_e, a_o, d, pu1, pu2, pug, pd1, pd2, pdg = (name + "." + net for net in
                                                 ("a_e", "a_o", "d", "pu1", "pu2", "pug", "pd1", "pd2", "pdg"))
    mux = [(name + ".xse", "tinv", wn, wp, {"a": "ev_r", "y": a_e, "en": tap_b, "en_b": tap}),
           (name + ".xsep", "tinv", wn, wp, {"a": "evp_r", "y": a_e, "en": tap, "en_b": tap_b}),
           (name + ".xte", "tg", wn, 2.5 * wn, {"a": a_e, "b": d, "c": "ck_g", "cb": "ckb_g"}),
           (name + ".xto", "tg", wn, 2.5 * wn, {"a": a_o, "b": d, "c": "ckb_g", "cb": "ck_g"}),
           (name + ".xso", "tinv", wn, wp, {"a": "od_r", "y": a_o, "en": tap_b, "en_b": tap}),
           (name + ".xsop", "tinv", wn, wp, {"a": "odp_r", "y": a_o, "en": tap, "en_b": tap_b})]
    pull_up = [(name + ".xpu1", "nand2", 4.8 * front, 5.32 * front, {"a": d, "b": "oe_t", "y": pu1}),
               (name + ".xpu2", "inv", 10.08 * front, 19.2 * front, {"a": pu1, "y": pu2}),
               (name + ".xpu3", "inv", max(0.42, 32 * last), max(0.84, 97.04 * last), {"a": pu2, "y": pug})]
    pull_down = [(name + ".xpd1", "aoi21", 5.42 * front, 10 * front, {"a": d, "b": "oe_t", "c": "hz", "y": pd1}),
                 (name + ".xpd2", "inv", 8 * front, 14.48 * front, {"a": pd1, "y": pd2}),
                 (name + ".xpd3", "inv", max(0.42, 17.36 * last), max(0.84, 64 * last), {"a": pd2, "y": pdg})]
    return mux, pull_up, pull_down


# Branches with their unit counts and tap pins, and the logic row of each tap branch
BRANCHES = [("b33", 33, "vss", "vdd"), ("b8", 8, "tap3_t", "tap3_b"), ("b4", 4, "tap2_t", "tap2_b"),
            ("b2", 2, "tap1_t", "tap1_b"), ("b1", 1, "tap0_t", "tap0_b")]
TAP_SIDE = {"b8": "upper", "b2": "upper", "b4": "lower", "b1": "lower"}
MAIN_COLUMNS = 9      # 36 slots in four rows, the three farthest from the mux left empty
BUNDLE = ["ev_r", "od_r", "ck_g", "ckb_g", "evp_r", "odp_r"]
CHANNEL = set(BUNDLE) | {"oe_t", "hz", "b33.d"}
PORTS = {"ev", "od", "evp", "odp", "ck", "ckb", "oe_t", "hz"} | {"tap%d_%s" % (k, c) for k in range(4) for c in "tb"}
SPINE_GAP = 1.5       # logic rail to unit edge
WIRE_START = 0.9      # first met3 track from a logic row's vss rail
SEGMENT_GAP = 2.0


def via34(cell, x, y, pad=True):
    cell.square("via3", x, y, 0.2)
    if pad:
        cell.square("met3", x, y, 0.5)
    cell.square("met4", x, y, 0.4)


def draw(layout):
    top = Cell(layout, "txout")
    unit, cells = unit_cell(layout), {}
    height = unit.height

    def gate(kind, wn, wp):
        key = (kind, snap(wn), snap(wp))
        cells[key] = cells.get(key) or gate_cell(layout, "txout_%s_%d" % (kind, len(cells)), kind, wn, wp)
        return cells[key]

    def length(gates):
        return sum(gate(kind, wn, wp).width for _, kind, wn, wp, _ in gates)

    # Lay out the segments of both logic rows and the unit slots
    entry = {"L1": retimer("xrod", "od", "od_r", True) + retimer("xrodp", "odp", "odp_r", True),
             "L2": CLOCK_GATE + retimer("xrev", "ev", "ev_r", False) + retimer("xrevp", "evp", "evp_r", False)}
    segments = {"L1": [(0.0, entry["L1"])], "L2": [(0.0, entry["L2"])]}
    x_main = max(length(gates) for gates in entry.values()) + SEGMENT_GAP
    span = MAIN_COLUMNS * UNIT_PITCH
    mux, pull_up, pull_down = branch_gates("b33", 33, "vss", "vdd")
    mux_x = x_main + span / 2
    segments["L1"].append((mux_x - length(mux) / 2, mux))
    segments["L2"].append((x_main + (span - length(pull_up + pull_down)) / 2, pull_up + pull_down))
    slots = sorted((math.hypot(c + 0.5 - MAIN_COLUMNS / 2, (0.5 + far) * height / UNIT_PITCH), row, c) for far, pair
                   in enumerate((("A1", "B1"), ("A2", "B2"))) for row in pair for c in range(MAIN_COLUMNS))
    slots = [("b33", row, x_main + c * UNIT_PITCH) for _, row, c in slots[:33]]
    mux_at = [("b33", "L1", mux_x)]
    ends = dict.fromkeys(segments, x_main + span + SEGMENT_GAP)
    for name, units, tap, tap_b in BRANCHES[1:]:
        row = "L1" if TAP_SIDE[name] == "upper" else "L2"
        gates = sum(branch_gates(name, units, tap, tap_b), [])
        width = max(length(gates), units * UNIT_PITCH)
        x = ends[row]
        segments[row].append((x + (width - length(gates)) / 2, gates))
        first = x + (width - units * UNIT_PITCH) / 2
        slots += [(name, "A1" if row == "L1" else "B1", first + i * UNIT_PITCH) for i in range(units)]
        mux_at.append((name, row, x + (width - length(gates)) / 2 + length(gates[:6]) / 2))
        ends[row] = x + width + SEGMENT_GAP

    # Place the gates and collect their pins
    # A lower gate moves right until none of its channel pins lies under an upper one,
    # because both rows' pin columns reach into the channel.
    pins, placed, upper = [], [], []
    for row, row_segments in segments.items():
        cursor = 0.0
        for x, gates in row_segments:
            x = max(x, cursor)
            for name, kind, wn, wp, nets in gates:
                cell = gate(kind, wn, wp)
                ours = [cell.pins[pin] for pin, net in nets.items() if net in CHANNEL]
                start = x
                while row == "L2" and any(abs(x + p - q) < 0.6 for p in ours for q in upper):
                    x = snap(max(x + 0.1, start + 0.4))
                if row == "L1":
                    upper += [x + p for p in ours]
                pins += [(row, name, pin, net, x, cell) for pin, net in nets.items()]
                placed.append((row, x, cell))
                x += cell.width
            cursor = x + SEGMENT_GAP
        ends[row] = max(ends[row], cursor)
    depth = next(iter(cells.values())).height

    # Feed each branch's switch gate lines at one or two unit columns
    # The met1 gate tracks carry them along the row, well under a picosecond to the far unit.
    feeds = {}
    for name, _, _, _ in BRANCHES:
        xs = sorted({x for branch, row, x in slots if branch == name and row in ("A1", "B1")})
        feeds[name] = xs[len(xs) // 4::len(xs) // 2] if len(xs) > 5 else [xs[len(xs) // 2]]

    # Sort the nets into the rows' own tracks and the channel between the rows
    nets = {}
    for row, name, pin, net, x, cell in pins:
        if net not in ("vss", "vdd"):
            nets.setdefault(net, []).append((row, x + cell.pins[pin], cell.spans[pin]))
    region = {net: "channel" if net in CHANNEL else members[0][0] for net, members in nets.items()}

    def extent(net):
        xs = [x for _, x, _ in nets[net]]
        if net.endswith((".pug", ".pdg")):
            xs += [x + COLUMN_X[net.split(".")[1]] for x in feeds[net.split(".")[0]]]
        return min(xs) - (1.0 if net in PORTS else 0.0), max(xs)

    index = {net: k for k, net in enumerate(BUNDLE)}
    used = {("channel", k): [extent(net)] for k, net in enumerate(BUNDLE)}
    for net in sorted(nets, key=lambda n: (extent(n), n)):
        if net in index:
            continue
        left, right = extent(net)
        k = 0
        while any(left - 1.0 < high and right + 1.0 > low for low, high in used.get((region[net], k), [])):
            k += 1
        index[net] = k
        used.setdefault((region[net], k), []).append((left, right))
    channel = max(index[net] for net in nets if region[net] == "channel") + 1
    y_lower = -(2 * WIRE_START + (channel - 1) * WIRE3_PITCH)
    if WIRE_START + max(index[net] for net in nets if region[net] != "channel") * WIRE3_PITCH > depth - 1.0:
        raise SystemExit("layout: the wires do not fit over a logic row")

    def wire_y(net):
        k = index[net]
        return {"L1": WIRE_START + k * WIRE3_PITCH, "channel": -(WIRE_START + k * WIRE3_PITCH),
                "L2": y_lower - WIRE_START - k * WIRE3_PITCH}[region[net]]

    def pin_y(row, span):
        return (span[0], span[1]) if row == "L1" else (y_lower - span[1], y_lower - span[0])

    # Place the logic rows, the lower one mirrored, with rails and wells across them
    for row, x, cell in placed:
        top.place(cell, x, 0.0 if row == "L1" else y_lower, mirror=row == "L2")
    x_logic_end = max(ends.values())
    low, high = next(iter(cells.values())).nwell
    for y_vss, sign in ((0.0, 1), (y_lower, -1)):
        track(top, 0.0, x_logic_end, y_vss, RAIL)
        track(top, 0.0, x_logic_end, y_vss + sign * depth, RAIL)
        top.box("nwell", 0.0, y_vss + sign * low, x_logic_end, y_vss + sign * high)

    # Wire the logic
    for row, name, pin, net, x, cell in pins:
        low, high = pin_y(row, cell.spans[pin])
        x += cell.pins[pin]
        if net in ("vss", "vdd"):
            rail = (0.0 if net == "vss" else depth) if row == "L1" else (y_lower if net == "vss" else y_lower - depth)
            top.box("met2", x - COLUMN / 2, min(low, rail - 0.13), x + COLUMN / 2, max(high, rail + 0.13))
            via1(top, x, rail)
            continue
        y = wire_y(net)
        top.box("met2", x - COLUMN / 2, min(low, y - 0.185), x + COLUMN / 2, max(high, y + 0.185))
        via2(top, x, y)
    for net in nets:
        (left, right), y = extent(net), wire_y(net)
        top.box("met3", left - 0.25, y - WIRE3 / 2, right + 0.25, y + WIRE3 / 2)
        if net in PORTS:
            top.label("met3", net, left + 0.2, y)

    # Place the units: A rows above the logic, B rows below, the second of each mirrored
    origin = {"A1": (depth + SPINE_GAP, False), "A2": (depth + SPINE_GAP + 2 * height, True),
              "B1": (y_lower - depth - SPINE_GAP, True), "B2": (y_lower - depth - SPINE_GAP - 2 * height, False)}

    def unit_y(row, y):
        return origin[row][0] - y if origin[row][1] else origin[row][0] + y

    for name, row, x in slots:
        top.place(unit, x, origin[row][0], mirror=origin[row][1])

    # Bridge the branch tracks between neighbouring units of one branch
    taken = {(row, snap(x)): name for name, row, x in slots}
    for name, row, x in slots:
        if taken.get((row, snap(x + UNIT_PITCH))) == name:
            for net, y in unit.tracks:
                top.box("met1", x + UNIT_PITCH - 0.3, unit_y(row, y) - TRACK / 2, x + UNIT_PITCH + 0.3,
                        unit_y(row, y) + TRACK / 2)

    def stretch(net, row):
        return [unit_y(row, y) for y in (min(unit.reach[net]), max(unit.reach[net]))]

    # Drop each switch gate line in met4 from its wire onto the gate tracks
    lines = []
    for name, xs in feeds.items():
        for x in xs:
            for net in ("pug", "pdg"):
                y = wire_y(name + "." + net)
                via34(top, x + COLUMN_X[net], y, pad=False)
                lines.append((x + COLUMN_X[net], [y], [stretch(net, row)[0] for row in origin
                                                       if taken.get((row, snap(x))) == name]))

    # Join the main branch's rows once, each link between the facing ends of a net's stretch
    x_dn, x_up = (sorted({x for name, row, x in slots if row == "B2"})[k] for k in (2, 4))
    for net, x in (("dn1", x_dn), ("dn2", x_dn), ("up1", x_up), ("up2", x_up)):
        for first, second in (("A1", "A2"), ("A1", "B1"), ("B1", "B2")):
            pairs = [(a, b) for a in stretch(net, first) for b in stretch(net, second)]
            lines.append((x + COLUMN_X[net], [], list(min(pairs, key=lambda pair: abs(pair[0] - pair[1])))))

    # Join the outer rows' code lines to the inner rows' over their last unit
    # The outer rows then stop at their own end instead of running on to the join columns.
    jumps = [("gp0", 2.1), ("gp1", 2.9), ("gp2", 3.7), ("gp3", 4.5), ("vctlp", 5.3), ("gn0", 2.1), ("gn1", 2.9),
             ("gn2", 3.7), ("gn3", 4.5), ("gn4", 5.3), ("vctln", 7.0)]
    for outer, inner in (("A2", "A1"), ("B2", "B1")):
        x = max(x for _, row, x in slots if row == outer)
        for net, offset in jumps:
            ys = [unit_y(row, y) for row in (outer, inner) for name, y in unit.globals if name == net]
            if net.startswith("gn") or net == "vctln":
                lines.append((x + offset, [], ys))
            else:
                column(top, x + offset, min(ys), max(ys), ys)
    for x, wire, stacks in lines:
        top.box("met4", x - 0.2, min(wire + stacks) - 0.2, x + 0.2, max(wire + stacks) + 0.2)
        for y in stacks:
            via1(top, x, y)
            via2(top, x, y)
            via34(top, x, y)

    # Join the rows' code lines and supplies in columns beyond the array
    x_join = max(x_logic_end, max(x for _, _, x in slots) + UNIT_PITCH) + 2.0
    joins = [(net, COLUMN) for net in ("gp0", "gp1", "gp2", "gp3", "vctlp", "gn0", "gn1", "gn2", "gn3", "gn4")]
    joins += [("vctln", COLUMN), ("vddq", 1.0), ("vss", 1.0), ("vdd", 1.0), ("pad", 2.0)]
    joins_width = dict(joins)
    column_x = {net: x_join + sum(w + 0.4 for _, w in joins[:k]) + width / 2 for k, (net, width) in enumerate(joins)}
    rows = {row: min(x for _, r, x in slots if r == row) for row in origin}
    taps = {}
    for row, left in rows.items():
        top.box("nwell", left, unit_y(row, unit.well[0]), max(x for _, r, x in slots if r == row) + UNIT_PITCH,
                unit_y(row, unit.well[1]))
        strips = [(net, unit_y(row, y), TRACK) for net, y in unit.globals if row in ("A1", "B1")]
        strips += [(net, unit_y(row, y), RAIL) for net, y in unit.rails]
        strips += [("pad", unit_y(row, unit.pad), unit.pad_width)]
        for net, y, width in strips:
            top.box("met1", left, y - width / 2, column_x[net] + max(0.2, joins_width[net] / 2), y + width / 2)
            taps.setdefault(net, []).append((y, width))
    for net, y in (("vss", 0.0), ("vss", y_lower), ("vdd", depth), ("vdd", y_lower - depth)):
        track(top, x_logic_end, column_x[net] + 0.5, y, RAIL)
        taps.setdefault(net, []).append((y, RAIL))
    for net, width in joins:
        x = column_x[net]
        top.box("met2", x - width / 2, min(y - strip / 2 for y, strip in taps[net]) - 0.1,
                x + width / 2, max(y + strip / 2 for y, strip in taps[net]) + 0.1)
        for y, strip in taps[net]:
            for xv in contacts_along(x - width / 2, x + width / 2, 0.15, 0.17, 0.085):
                for yv in contacts_along(y - strip / 2, y + strip / 2, 0.15, 0.17, 0.055):
                    via1(top, xv, yv)
        top.label("met2", net, x, taps[net][0][0])

    # Report each branch's farthest unit from its mux
    for name, row_mux, x_mux in mux_at:
        y_mux = depth / 2 if row_mux == "L1" else y_lower - depth / 2
        far = max(math.hypot(x + UNIT_PITCH / 2 - x_mux, unit_y(row, height / 2) - y_mux)
                  for branch, row, x in slots if branch == name)
        print("layout: %s farthest unit %.1f um from its mux" % (name, far))
    print("layout: %.1f by %.1f um, unit %.2f by %.2f um" % (top.cell.dbbox().width(), top.cell.dbbox().height(),
                                                         UNIT_PITCH, height))
    return top


def main():
    parser = argparse.ArgumentParser(description="draw the output stage")
    parser.add_argument("--out", default="build/layout/txout.gds")
    args = parser.parse_args()
    layout = db.Layout()
    layout.dbu = 0.001
    draw(layout)
    os.makedirs(os.path.dirname(args.out) or ".", exist_ok=True)
    layout.write(args.out)
    print("layout: wrote %s" % args.out)


if __name__ == "__main__":
    main()
