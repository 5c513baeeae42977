# Power straps of the output stage
import math

from txout import RAIL, contacts_along, via1

# Strap sizes
STRAP = 3.0           # met5 strap over a unit row
BAR, BAR_X = 3.4, 7.9     # met4 bar across the island, its centre in a unit column
TIE_X = 5.0           # each unit's stack, clear of its met2 columns and the met4 feed lines
RAIL_STRAP = {"vdd": 1.1, "vss": 0.8}     # met3 over the island's rails, vdd reaching outwards


def fill(cell, layer, x1, y1, x2, y2, size, space, edge):
    """An array of cuts in a box; returns their count."""
    xs, ys = contacts_along(x1, x2, size, space, edge), contacts_along(y1, y2, size, space, edge)
    for xc in xs:
        for yc in ys:
            cell.square(layer, xc, yc, size)
    return len(xs) * len(ys)


def stack(cell, x, y, height):
    """Cuts from a met1 strip of the given height up to met5; returns their count at each level."""
    half = min(height, 1.2) / 2
    cuts = {"via": fill(cell, "via", x - 0.4, y - half, x + 0.4, y + half, 0.15, 0.17, 0.085)}
    cell.box("met2", x - 0.4, y - max(half, 0.4), x + 0.4, y + max(half, 0.4))
    cuts["via2"] = fill(cell, "via2", x - 0.4, y - 0.4, x + 0.4, y + 0.4, 0.2, 0.2, 0.085)
    cell.box("met3", x - 0.4, y - 0.4, x + 0.4, y + 0.4)
    cuts["via3"] = fill(cell, "via3", x - 0.4, y - 0.4, x + 0.4, y + 0.4, 0.2, 0.2, 0.09)
    cell.box("met4", x - 0.6, y - 0.6, x + 0.6, y + 0.6)
    cell.square("via4", x, y, 0.8)
    return {**cuts, "via4": 1}


def draw(top, plan):
    """Strap the unit rows and the logic island and return the geometry that the estimate needs."""
    unit, slots, lines, pins, left, width = (plan[key] for key in ("unit", "slots", "lines", "pins", "left", "width"))
    depth, y_lower, rail, span, where = (plan[key] for key in ("depth", "y_lower", "rail", "span", "gates"))
    origin, unit_y = plan["rows"], plan["unit_y"]

    # Strap pad, vddq and vss over each unit row in met5, every unit tied by its own stack
    ties = {"vss": (unit.rails[1][1], RAIL), "pad": (unit.pad, unit.pad_width), "vddq": (unit.rails[-1][1], RAIL)}
    blocked = [(x, min(wire + stacks) - 0.2, max(wire + stacks) + 0.2) for x, wire, stacks in lines]
    tied = {}
    for row in origin:
        for net, (y, strip) in ties.items():
            y = unit_y(row, y)
            top.box("met5", left, y - STRAP / 2, left + width, y + STRAP / 2)
            for _, _, x in (slot for slot in slots if slot[1] == row):
                if not any(abs(x + TIE_X - xl) < 1.1 and low - 0.6 < y < high + 0.6 for xl, low, high in blocked):
                    tied.setdefault((net, row), []).append((x + TIE_X, stack(top, x + TIE_X, y, strip)))

    # Cross the island with met4 bars in the middle columns, each net's bars joined by a met5 strip
    # The strips carry the pins on the array's centre line, with vss over the clock channel.
    x_mid, y_mid = left + width / 2, y_lower / 2
    strips = {"vddq": (y_mid + 15.5, 6.0), "pad": (y_mid + 8.0, 5.0), "vss": (y_mid, 6.0), "vdd": (y_mid - 9.0, 7.0)}
    # The four columns nearest the clock gate take its vss and vdd bars.
    free = {x + BAR_X for _, _, x in slots if not any(abs(x + BAR_X - xl) < BAR / 2 + 0.5 for xl, _, _ in blocked)}
    x_clock = sum(where[name][1] for name in plan["clock_gate"]) / len(plan["clock_gate"])
    near = sorted(sorted(free, key=lambda x: abs(x - x_clock))[:4])
    rest = sorted(sorted(free - set(near), key=lambda x: (abs(x - x_mid), x))[:14])
    bars = {net: sorted(rest[k::4] + near[3 - k::2] * (k > 1)) for k, net in enumerate(("pad", "vddq", "vss", "vdd"))}
    for net, xs in bars.items():
        ends = [depth, y_lower - depth] if net == "vdd" else [unit_y(row, ties[net][0]) for row in origin]
        y_strip, thickness = strips[net]
        top.box("met5", xs[0] - BAR / 2, y_strip - thickness / 2, xs[-1] + BAR / 2, y_strip + thickness / 2)
        top.label("met5", net, min(max(x_mid, xs[0]), xs[-1]), y_strip)
        for x in xs:
            top.box("met4", x - BAR / 2, min(ends) - 1.0, x + BAR / 2, max(ends) + 1.0)
            for y, strip in [(y_strip, thickness)] + [(y, STRAP) for y in ends if net != "vdd"]:
                fill(top, "via4", x - BAR / 2, y - strip / 2, x + BAR / 2, y + strip / 2, 0.8, 0.8, 0.31)

    # Strap the island's rails in met3, vdd over met2 along its whole length, vss tied to its met1
    # wherever no pin column crosses into the channel
    rails = {"vdd": [("L1", depth), ("L2", y_lower - depth)], "vss": [("L1", 0.0), ("L2", y_lower)]}
    rail_ties = {}
    for net, row_rails in rails.items():
        for row, y in row_rails:
            taken_x = [x + cell.pins[pin] for r, _, pin, n, x, cell in pins if r == row and (
                n == net or (net == "vss" and n in plan["channel"]))] + ([span[0] + 0.3, span[1] - 0.3] if y == 0 else [])
            outer = 1 if y > y_lower / 2 else -1
            low, high = (y - 0.3, y + RAIL_STRAP[net] - 0.3) if net == "vdd" else (y - 0.4, y + 0.4)
            if outer < 0:
                low, high = 2 * y - high, 2 * y - low
            top.box("met3", rail[0], low, rail[1], high)
            spots = [rail[0] + 0.5 + 0.6 * k for k in range(int((rail[1] - rail[0] - 1.0) / 0.6) + 1)]
            spots = [x for x in spots if all(abs(x - xc) > 0.65 for xc in taken_x)]
            if net == "vdd":
                top.box("met2", rail[0], y - 0.24 if outer > 0 else low, rail[1], high if outer > 0 else y + 0.24)
            for x in spots:
                if net == "vss":
                    top.box("met2", x - 0.16, y - 0.25, x + 0.16, y + 0.25)
                via1(top, x, y)
                top.square("via2", x, y + (0.3 * outer if net == "vdd" else 0.0), 0.2)
            via3 = [fill(top, "via3", x - BAR / 2, low + 0.1, x + BAR / 2, high - 0.1, 0.2, 0.2, 0.09) for x in bars[net]]
            rail_ties[(net, row)] = (y, spots, min(via3))

    return {**plan, "units": {row: [x + TIE_X for _, r, x in slots if r == row] for row in origin}, "rail": RAIL,
            "ties": {(net, row): (unit_y(row, ties[net][0]), tied[(net, row)]) for net in ties for row in origin},
            "bars": bars, "strips": strips, "x_mid": x_mid, "bar": BAR, "strap": STRAP, "rail_strap": RAIL_STRAP,
            "rail_ties": rail_ties}


# Sheet and cut resistances in ohms, as the kit's Magic technology file gives them
SHEET = {"met1": 0.125, "met3": 0.047, "met4": 0.047, "met5": 0.029}
CUT = {"via": 4.5, "via2": 3.41, "via3": 3.41, "via4": 0.38}


def stack_ohms(cuts):
    """A stack from met1 to met5 with the given number of cuts at each level."""
    return sum(CUT[layer] / count for layer, count in cuts.items())


def strip_path(geometry, net, x_bar):
    """Segments of a net's centre strip from a bar to the pin."""
    bars, (_, thickness) = geometry["bars"][net], geometry["strips"][net]
    x_pin = min(max(geometry["x_mid"], bars[0]), bars[-1])
    stops = sorted({x_bar, x_pin} | {x for x in bars if min(x_bar, x_pin) < x < max(x_bar, x_pin)})
    return [(("strip", net, a), (b - a) / thickness * SHEET["met5"]) for a, b in zip(stops, stops[1:])]


def bar_ohms(geometry, net, y):
    return abs(y - geometry["strips"][net][0]) / geometry["bar"] * SHEET["met4"]


def array_straps(geometry):
    """Each unit strap's series resistance with the array, and the largest from a unit to its pin.

    Each unit's current takes its own stack, the row strap to the nearest bar, the bar and the
    strip to the pin. The array's shift is the sum of each segment's resistance times the square
    of the share of the units' current that it carries.
    """
    figures = {}
    for net in ("pad", "vddq", "vss"):
        carried, paths = {}, []
        for row, xs in geometry["units"].items():
            y, stacks = geometry["ties"][(net, row)]
            for x in xs:
                x_stack, cuts = min(stacks, key=lambda item: abs(item[0] - x))
                own = stack_ohms(cuts) + abs(x_stack - x) / geometry["rail"] * SHEET["met1"]
                x_bar = min(geometry["bars"][net], key=lambda xb: abs(xb - x_stack))
                stops = sorted({x_stack, x_bar} | {s for s, _ in stacks if min(x_stack, x_bar) < s < max(x_stack, x_bar)})
                path = [(("unit", row, x), own), (("bar", row, x_bar), bar_ohms(geometry, net, y))]
                path += [(("strap", row, a), (b - a) / geometry["strap"] * SHEET["met5"]) for a, b in zip(stops, stops[1:])]
                paths.append(path + strip_path(geometry, net, x_bar))
        for path in paths:
            for key, ohms in path:
                carried[key] = (ohms, carried.get(key, (0, 0))[1] + 1)
        figures[net] = sum(ohms * (count / len(paths)) ** 2 for ohms, count in carried.values())
        print("layout: %s strap %.3f ohm in series with the array, %.2f ohm from the farthest unit to its pin" % (
            net, figures[net], max(sum(ohms for _, ohms in path) for path in paths)))
    return figures


def island_rails(geometry):
    """The path from each logic row's gates to its supply pin, worst and from the clock gate."""
    figures = {}
    for (net, row), (y, spots, via3) in geometry["rail_ties"].items():
        worst = {}
        for name, (gate_row, x, _) in geometry["gates"].items():
            if gate_row != row:
                continue
            x_tie = min(spots, key=lambda xs: abs(xs - x))
            x_bar = min(geometry["bars"][net], key=lambda xb: abs(xb - x_tie))

            # A rail tied every pitch p spreads a point current over its ties, leaving
            # sqrt(R_tie p r) / 2 between the rail and its strap, r the rail's ohms per um.
            pitch = 20.0 / max(1, sum(abs(xs - x) < 10.0 for xs in spots))
            spread = math.sqrt((CUT["via"] + CUT["via2"]) * pitch * SHEET["met1"] / geometry["rail"]) / 2
            worst[name] = (abs(x_tie - x) / geometry["rail"] * SHEET["met1"] + spread + CUT["via3"] / via3 +
                           abs(x_bar - x_tie) / geometry["rail_strap"][net] * SHEET["met3"] +
                           bar_ohms(geometry, net, y) + sum(ohms for _, ohms in strip_path(geometry, net, x_bar)))
        print("layout: %s rail of %s %.2f ohm from its farthest gate to its pin" % (net, row, max(worst.values())))
        if geometry["clock_gate"][0] in worst:
            figures["island_" + net] = max(worst[name] for name in geometry["clock_gate"])
            print("layout: %s rail of %s %.2f ohm from the clock gate to its pin" % (net, row, figures["island_" + net]))
    return figures


def lengths(geometry):
    """The bundle's length from its farthest driver to its farthest mux, and each branch's farthest unit."""
    def point(name):
        row, x, _ = geometry["gates"][name]
        return x, geometry["levels"][row]

    bundle = max(abs(point(a)[0] - point(b)[0]) + abs(point(a)[1] - point(b)[1])
                 for a in geometry["drivers"] for b in geometry["muxes"])
    print("layout: bundle %.1f um from its farthest driver to the farthest mux" % bundle)
    for branch, centres in geometry["branch_units"].items():
        x_mux, y_mux = point(branch + ".xmux.xte")
        far = max(math.hypot(x - x_mux, y - y_mux) for x, y in centres)
        print("layout: %s farthest unit %.1f um from its mux" % (branch, far))


def report(geometry):
    """Print the drawing's lengths and strap resistances; returns the strap figures."""
    lengths(geometry)
    return {**array_straps(geometry), **island_rails(geometry)}
