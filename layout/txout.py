#!/usr/bin/env python3
# Output stage layout
import argparse
import math
import os
import re

import klayout.db as db

import txout_straps

GRID = 0.005

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20), "rpm": (86, 20), "polyres": (66, 13),
    "li.label": (67, 5), "met1.label": (68, 5), "met2.label": (69, 5), "met3.label": (70, 5),
    "met5.label": (72, 5), "met1.pin": (68, 16), "met2.pin": (69, 16), "met3.pin": (70, 16), "met5.pin": (72, 16),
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
# Every gate, its size and its nets come from the schematic, named by their path in it
# ("xb8.xmux.xte", "xb8.d"). The units are drawn by unit_cell.
SCHEMATIC = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "cells", "txout.spice")
KINDS = {"txout_inv": "inv", "txout_tg": "tg", "txout_tinv": "tinv", "txout_nand2": "nand2", "txout_aoi21": "aoi21"}


def read_schematic(path=SCHEMATIC):
    """Each subcircuit as its ports, its parameters in order and its instances."""
    circuits, body = {}, None
    with open(path) as f:
        for words in (re.sub(r"{[^}]*}", lambda match: match.group(0).replace(" ", ""), line).split() for line in f):
            if not words or words[0].startswith("*"):
                continue
            values = [tuple(word.split("=", 1)) for word in words if "=" in word]
            nets = [word for word in words[1:] if "=" not in word]
            if words[0] == ".subckt":
                body = circuits[nets[0]] = (nets[1:], values, [])
            elif words[0] == ".param":
                body[1].extend(values)
            elif words[0].startswith("x") and body:
                body[2].append((words[0], nets[:-1], nets[-1], dict(values)))
    return circuits


def flatten(circuits, name="txout", nets=None, values=None, prefix=""):
    """The gates under a subcircuit as (path, kind, wn, wp, {pin: net})."""
    ports, defaults, instances = circuits[name]
    nets = nets or {port: port for port in ports}
    scope = dict(values or {})
    for key, text in defaults:
        if key not in scope:
            scope[key] = eval(text.strip("{}"), {"max": max}, dict(scope))
    gates = []
    for instance, pins, cell, given in instances:
        given = {key: eval(text.strip("{}"), {"max": max}, dict(scope)) for key, text in given.items()}
        outer = [nets.get(net, prefix + net) for net in pins]
        if cell in KINDS:
            mapping = {pin: net for pin, net in zip(circuits[cell][0], outer) if pin not in ("vdd", "vss")}
            gates.append((prefix + instance, KINDS[cell], given["wn"], given["wp"], mapping))
        elif cell != "txout_unit":
            gates += flatten(circuits, cell, dict(zip(circuits[cell][0], outer)), given, prefix + instance + ".")
    return gates


# Floorplan
# Each logic row runs left to right about its entry group, a branch left of the entry drawn
# mirrored so that its mux faces the entry. The unit rows share b33's middle columns.
BRANCHES = ["xb33", "xb8", "xb4", "xb2", "xb1"]
ENTRY = {"flops": ["xrod", "xrodp"], "latches": ["xrev", "xenl", "xgck", "xbck", "xick", "xbckb", "xrevp"]}
CLOCK_GATE = ENTRY["latches"][1:-1]
LOGIC_ROWS = {"L1": [("xb8", -1), "flops", ("xb33", 1)], "L2": [("xb4", -1), "latches", ("xb2", 1), ("xb1", 1)]}
UNIT_ROWS = {"A1": [("xb8", 8), ("xb33", 16)], "B1": [("xb4", 4), ("xb33", 17), ("xb2", 2), ("xb1", 1)]}
BUNDLE = ["ev_r", "od_r", "shield", "ck_g", "shield", "ckb_g", "shield", "evp_r", "odp_r"]
CHANNEL = set(BUNDLE) - {"shield"} | {"oe_t", "hz"}
PORTS = {"ev", "od", "evp", "odp", "ck", "ckb", "oe_t", "hz"} | {"tap%d_%s" % (k, c) for k in range(4) for c in "tb"}
SPINE_GAP = 1.5       # logic rail to unit edge
WIRE_START = 0.9      # first met3 track from a logic row's vss rail
SEGMENT_GAP = 1.0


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

    # Order each row's groups about its entry group, centred on x = 0
    # A branch runs from its stream selects through both clocked gates to its predriver, so the
    # mux output d reaches only the predriver's first gates.
    schematic = flatten(read_schematic())
    owned = {owner: [gate for gate in schematic if gate[0].split(".")[0] == owner] for owner in
             BRANCHES + sum(ENTRY.values(), [])}
    groups = {group: sum((owned[owner] for owner in owners), []) for group, owners in ENTRY.items()}
    for name in BRANCHES:
        pull_up, pull_down = ([gate for gate in owned[name] if ".x%s" % side in gate[0]] for side in ("pu", "pd"))
        groups[name] = [gate for gate in owned[name] if ".xmux." in gate[0]] + sum(map(list, zip(pull_up, pull_down)), [])
    segments = {}
    for row, order in LOGIC_ROWS.items():
        parts = [groups[item] if isinstance(item, str) else groups[item[0]][::item[1]] for item in order]
        middle = next(k for k, item in enumerate(order) if isinstance(item, str))
        x = -sum(length(part) + SEGMENT_GAP for part in parts[:middle]) - length(parts[middle]) / 2
        segments[row] = []
        for part in parts:
            segments[row].append((x, part))
            x += length(part) + SEGMENT_GAP

    # Place the gates and collect their pins
    # A lower gate moves right until none of its channel pins lies under an upper one,
    # because both rows' pin columns reach into the channel.
    pins, placed, upper, where = [], [], [], {}
    for row, row_segments in segments.items():
        cursor = -1e9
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
                where[name] = (row, x + cell.width / 2, cell.width)
                x += cell.width
            cursor = x + SEGMENT_GAP
    x_lo, x_hi = min(x for _, x, _ in placed), max(x + cell.width for _, x, cell in placed)
    depth = next(iter(cells.values())).height

    # Set the unit rows' slots, centred on the logic
    columns = max(sum(count for _, count in row) for row in UNIT_ROWS.values())
    left = snap((x_lo + x_hi - columns * UNIT_PITCH) / 2)
    slots = []
    for row, branches in UNIT_ROWS.items():
        x = left
        for name, count in branches:
            slots += [(name, row, x + i * UNIT_PITCH) for i in range(count)]
            x += count * UNIT_PITCH

    # Feed each branch's switch gate lines at one or two columns that hold its units in every row
    # The met1 gate tracks carry them along the row, well under a picosecond to the far unit.
    feeds, shared = {}, {}
    for name in BRANCHES:
        rows = [{x for branch, r, x in slots if branch == name and r == row} for row in UNIT_ROWS]
        shared[name] = sorted(set.intersection(*[xs for xs in rows if xs]))
        xs = shared[name]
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

    # Keep a vss shield between each clock and its neighbours along the whole channel
    span = (x_lo - 2.0, x_hi + 2.0)
    index = {net: k for k, net in enumerate(BUNDLE) if net != "shield"}
    used = {("channel", k): [span if net == "shield" else extent(net)] for k, net in enumerate(BUNDLE)}
    for net in sorted(nets, key=lambda n: (extent(n), n)):
        if net in index:
            continue
        left_end, right_end = extent(net)
        k = 0
        while any(left_end - 1.0 < high and right_end + 1.0 > low for low, high in used.get((region[net], k), [])):
            k += 1
        index[net] = k
        used.setdefault((region[net], k), []).append((left_end, right_end))
    channel = max(max(index[net] for net in nets if region[net] == "channel"), len(BUNDLE) - 1) + 1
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
    rail = (x_lo - 3.0, x_hi + 3.0)
    low, high = next(iter(cells.values())).nwell
    for y_vss, sign in ((0.0, 1), (y_lower, -1)):
        track(top, rail[0], rail[1], y_vss, RAIL)
        track(top, rail[0], rail[1], y_vss + sign * depth, RAIL)
        top.box("nwell", rail[0], y_vss + sign * low, rail[1], y_vss + sign * high)

    # Wire the logic
    for row, name, pin, net, x, cell in pins:
        low, high = pin_y(row, cell.spans[pin])
        x += cell.pins[pin]
        if net in ("vss", "vdd"):
            level = (0.0 if net == "vss" else depth) if row == "L1" else (y_lower if net == "vss" else y_lower - depth)
            top.box("met2", x - COLUMN / 2, min(low, level - 0.13), x + COLUMN / 2, max(high, level + 0.13))
            via1(top, x, level)
            continue
        y = wire_y(net)
        top.box("met2", x - COLUMN / 2, min(low, y - 0.185), x + COLUMN / 2, max(high, y + 0.185))
        via2(top, x, y)
    for net in nets:
        (left_end, right_end), y = extent(net), wire_y(net)
        top.box("met3", left_end - 0.25, y - WIRE3 / 2, right_end + 0.25, y + WIRE3 / 2)
        if net in PORTS:
            top.label("met3", net, left_end + 0.2, y)

    # Tie each shield to the upper vss rail at both ends
    for k, net in enumerate(BUNDLE):
        if net == "shield":
            y = -(WIRE_START + k * WIRE3_PITCH)
            top.box("met3", span[0], y - WIRE3 / 2, span[1], y + WIRE3 / 2)
            for x in (span[0] + 0.3, span[1] - 0.3):
                via2(top, x, y)
                column(top, x, y, 0.0, [0.0])

    # Place the units: the A row above the logic, the B row below it mirrored
    origin = {"A1": (depth + SPINE_GAP, False), "B1": (y_lower - depth - SPINE_GAP, True)}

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

    # Join b33's rows once, each link between the facing ends of a net's stretch
    x_dn, x_up = shared["xb33"][len(shared["xb33"]) // 2 - 1], shared["xb33"][len(shared["xb33"]) // 2 + 1]
    for net, x in (("dn1", x_dn), ("dn2", x_dn), ("up1", x_up), ("up2", x_up)):
        pairs = [(a, b) for a in stretch(net, "A1") for b in stretch(net, "B1")]
        lines.append((x + COLUMN_X[net], [], list(min(pairs, key=lambda pair: abs(pair[0] - pair[1])))))
    for x, wire, stacks in lines:
        top.box("met4", x - 0.2, min(wire + stacks) - 0.2, x + 0.2, max(wire + stacks) + 0.2)
        for y in stacks:
            via1(top, x, y)
            via2(top, x, y)
            via34(top, x, y)

    # Join the rows' code lines in columns beyond the array
    x_join = max(rail[1], max(x for _, _, x in slots) + UNIT_PITCH) + 2.0
    joins = ("gp0", "gp1", "gp2", "gp3", "vctlp", "gn0", "gn1", "gn2", "gn3", "gn4", "vctln")
    column_x = {net: x_join + k * (COLUMN + 0.4) for k, net in enumerate(joins)}
    taps = {}
    for row in origin:
        row_left = min(x for _, r, x in slots if r == row)
        top.box("nwell", row_left, unit_y(row, unit.well[0]), max(x for _, r, x in slots if r == row) + UNIT_PITCH,
                unit_y(row, unit.well[1]))
        for net, y in unit.globals:
            track(top, row_left, column_x[net] + 0.2, unit_y(row, y))
            taps.setdefault(net, []).append(unit_y(row, y))
    for net in joins:
        column(top, column_x[net], min(taps[net]), max(taps[net]), taps[net])
        top.label("met2", net, column_x[net], taps[net][0])

    # Strap the supplies and the pad, and hand the geometry to the estimate
    level = {"L1": depth / 2, "L2": y_lower - depth / 2}
    plan = {
        "unit": unit, "slots": slots, "rows": origin, "unit_y": unit_y,
        "left": left, "width": columns * UNIT_PITCH, "lines": lines, "pins": pins, "channel": CHANNEL,
        "rail": rail, "span": span, "depth": depth, "y_lower": y_lower, "gates": where, "levels": level,
        "clock_gate": [name for name in where if name.split(".")[0] in CLOCK_GATE],
        "drivers": ["xbck", "xbckb", "xrod.xout", "xrodp.xout", "xrev.xout", "xrevp.xout"],
        "muxes": [name + gate for name in BRANCHES for gate in (".xmux.xte", ".xmux.xto")],
        "branch_units": {name: [(x + UNIT_PITCH / 2, unit_y(row, height / 2)) for branch, row, x in slots
                                if branch == name] for name in BRANCHES}}
    geometry = txout_straps.draw(top, plan)
    print("layout: %.1f by %.1f um, unit %.2f by %.2f um" % (top.cell.dbbox().width(), top.cell.dbbox().height(),
                                                         UNIT_PITCH, height))
    return top, geometry


def main():
    parser = argparse.ArgumentParser(description="draw the output stage")
    parser.add_argument("--out", default="build/layout/txout.gds")
    args = parser.parse_args()
    layout = db.Layout()
    layout.dbu = 0.001
    _, geometry = draw(layout)
    figures = txout_straps.report(geometry)
    os.makedirs(os.path.dirname(args.out) or ".", exist_ok=True)
    layout.write(args.out)
    with open(os.path.join(os.path.dirname(args.out) or ".", "straps.txt"), "w") as f:
        f.write("# Generated by layout/txout.py: strap series resistance in ohms\n")
        f.write("".join("%s = %.4f\n" % item for item in figures.items()))
    print("layout: wrote %s" % args.out)


if __name__ == "__main__":
    main()
