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
    "met3": (70, 20), "rpm": (86, 20), "polyres": (66, 13),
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
    """A cell with boxes in microns."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.name = name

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
    first = start + (stop - start - span) / 2 + size / 2
    first = snap(first)
    return [first + i * (size + space) for i in range(count)]


def via1(cell, x, y):
    cell.square("via", x, y, 0.15)


def via2(cell, x, y):
    cell.square("via2", x, y, 0.2)
    cell.box("met2", x - COLUMN / 2, y - 0.185, x + COLUMN / 2, y + 0.185)
    cell.box("met3", x - 0.18, y - 0.18, x + 0.18, y + 0.18)


class Row:
    """Gate fingers on one or more diffusions side by side, sharing their tracks.

    Gates are vertical. The gate tracks lie on one side of the diffusions and the
    source-drain tracks on the other, so no two rows ever share a track. Tracks are
    listed from the diffusion outwards, and None leaves a slot empty.
    """

    def __init__(self, kind, bands, gate_tracks, sd_tracks, gate_up, lvt=False, width=None,
                 gap_sd=0.4, gap_gate=0.55, space=0.65, rails=()):
        self.kind = kind
        self.rails = set(rails)
        self.bands = bands
        self.gate_tracks = gate_tracks
        self.sd_tracks = sd_tracks
        self.gate_up = gate_up
        self.lvt = lvt
        self.gap_sd = gap_sd
        self.gap_gate = gap_gate
        self.space = space
        self.width = width if width is not None else max(band[1] for band in bands)
        self.length = sum(len(band[2]) * snap(band[0] + SD) + SD for band in bands) + space * (len(bands) - 1)

    def height(self):
        return (len(self.sd_tracks) * TRACK_PITCH + self.gap_sd + self.width + self.gap_gate
                + len(self.gate_tracks) * TRACK_PITCH)

    def draw(self, cell, x0, y0):
        """Draw with the row's lowest edge at y0; returns the track centres by net."""
        sign = 1 if self.gate_up else -1
        if self.gate_up:
            base = y0 + len(self.sd_tracks) * TRACK_PITCH + self.gap_sd
            far = base + self.width
        else:
            base = y0 + len(self.gate_tracks) * TRACK_PITCH + self.gap_gate + self.width
            far = base - self.width
        gate_y = {net: far + sign * (self.gap_gate + (i + 0.5) * TRACK_PITCH)
                  for i, net in enumerate(self.gate_tracks) if net is not None}
        sd_y = {net: base - sign * (self.gap_sd + (i + 0.5) * TRACK_PITCH)
                for i, net in enumerate(self.sd_tracks) if net is not None}
        self.diffs = []
        self.reach = {}
        x = x0
        for length, width, gates, nets in self.bands:
            assert len(nets) == len(gates) + 1
            width = snap(width)
            pitch = snap(length + SD)
            x_end = x + len(gates) * pitch + SD
            bottom, top = (base, base + width) if self.gate_up else (base - width, base)
            self.diffs.append((x, bottom, x_end, top))

            # Diffusion and implants
            cell.box("diff", x, bottom, x_end, top)
            implant = "psdm" if self.kind == "p" else "nsdm"
            cell.box(implant, x - 0.125, bottom - 0.125, x_end + 0.125, top + 0.125)
            if self.lvt:
                cell.box("lvtn", x - 0.18, bottom - 0.18, x_end + 0.18, top + 0.18)

            # Source and drain strips
            cuts = contacts_along(bottom, top, 0.17, 0.17, 0.06)
            for j, net in enumerate(nets):
                xc = x + j * pitch + SD / 2
                for yc in cuts:
                    cell.square("licon", xc, yc, 0.17)
                yt = sd_y[net]
                low = min(cuts[0] - 0.165, yt - 0.085)
                high = max(cuts[-1] + 0.165, yt + 0.085)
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
                if self.gate_up:
                    cell.box("poly", xl, bottom - 0.13, xl + length, yt + 0.165)
                else:
                    cell.box("poly", xl, yt - 0.165, xl + length, top + 0.13)
                cell.box("poly", xc - head / 2, yt - 0.165, xc + head / 2, yt + 0.165)
                cell.square("licon", xc, yt, 0.17)
                cell.box("li", xc - 0.085, yt - 0.175, xc + 0.085, yt + 0.175)
                cell.square("mcon", xc, yt, 0.17)
                self.reach.setdefault(("g", net), []).append(xc)
            if gates:
                ys = [gate_y[net] for net in gates]
                cell.box("npc", x - 0.1, min(ys) - 0.27, x_end + 0.1, max(ys) + 0.27)
            x = x_end + self.space

        tracks = {("g", net): y for net, y in gate_y.items()}
        tracks.update({("s", net): y for net, y in sd_y.items()})
        return tracks


def fingers(width, most):
    """Equal fingers no wider than most for a device of the given width."""
    count = max(1, int(math.ceil(width / most - 1e-9)))
    return count, snap(width / count)


def alternate(count, first, second, gate):
    """Nets and gates of count parallel fingers between two nets."""
    nets = [first if i % 2 == 0 else second for i in range(count + 1)]
    return [gate] * count, nets


def series(count, outer, inner, middle, gate_outer, gate_inner):
    """Fingers of two stacked devices: outer net, gate_outer, middle, gate_inner, inner and back."""
    gates, nets = [], [outer]
    for i in range(count):
        if i % 2 == 0:
            gates += [gate_outer, gate_inner]
            nets += [middle, inner]
        else:
            gates += [gate_inner, gate_outer]
            nets += [middle, outer]
    return gates, nets


def tap_row(cell, kind, x1, x2, y, rail_width=0.48):
    """A row of substrate or well ties under a supply rail centred at y, kept off the ends."""
    track(cell, x1, x2, y, rail_width)
    implant = "nsdm" if kind == "n" else "psdm"
    cell.box(implant, x1, y - 0.295, x2, y + 0.295)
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
    """Bands and tracks of one gate; inputs and output listed for the pin columns."""
    if kind == "inv":
        count, w = fingers(wn, N_MOST)
        n = [(0.15, w) + alternate(count, "vss", "y", "a")]
        count, w = fingers(wp, P_MOST)
        p = [(0.15, w) + alternate(count, "vdd", "y", "a")]
        return n, p, ["a"], ["a"], ["y", None, "vss"], ["y", None, "vdd"], ["a"]
    if kind == "tinv":
        count, w = fingers(wn, N_MOST)
        n = [(0.15, w) + series(count, "vss", "y", "n1", "a", "en")]
        count, w = fingers(wp, P_MOST)
        p = [(0.15, w) + series(count, "vdd", "y", "p1", "a", "en_b")]
        return n, p, ["a", "en"], ["a", "en_b"], ["n1", "y", "vss"], ["p1", "y", "vdd"], ["a", "en", "en_b"]
    if kind == "nand2":
        count, w = fingers(wn, N_MOST)
        n = [(0.15, w) + series(count, "y", "vss", "n1", "a", "b")]
        count, w = fingers(wp, P_MOST)
        gates, nets = [], ["vdd"]
        for i in range(2 * count):
            gates.append("a" if i % 2 == 0 else "b")
            nets.append("y" if i % 2 == 0 else "vdd")
        p = [(0.15, w, gates, nets)]
        return n, p, ["a", "b"], ["a", "b"], ["n1", "y", "vss"], ["y", None, "vdd"], ["a", "b"]
    if kind == "aoi21":
        count, w = fingers(wn, N_MOST)
        n = [(0.15, w) + series(count, "y", "vss", "n1", "a", "b"), (0.15, 0.42, ["c"], ["y", "vss"])]
        count, w = fingers(wp, P_MOST)
        gates, nets = [], ["p1"]
        for i in range(2 * count):
            gates.append("a" if i % 2 == 0 else "b")
            nets.append("vdd" if i % 2 == 0 else "p1")
        for i in range(2 * count):
            gates.append("c")
            nets.append("y" if i % 2 == 0 else "p1")
        p = [(0.15, w, gates, nets)]
        return n, p, ["a", "b", "c"], ["a", "b", "c"], ["n1", "y", "vss"], ["p1", "y", "vdd"], ["a", "b", "c"]
    raise ValueError(kind)


def gate_cell(layout, name, kind, wn, wp):
    """One logic gate with vss at the bottom, vdd at the top and met2 pin columns."""
    n_bands, p_bands, n_gates, p_gates, n_sd, p_sd, inputs = gate_rows(kind, wn, wp)
    cell = Cell(layout, name)
    n = Row("n", n_bands, n_gates + [None] * (3 - len(n_gates)), n_sd, True, width=N_MOST, rails=["vss"])
    p = Row("p", p_bands, p_gates + [None] * (3 - len(p_gates)), p_sd, False, width=P_MOST, rails=["vdd"])
    x0 = 0.45

    # Put the rails on the outermost source-drain slots
    y_n = -0.5 * TRACK_PITCH
    tracks = {("n",) + key: y for key, y in n.draw(cell, x0, y_n).items()}
    y_p = y_n + n.height() + 0.3
    tracks.update({("p",) + key: y for key, y in p.draw(cell, x0, y_p).items()})
    reach = {("n",) + key: xs for key, xs in n.reach.items()}
    reach.update({("p",) + key: xs for key, xs in p.reach.items()})
    top = y_p + p.height() - 0.5 * TRACK_PITCH
    # Pin columns run over the devices
    columns = inputs + ["y"]
    x_col = x0 - 0.05
    width = snap(x0 + max(n.length, p.length, len(columns) * COLUMN_PITCH) + 0.45)

    # Rails with their ties, and the inner tracks kept off the cell edges
    tap_row(cell, "p", 0.0, width, 0.0)
    tap_row(cell, "n", 0.0, width, top)
    column_x = {net: x_col + (k + 0.5) * COLUMN_PITCH for k, net in enumerate(columns)}
    for key, y in tracks.items():
        net = key[2]
        if net in ("vss", "vdd"):
            continue
        xs = reach[key] + ([column_x[net]] if net in column_x else [])
        track(cell, min(xs) - 0.2, max(xs) + 0.2, y)
    cell.box("nwell", 0.0, y_p - 0.1, width, top + 0.5)
    cell.nwell = (y_p - 0.1, top + 0.5)

    # Pin columns from rail to rail
    # Pin columns only as long as their vias; the level above extends them to its wires
    pins, spans = {}, {}
    for net, x in column_x.items():
        vias = [y for (row, side, name_), y in tracks.items() if name_ == net]
        column(cell, x, min(vias), max(vias), vias)
        pins[net] = x
        spans[net] = (min(vias) - 0.13, max(vias) + 0.13)
    cell.pins = pins
    cell.spans = spans
    cell.height = top
    cell.width = width
    return cell


def track(cell, x1, x2, y, width=TRACK):
    cell.box("met1", x1, y - width / 2, x2, y + width / 2)


def column(cell, x, y1, y2, vias=()):
    cell.box("met2", x - COLUMN / 2, min(y1, y2) - 0.13, x + COLUMN / 2, max(y1, y2) + 0.13)
    for y in vias:
        via1(cell, x, y)


def resistor(cell, xc, y0, width=1.0, body=3.3, head=2.08):
    """A vertical high-resistance poly resistor from y0 up; returns its two head boxes in met1.

    The implants and the resistor marker are left to the caller, so that a stack of
    resistors shares them.
    """
    top = y0 + 2 * head + body
    half = width / 2
    cell.box("poly", xc - half, y0, xc + half, top)
    cell.box("polyres", xc - half, y0 + head, xc + half, y0 + head + body)
    heads = []
    for low, high in ((y0, y0 + head), (top - head, top)):
        # slot contacts start at the body's edge and stop 0.08 short of the poly's end
        if low == y0:
            cell.box("licon", xc - 0.095, low + 0.08, xc + 0.095, high)
            cell.box("li", xc - half, low, xc + half, high + 0.08)
        else:
            cell.box("licon", xc - 0.095, low, xc + 0.095, high - 0.08)
            cell.box("li", xc - half, low - 0.08, xc + half, high)
        for yc in contacts_along(low, high, 0.17, 0.19, 0.06):
            for xm in (xc - 0.2, xc + 0.2):
                cell.square("mcon", xm, yc, 0.17)
        box = (xc - half + 0.05, low + 0.02, xc + half - 0.05, high - 0.02)
        cell.box("met1", *box)
        heads.append(box)
    return heads


# Unit pair
# One unit's pull-up and pull-down from vss at the bottom to vddq at the top. Its
# inner nets run on tracks to both cell edges, so the units of one branch abut into
# one branch with its nets strapped, as the schematic's m= devices are.
UNIT_PITCH = 4.6
BAND_X = 0.4
COLUMN_X = {"supply": 0.5, "inner": 1.06, "ballast": 2.3, "pug": 3.5, "pdg": 4.06}
RESISTOR_X = 2.3
ROW_GAP = 0.3


def unit_rows():
    """The unit's rows from the bottom up."""
    # Fingers of 2.3 um (P) and 1 um (N) give the 1, 1, 2 and 4 weights of the
    # control devices as whole fingers; the switches take four fingers each.
    return [
        ("n1b", Row("n", [(0.5, 1.0) + alternate(4, "vss", "dn1", "gn2")], ["gn2"], ["dn1", "vss"], True,
                    rails=["vss"])),
        ("n1a", Row("n", [(0.5, 1.0, ["vctln", "gn0", "gn1", "gn1"], ["vss", "dn1", "vss", "dn1", "vss"])],
                    ["vctln", "gn0", "gn1"], ["dn1", "vss"], False)),
        ("n2", Row("n", [(0.15, 2.0) + alternate(4, "dn2", "dn1", "pdg")], ["pdg"], ["dn1", "dn2"], False)),
        ("resistors", None),
        ("p2", Row("p", [(0.15, 4.0) + alternate(4, "up1", "up2", "pug")], ["pug"], ["up1", "up2"], True)),
        ("p1b", Row("p", [(0.35, 2.3) + alternate(4, "vddq", "up1", "gp2")], ["gp2"], ["up1", "vddq"], True,
                    lvt=True)),
        ("p1a", Row("p", [(0.35, 2.3, ["vctlp", "gp0", "gp1", "gp1"], ["vddq", "up1", "vddq", "up1", "vddq"])],
                    ["vctlp", "gp0", "gp1"], ["up1", "vddq"], False, lvt=True, rails=["vddq"])),
    ]


def unit_cell(layout):
    cell = Cell(layout, "txout_unit")
    tracks = {}
    y = -0.5 * TRACK_PITCH
    for name, row in unit_rows():
        if row is None:
            y += 0.5
            heads_n = resistor(cell, RESISTOR_X, y)
            y_p = y + 7.46 + 0.6
            heads_p = resistor(cell, RESISTOR_X, y_p)
            for layer, margin_x, margin_y in (("rpm", 0.79, 0.2), ("psdm", 0.61, 0.11), ("npc", 0.595, 0.095)):
                cell.box(layer, RESISTOR_X - margin_x, y - margin_y, RESISTOR_X + margin_x, y_p + 7.46 + margin_y)
            # pad strap over the inner heads
            cell.box("met1", 0.0, heads_n[1][1], UNIT_PITCH, heads_p[0][3])
            tracks[("dn2head",)] = (heads_n[0][1] + heads_n[0][3]) / 2
            tracks[("up2head",)] = (heads_p[1][1] + heads_p[1][3]) / 2
            tracks[("pad",)] = (heads_n[1][1] + heads_p[0][3]) / 2

            # well ties under the switches, which lie over 15 um from the top row
            y_tie = y_p + 7.46 + 1.3
            tap_row(cell, "n", 0.0, UNIT_PITCH, y_tie)
            tracks[("nwell",)] = y_tie - 0.5
            tracks[("tie",)] = y_tie
            y = y_tie + 0.5
            continue
        for key, value in row.draw(cell, BAND_X, y).items():
            tracks[(name,) + key] = value
        y += row.height() + ROW_GAP
    top = y - ROW_GAP - 0.5 * TRACK_PITCH

    # Tracks across the cell, rails with their ties
    for key, value in tracks.items():
        if len(key) == 3 and not (key[0] == "n1b" and key[2] == "vss") and not (key[0] == "p1a" and key[2] == "vddq"):
            track(cell, 0.0, UNIT_PITCH, value)
    tap_row(cell, "p", 0.0, UNIT_PITCH, 0.0)
    tap_row(cell, "n", 0.0, UNIT_PITCH, top)

    # Join the rows
    t = tracks
    column(cell, COLUMN_X["supply"], top, t[("tie",)], [top, t[("p1b", "s", "vddq")], t[("tie",)]])
    column(cell, COLUMN_X["supply"], 0.0, t[("n1a", "s", "vss")], [0.0, t[("n1a", "s", "vss")]])
    up1 = [t[(row, "s", "up1")] for row in ("p2", "p1b", "p1a")]
    column(cell, COLUMN_X["inner"], min(up1), max(up1), up1)
    dn1 = [t[(row, "s", "dn1")] for row in ("n1b", "n1a", "n2")]
    column(cell, COLUMN_X["inner"], min(dn1), max(dn1), dn1)
    column(cell, COLUMN_X["ballast"], t[("p2", "s", "up2")], t[("up2head",)], [t[("p2", "s", "up2")], t[("up2head",)]])
    column(cell, COLUMN_X["ballast"], t[("n2", "s", "dn2")], t[("dn2head",)], [t[("n2", "s", "dn2")], t[("dn2head",)]])
    cell.tracks = tracks
    cell.height = top
    return cell


# Branches from left to right, with their tap ports
BRANCHES = [(33, "vss", "vdd"), (8, "tap3_t", "tap3_b"), (4, "tap2_t", "tap2_b"), (2, "tap1_t", "tap1_b"),
            (1, "tap0_t", "tap0_b")]
BRANCH_GAP = 1.0


# Predrivers are sized for four more units than they drive, to carry their wiring.
WIRE_UNITS = 4


def predriver_gates(units):
    """The branch's gates as (instance, kind, wn, wp, pin nets), sized as the schematic."""
    k = (units + WIRE_UNITS) / 33
    return [
        ("smain", "tinv", max(1, 5 * k), max(2, 10 * k), {"a": "xn_b", "en": "tap_b", "en_b": "tap", "y": "d"}),
        ("spost", "tinv", max(1, 5 * k), max(2, 10 * k), {"a": "xp_t", "en": "tap", "en_b": "tap_b", "y": "d"}),
        ("pu1", "nand2", max(0.84, 6 * k), max(0.84, 5.7 * k), {"a": "d", "b": "oe_t", "y": "pu1"}),
        ("pu2", "inv", max(0.42, 10.8 * k), max(0.84, 24 * k), {"a": "pu1", "y": "pu2"}),
        ("pu3", "inv", max(0.42, 40 * k), max(0.84, 104 * k), {"a": "pu2", "y": "pug"}),
        ("pd1", "aoi21", max(0.84, 5.65 * k), max(0.84, 10 * k), {"a": "d", "b": "oe_t", "c": "hz", "y": "pd1"}),
        ("pd2", "inv", max(0.42, 10 * k), max(0.84, 18.85 * k), {"a": "pd1", "y": "pd2"}),
        ("pd3", "inv", max(0.42, 22.65 * k), max(0.84, 80 * k), {"a": "pd2", "y": "pdg"}),
    ]


# Gate order of a predriver, its selectors next to the mux
LEFT_ORDER = ["pu3", "pu2", "pd3", "pd2", "pu1", "pd1", "spost", "smain"]
RIGHT_ORDER = ["smain", "spost", "pu1", "pd1", "pu2", "pd2", "pu3", "pd3"]

MUX_GATES = [
    ("inev", "inv", 2, 4, {"a": "ev", "y": "ev_b"}),
    ("bfev", "inv", 4, 8, {"a": "ev_b", "y": "ev_t"}),
    ("inod", "inv", 2, 4, {"a": "od", "y": "od_b"}),
    ("bfod", "inv", 4, 8, {"a": "od_b", "y": "od_t"}),
    ("mxne", "tinv", 6, 12, {"a": "ev_t", "en": "ck", "en_b": "ckb", "y": "xn_b"}),
    ("mxno", "tinv", 6, 12, {"a": "od_t", "en": "ckb", "en_b": "ck", "y": "xn_b"}),
    ("inevp", "inv", 2, 4, {"a": "evp", "y": "evp_b"}),
    ("inodp", "inv", 2, 4, {"a": "odp", "y": "odp_b"}),
    ("mxpe", "tinv", 6, 12, {"a": "evp_b", "en": "ck", "en_b": "ckb", "y": "xp_t"}),
    ("mxpo", "tinv", 6, 12, {"a": "odp_b", "en": "ckb", "en_b": "ck", "y": "xp_t"}),
]

# Wire tracks of the logic row, counted down from the shared vss rail
# Global nets first, the two data streams kept apart by a static net; the nets of
# one block reuse the rest, because blocks never overlap.
WIRE_TRACKS = {"xn_b": 0, "oe_t": 1, "xp_t": 2, "hz": 3,
               "tap": 4, "tap_b": 5, "d": 6, "pu1": 7, "pu2": 8, "pd1": 9, "pd2": 10, "pug": 11, "pdg": 12,
               "ev": 4, "od": 5, "ev_b": 6, "od_b": 7, "ev_t": 8, "od_t": 9, "ck": 10, "ckb": 11,
               "evp": 12, "odp": 13, "evp_b": 14, "odp_b": 15}


FEED_TRACKS = {"b33": {"pug": 11, "pdg": 12}, "b8": {"pug": 11, "pdg": 12}, "b4": {"pug": 11, "pdg": 12},
               "b2": {"pug": 15, "pdg": 16}, "b1": {"pug": 13, "pdg": 14}}
LOCAL_NETS = {"tap", "tap_b", "d", "pu1", "pu2", "pd1", "pd2", "pug", "pdg"}
PORTS = {"ev", "od", "evp", "odp", "ck", "ckb", "oe_t", "hz", "tap0_t", "tap0_b", "tap1_t", "tap1_b",
         "tap2_t", "tap2_b", "tap3_t", "tap3_b"}


LOGIC_Y = -0.8


def wire_y_index(index):
    return LOGIC_Y - (0.9 + index * WIRE3_PITCH)


def draw(layout):
    top = Cell(layout, "txout")
    unit = unit_cell(layout)
    gates = {}

    def gate(kind, wn, wp):
        key = (kind, snap(wn), snap(wp))
        if key not in gates:
            gates[key] = gate_cell(layout, "txout_%s_%d" % (kind, len(gates)), kind, wn, wp)
        return gates[key]

    # Unit array, branch by branch
    x = 0.0
    spans = []
    for units, tap, tap_b in BRANCHES:
        start = x
        for i in range(units):
            top.place(unit, x, 0.0)
            x += UNIT_PITCH
        spans.append((start, x))
        x += BRANCH_GAP
    array_end = x - BRANCH_GAP
    height = unit.height
    t = unit.tracks

    # Global tracks, rails, pad strap and well across the branch gaps
    for key, y in t.items():
        if len(key) == 3 and key[1] == "g" and key[2] not in ("pug", "pdg"):
            track(top, 0.0, array_end, y)
    track(top, 0.0, array_end, 0.0, RAIL)
    track(top, 0.0, array_end, height, RAIL)
    y_pad = t[("pad",)]
    top.box("met1", 0.0, y_pad - 1.5, array_end, y_pad + 1.5)
    top.box("nwell", -0.5, t[("nwell",)], array_end + 0.5, height + 0.6)
    track(top, 0.0, array_end, t[("tie",)], RAIL)

    # Feed columns at the middle unit of each branch
    feeds = []
    for (units, tap, tap_b), (x_start, x_end) in zip(BRANCHES, spans):
        x_unit = x_start + (units // 2) * UNIT_PITCH
        feeds.append((x_unit + COLUMN_X["pug"], x_unit + COLUMN_X["pdg"]))
    reserved = [(pug - 0.6, pdg + 0.6) for pug, pdg in feeds]

    # Logic row under the array, mirrored so that its vss rail is the array's
    # Each predriver sits near its branch's feed, the mux beside the largest one.
    def members_of(name, index):
        if name == "mux":
            return [(inst, gate(kind, wn, wp), pins) for inst, kind, wn, wp, pins in MUX_GATES], {}
        units, tap, tap_b = BRANCHES[index]
        by_name = {entry[0]: entry for entry in predriver_gates(units)}
        order = LEFT_ORDER if name == "b33" else RIGHT_ORDER
        return ([(inst, gate(kind, wn, wp), pins) for inst, kind, wn, wp, pins in (by_name[n] for n in order)],
                {"tap": tap, "tap_b": tap_b})

    blocks, placed = [], []
    x = 0.0
    for name, index in [("b33", 0), ("mux", None), ("b8", 1), ("b4", 2), ("b2", 3), ("b1", 4)]:
        members, local = members_of(name, index)
        total = sum(cell.width for _, cell, _ in members)
        if name == "b33":
            x = feeds[0][0] - total / 2
        elif name != "mux":
            x = max(x, spans[index][0])
        start = x
        for inst, cell, pins in members:
            for low, high in reserved:
                if x < high and x + cell.width > low:
                    x = high
            top.place(cell, x, LOGIC_Y, mirror=True)
            for pin, net in pins.items():
                low, high = cell.spans[pin]
                placed.append((name, inst, pin, local.get(net, net), net, x + cell.pins[pin],
                               (LOGIC_Y - high, LOGIC_Y - low)))
            x += cell.width
        blocks.append((name, start, x))
    logic_end = x
    depth = max(cell.height for cell in gates.values())
    track(top, blocks[0][1], logic_end, LOGIC_Y - depth, RAIL)
    track(top, blocks[0][1], logic_end, LOGIC_Y, RAIL)
    top.box("met1", min(blocks[0][1], 0.0), LOGIC_Y - RAIL / 2, max(logic_end, array_end), RAIL / 2)
    top.box("psdm", min(blocks[0][1], 0.0), LOGIC_Y - 0.295, max(logic_end, array_end), 0.295)
    low, high = next(iter(gates.values())).nwell
    top.box("nwell", blocks[0][1], LOGIC_Y - high, logic_end, LOGIC_Y - low)

    # Wires of the logic row
    nets = {}
    for block, inst, pin, net, local, x, span in placed:
        scope = block if local in LOCAL_NETS else ""
        nets.setdefault((scope, net, local), []).append((x, span))
    used = {}
    for (scope, net, local), pins in nets.items():
        if net in ("vss", "vdd"):
            rail = LOGIC_Y if net == "vss" else LOGIC_Y - depth
            for x, (low, high) in pins:
                top.box("met2", x - COLUMN / 2, min(low, rail - 0.13), x + COLUMN / 2, max(high, rail + 0.13))
                via1(top, x, rail)
            continue
        xs = [x for x, _ in pins]
        index = WIRE_TRACKS[local]
        if local in ("pug", "pdg"):
            branch = [b for b, (units, _, _) in enumerate(BRANCHES) if "b%d" % units == scope][0]
            index = FEED_TRACKS[scope][local]
            x_feed = feeds[branch][0 if local == "pug" else 1]
            y = wire_y_index(index)
            y_top = t[("p2", "g", "pug")] if local == "pug" else t[("n2", "g", "pdg")]
            top.box("met2", x_feed - COLUMN / 2, y - 0.185, x_feed + COLUMN / 2, y_top + 0.13)
            via1(top, x_feed, y_top)
            xs = xs + [x_feed]
        y = wire_y_index(index)
        left, right = min(xs), max(xs)
        for other, (low, high) in used.get(index, []):
            if left - 0.9 < high and right + 0.9 > low:
                raise SystemExit("layout: wires %s and %s overlap on track %d" % (net, other, index))
        used.setdefault(index, []).append((net, (left - 1.0 if net in PORTS else left, right)))
        if net in PORTS:
            left -= 1.0
            top.label("met3", net, left + 0.2, y)
        top.box("met3", left - 0.18, y - WIRE3 / 2, right + 0.18, y + WIRE3 / 2)
        for x, (low, high) in pins:
            top.box("met2", x - COLUMN / 2, min(low, y - 0.185), x + COLUMN / 2, max(high, y + 0.185))
        for x in xs:
            via2(top, x, y)

    # Ports on the array's tracks and rails
    for net in ("vctlp", "gp0", "gp1", "gp2", "vctln", "gn0", "gn1", "gn2"):
        y = [value for key, value in t.items() if len(key) == 3 and key[1] == "g" and key[2] == net][0]
        top.label("met1", net, 0.3, y)
    top.label("met1", "pad", 0.5, t[("pad",)])
    top.label("met1", "vddq", 0.5, height)
    top.label("met1", "vss", 0.5, 0.0)
    top.label("met1", "vdd", blocks[0][1] + 0.5, LOGIC_Y - depth)
    return top, unit, spans, blocks, placed, depth, feeds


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
