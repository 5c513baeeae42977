# Output stage supply split
import re

import numpy

# Instances of each subcircuit that take vdd, by group
GROUPS = {
    "txout": {"xenl": "clock_gate", "xgck": "clock_gate", "xick": "clock_gate", "xbck": "clock_gate",
              "xbckb": "clock_gate", "xrev": "retimers", "xrevp": "retimers", "xrod": "retimers",
              "xrodp": "retimers"},
    "txout_branch": {"xmux": "muxes", "xpu1": "fronts", "xpu2": "fronts", "xpd1": "fronts", "xpd2": "fronts",
                     "xpu3": "last_stages", "xpd3": "last_stages"},
}

# Lines whose charge is told apart from their driver's group: net -> (driver, line group)
LINES = {
    "txout": {"ck_g": ("xbck", "clock_lines"), "ckb_g": ("xbckb", "clock_lines")},
    "txout_branch": {"pug": ("xpu3", "gate_lines"), "pdg": ("xpd3", "gate_lines")},
}

ORDER = ("clock_gate", "clock_lines", "retimers", "muxes", "fronts", "last_stages", "gate_lines", "rest")
TOLERANCE = 0.02


def _nodes(words):
    """Indices of an instance line's node tokens: after the name, before the subcircuit and parameters."""
    last = len(words)
    while last > 1 and "=" in words[last - 1]:
        last -= 1
    return range(1, last - 1)


def _cell(words):
    """The subcircuit an instance line places, empty when the line names none."""
    nodes = _nodes(words)
    return words[nodes.stop] if nodes.stop < len(words) else ""


def split(text, supply="vdd"):
    """Give every group of txout its own ammeter on the supply, and each line one at its driver.

    Returns the netlist and the ammeters as (subcircuit, source name, group, kind), kind being
    'supply' or 'line'. Instances on the supply that no group names go to 'rest'.
    """
    lines = text.splitlines()
    out = []
    ammeters = []
    inside = None
    used = {}
    for line in lines:
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and len(words) > 1 and words[1] in GROUPS:
            inside = words[1]
            used = {}
            out.append(line)
            continue
        if inside and head == ".ends":
            for group in sorted(used):
                name = "vsup_%s" % group
                out.append("%s %s %s_%s 0" % (name, supply, supply, group))
                ammeters.append((inside, name, group, "supply"))
            for net, (_, group) in LINES[inside].items():
                name = "vline_%s" % net
                out.append("%s %s_drv %s 0" % (name, net, net))
                ammeters.append((inside, name, group, "line"))
            inside = None
            out.append(line)
            continue
        if not inside or not head.startswith("x"):
            out.append(line)
            continue

        # Route the instance's supply through its group's ammeter
        # An instance of a split subcircuit is metered inside it.
        name = words[0]
        nodes = _nodes(words)
        cell = _cell(words)
        if cell not in GROUPS and any(words[k] == supply for k in nodes):
            group = GROUPS[inside].get(name, "rest")
            used[group] = True
            for k in nodes:
                if words[k] == supply:
                    words[k] = "%s_%s" % (supply, group)
        for net, (driver, _) in LINES[inside].items():
            if name == driver:
                hits = [k for k in nodes if words[k] == net]
                if len(hits) != 1:
                    raise ValueError("%s in %s does not drive %s once" % (driver, inside, net))
                words[hits[0]] = "%s_drv" % net
        out.append(" ".join(words))
    missing = [cell for cell in GROUPS if not re.search(r"^\.subckt\s+%s\s" % cell, text, re.M | re.I)]
    if missing:
        raise ValueError("the netlist has no subcircuit %s" % ", ".join(missing))
    return "\n".join(out) + "\n", ammeters


def instances(text, top):
    """Instance paths of every split subcircuit under the stage placed as top."""
    paths = {"txout": [top]}
    inside = False
    for line in text.splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == "txout"
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("x"):
            cell = _cell(words)
            if cell in GROUPS and cell != "txout":
                paths.setdefault(cell, []).append("%s.%s" % (top, words[0]))
    missing = [cell for cell in GROUPS if not paths.get(cell)]
    if missing:
        raise ValueError("the stage places no %s" % ", ".join(missing))
    return paths


def vectors(ammeters, paths):
    """ngspice vectors of the ammeters: paths maps each subcircuit to its instance paths."""
    found = []
    for cell, name, group, kind in ammeters:
        for path in paths[cell]:
            found.append(("i(v.%s.%s)" % (path, name), group, kind))
    return found


def powers(time, currents, total, vdd, span):
    """Average power of each group in watts over span, and the measured total.

    currents holds (group, kind, samples) of every ammeter and total the samples of the stage's
    whole supply current, delivered positive. A line's power is the supply's charge that it
    takes on its rising edges, and it is taken out of its driver's group.
    """
    start, stop = span
    if not stop > start:
        raise ValueError("empty span")
    keep = (time >= start) & (time <= stop)
    if keep.sum() < 3:
        raise ValueError("fewer than three points in the span")
    seconds = time[keep][-1] - time[keep][0]
    groups = {}
    drawn = {}
    for group, kind, samples in currents:
        samples = numpy.asarray(samples, dtype=float)
        if samples.shape != time.shape or not numpy.all(numpy.isfinite(samples)):
            raise ValueError("the %s current of %s is garbled" % (kind, group))
        if kind == "supply":
            value = numpy.trapezoid(samples[keep], time[keep]) * vdd / seconds
        elif kind == "line":
            value = numpy.trapezoid(numpy.maximum(samples[keep], 0.0), time[keep]) * vdd / seconds
        else:
            raise ValueError("unknown ammeter kind %r" % kind)
        groups[group] = groups.get(group, 0.0) + value
        drawn[(group, kind)] = True
    total = numpy.asarray(total, dtype=float)
    if total.shape != time.shape or not numpy.all(numpy.isfinite(total)):
        raise ValueError("the total supply current is garbled")
    whole = numpy.trapezoid(total[keep], time[keep]) * vdd / seconds
    for line_group, driver_group in (("clock_lines", "clock_gate"), ("gate_lines", "last_stages")):
        if line_group in groups:
            if driver_group not in groups:
                raise ValueError("%s has no driver group %s" % (line_group, driver_group))
            groups[driver_group] -= groups[line_group]
    return groups, whole


def check(groups, whole):
    """Refuse a split whose groups miss the measured total by more than TOLERANCE."""
    if not whole > 0:
        raise ValueError("the stage drew no power")
    added = sum(groups.values())
    if abs(added - whole) > TOLERANCE * whole:
        raise ValueError("the groups add up to %.3f mW against %.3f mW measured" % (added * 1e3, whole * 1e3))
    return added
