#!/usr/bin/env python3
# Clock coupling and mux output wiring of the extracted output stage
import argparse
import re
import sys

CLOCKS = ("ck_g", "ckb_g")
STREAMS = ("ev", "od", "evp", "odp", "ev_r", "od_r", "evp_r", "odp_r")
RAILS = ("vss", "vdd", "vddq", "0")
BRANCHES = ("xb33", "xb8", "xb4", "xb2", "xb1")
STREAM_LIMIT = 5e-15
D_LIMIT = 5e-15
VALUE = re.compile(r"^[0-9.]+(e[-+]?[0-9]+)?$", re.I)


def read_caps(path):
    """Wire capacitors of the netlist as {(net, net): farads}, each pair sorted."""
    caps = {}
    with open(path) as f:
        for number, line in enumerate(f, 1):
            words = line.split()
            if not words or not words[0].lower().startswith("cw"):
                continue
            if len(words) != 4 or not VALUE.match(words[3]):
                raise ValueError("%s:%d: cannot read %r" % (path, number, line.strip()))
            pair = tuple(sorted(word.lower() for word in words[1:3]))
            caps[pair] = caps.get(pair, 0.0) + float(words[3])
    if not caps:
        raise ValueError("%s holds no wire capacitors" % path)
    return caps


def on_net(caps, net):
    """Each other net's capacitance to NET, largest first."""
    found = {}
    for (first, second), value in caps.items():
        if net in (first, second):
            other = second if first == net else first
            found[other] = found.get(other, 0.0) + value
    if not found:
        raise ValueError("net %s carries no wire capacitance" % net)
    return sorted(found.items(), key=lambda item: (-item[1], item[0]))


def is_stream(net):
    """Whether a net carries a data stream: a pin, its retimed copy or a branch's selected copy."""
    return net in STREAMS or net.endswith(("_a_e", "_a_o"))


def report(caps):
    """Lines of the report and the number of figures over their aim."""
    lines, over = [], 0
    for clock in CLOCKS:
        found = on_net(caps, clock)
        total = sum(value for _, value in found)
        lines.append("coupling: %s %.2f fF of wire, %.2f fF of it to rails" % (
            clock, total * 1e15, sum(value for net, value in found if net in RAILS) * 1e15))
        for net, value in found:
            if net in RAILS or value < 0.1e-15:
                continue
            mark = ""
            if is_stream(net) and value > STREAM_LIMIT:
                mark, over = "  over 5 fF", over + 1
            lines.append("coupling:   %-24s %6.2f fF%s" % (net, value * 1e15, mark))
        worst = max((value for net, value in found if is_stream(net)), default=0.0)
        lines.append("%s_stream_ff = %.3f" % (clock, worst * 1e15))
    pair = caps.get(tuple(sorted(CLOCKS)), 0.0)
    lines.append("clock_pair_ff = %.3f" % (pair * 1e15))
    for branch in BRANCHES:
        net = branch + "_d"
        total = sum(value for _, value in on_net(caps, net))
        mark = ""
        if total > D_LIMIT:
            mark, over = "  over 5 fF", over + 1
        lines.append("%s_wire_ff = %.3f%s" % (net, total * 1e15, mark))
    return lines, over


def main():
    parser = argparse.ArgumentParser(description="list the clock coupling and mux output wiring of the extraction")
    parser.add_argument("netlist", nargs="?", default="build/layout/txout.spice")
    args = parser.parse_args()
    try:
        lines, over = report(read_caps(args.netlist))
    except (OSError, ValueError) as error:
        sys.exit("coupling: %s" % error)
    print("\n".join(lines))
    print("coupling: %d figures over their aim" % over)


if __name__ == "__main__":
    main()
