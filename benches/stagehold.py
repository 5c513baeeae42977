# Output stage held at a level
import math
import os

import benchenv
import blockrun_deck

PERIOD = 1e-9
PERIODS = 4
EDGE = 50e-12
START = 1e-9
SETTLE = 1e-9
WINDOW = 0.5e-9
RAIL = 0.05
DRIFT_V = 0.5e-3
SPREAD = 5e-4
BRANCHES = ("xb33", "xb8", "xb4", "xb2", "xb1")
PREDRIVER = ("d", "pug", "pdg")
STREAMS = ("ev", "od", "evp", "odp")
HELD = ("ev_r", "od_r", "evp_r", "odp_r", "ck_g", "ckb_g")
DONE = blockrun_deck.DONE

# Retimer nodes that hold the data, and whether each holds it inverted
STATE = {"ev": (("m", 1), ("mb", 0)), "evp": (("m", 1), ("mb", 0)),
         "od": (("m", 1), ("mb", 0), ("s", 0), ("q", 1)), "odp": (("m", 1), ("mb", 0), ("s", 0), ("q", 1))}


def clock(level):
    """ck points for PERIODS periods of PERIOD, ending high (ev pair) or low (od pair), and the run's end."""
    if level not in ("high", "low"):
        raise ValueError("ck stops high or low, not %r" % (level,))
    points = [(0.0, 0)]
    for period in range(PERIODS):
        rise = START + period * PERIOD
        points += [(rise, 0), (rise + EDGE, 1), (rise + PERIOD / 2, 1), (rise + PERIOD / 2 + EDGE, 0)]
    if level == "high":
        rise = START + PERIODS * PERIOD
        points += [(rise, 0), (rise + EDGE, 1)]
    return points, points[-1][0] + SETTLE


def clock_lines(vdd, level, ck="ck", ckb="ckb"):
    """Sources of ck and ckb behind 50 ohm, and the time at which the run ends."""
    points, stop = clock(level)
    lines = []
    for net, invert in ((ck, False), (ckb, True)):
        text = " ".join("%.6g %.6g" % (t, vdd * (1 - v if invert else v)) for t, v in points)
        lines += ["v%s %ss 0 pwl(%s)" % (net, net, text), "r%s %ss %s 50" % (net, net, net)]
    return lines, stop


def state_terms(netlist, data, vdd, names, prefix="xtx"):
    """Node assignments that put the named retimers in the held data's state."""
    terms = []
    for name in names:
        bit = data[name]
        for node, inverted in STATE[name]:
            path = benchenv.stage_net(netlist, "xr%s.%s" % (name, node))
            terms.append("v(%s.%s)=%g" % (prefix, path, (1 - bit if inverted else bit) * vdd))
    return terms


def flop_ic(netlist, data, vdd, prefix="xtx"):
    """Start the od and odp flops, master and slave, in the held data's state.

    The flops' slaves hold whatever the operating point picks while ck is low. A wrong
    pick flips d at the first edge, and the kick on the control lines takes about a
    microsecond to leave the DAC's high-impedance output, so the state is forced here
    and the clocked run then has to keep it.
    """
    return ".ic " + " ".join(state_terms(netlist, data, vdd, ("od", "odp"), prefix))


def retimer_ic(netlist, data, vdd, prefix="xtx"):
    """Start all four retimers of txout in the state of the held data.

    A deck whose clock starts from a parked level takes the latches' or the flops'
    state from the operating point. A wrong pick drives the pad for a few periods and
    kicks the control lines, whose recovery outlasts a pulse response's window.
    """
    return ".ic " + " ".join(state_terms(netlist, data, vdd, ("ev", "evp", "od", "odp"), prefix))


def probes(netlist, prefix="xtx"):
    """Retimed streams, gated clock and every branch's predriver nodes: label -> ngspice vector."""
    labels = list(HELD) + ["%s.%s" % (branch, node) for branch in BRANCHES for node in PREDRIVER]
    return {label: "v(%s.%s)" % (prefix, benchenv.stage_net(netlist, label)) for label in labels}


def control_nets(prefix="xtx"):
    fingers = ["%s_gp%d" % (prefix, bit) for bit in range(4)] + ["%s_gn%d" % (prefix, bit) for bit in range(5)]
    return ["vctlp", "vctln"] + fingers


def readout(tag, index, finals, settle, controls, stop):
    """ngspice lines that echo one held point: finals at the end, settle's spread, the controls' drift.

    finals maps labels to vectors read at the run's end. settle is the vector whose
    spread over the last WINDOW shows that the point has settled, and the drift is the
    largest move of any control net from its operating point.
    """
    lines = ["let last = length(time) - 1", "let late = time ge %g" % (stop - WINDOW),
             "let spread = vecmax(%s * late - 1e3 * (1 - late)) - vecmin(%s * late + 1e3 * (1 - late))"
             % (settle, settle),
             "let drift = 0"]
    for net in controls:
        lines += ["let move = vecmax(abs(v(%s) - v(%s)[0]))" % (net, net),
                  "if move > drift", "let drift = move", "end"]
    words = ["hold", tag, str(index)]
    for number, (label, vector) in enumerate(finals.items()):
        lines.append("let f%d = %s[last]" % (number, vector))
        words += [label, "$&f%d" % number]
    words += ["spread", "$&spread", "drift", "$&drift"]
    return lines + ["echo " + " ".join(words)]


def parse(text, tag, count, labels=()):
    """Held points echoed by readout: index -> {label: value}, every index from 0 to count - 1.

    Every point must hold each of labels, and the spread and drift that readout adds.
    """
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) < 2 or words[0] != "hold" or words[1] != tag:
            continue
        if len(words) < 3 or len(words) % 2 == 0:
            raise ValueError("garbled held point: %s" % line.strip())
        try:
            index = int(words[2])
        except ValueError:
            raise ValueError("garbled held point: %s" % line.strip()) from None
        values = {}
        for label, text_value in zip(words[3::2], words[4::2]):
            try:
                value = float(text_value)
            except ValueError:
                raise ValueError("held point %d has %s = %s" % (index, label, text_value)) from None
            if not math.isfinite(value) or label in values:
                raise ValueError("held point %d has a bad or repeated %s" % (index, label))
            values[label] = value
        missing = [label for label in list(labels) + ["spread", "drift"] if label not in values]
        if missing:
            raise ValueError("held point %d lacks %s" % (index, ", ".join(missing)))
        if index in found or not 0 <= index < count:
            raise ValueError("held point %d is repeated or out of range" % index)
        found[index] = values
    if len(found) != count:
        raise ValueError("%d of %d held points did not run" % (count - len(found), count))
    return found


def expected(data, oe=1, level="high"):
    """Rails of the probed nets: label -> 0, 1, or None for either rail.

    The bench sets the held data and the clock, so the retimed streams (each the
    inverse of its input) and the gated clock must sit at the rails that these give.
    With oe low the clock gate stops with ck_g low and ckb_g high. The predriver nodes
    follow the branches' own wiring and need only sit at a rail, so that a stage built
    wrong is measured as it is.
    """
    if level not in ("high", "low"):
        raise ValueError("ck stops high or low, not %r" % (level,))
    for name in STREAMS:
        if data.get(name) not in (0, 1):
            raise ValueError("held %s is %r, not 0 or 1" % (name, data.get(name)))
    rails = {"%s_r" % name: 1 - data[name] for name in STREAMS}
    high = 1 if oe and level == "high" else 0
    rails.update(ck_g=high, ckb_g=1 - high)
    for branch in BRANCHES:
        for node in PREDRIVER:
            rails["%s.%s" % (branch, node)] = None
    return rails


def check(point, rails, vdd, settle=None, limit=None):
    """Refuse a held point that is not what the bench set, has a predriver between the rails, or has not settled.

    rails comes from expected(). The spread over the last WINDOW must stay within limit,
    or within SPREAD of the point's value named by settle. Returns the point.
    """
    needed = list(rails) + ["spread", "drift"] + ([settle] if settle else [])
    missing = [label for label in needed if label not in point]
    if missing:
        raise ValueError("held point lacks %s" % ", ".join(missing))

    # Compare each probed net with its rail
    wrong = []
    between = []
    for label, rail in rails.items():
        volts = point[label]
        if rail is None:
            if not min(abs(volts), abs(volts - vdd)) <= RAIL * vdd:
                between.append("%s at %.3f V" % (label, volts))
        elif not abs(volts - rail * vdd) <= RAIL * vdd:
            wrong.append("%s at %.3f V, not %.3g V" % (label, volts, rail * vdd))
    if wrong:
        raise ValueError("stage not at the held level: %s" % ", ".join(wrong))
    if between:
        raise ValueError("predriver between the rails: %s" % ", ".join(between))

    # Check the controls and the settling
    if not point["drift"] <= DRIFT_V:
        raise ValueError("a control line moved %.2f mV during the run" % (point["drift"] * 1e3))
    if settle:
        limit = SPREAD * abs(point[settle])
    if limit is not None and not point["spread"] <= limit:
        raise ValueError("the point has not settled (spread %.3g against %.3g)" % (point["spread"], limit))
    return point


def levels_text(point):
    """The predriver levels of one point, branch by branch, for the log."""
    parts = []
    for branch in BRANCHES:
        values = [point.get("%s.%s" % (branch, node)) for node in PREDRIVER]
        if None in values:
            continue
        parts.append("%s %s" % (branch[2:], "/".join("%.2f" % v for v in values)))
    return "d/pug/pdg " + ", ".join(parts)


def run(jobs, tool, limit=2, done=DONE):
    """Run (name, deck path) jobs on at most limit ngspice processes: name -> (stdout, CPU s).

    Every deck must echo done before it quits, unless done is None.
    """
    jobs = [(name, os.path.abspath(path)) for name, path in jobs]
    try:
        results = blockrun_deck.run_decks(jobs, limit, tool, done)
    except blockrun_deck.BlockRunError as error:
        raise RuntimeError(str(error)) from None
    return {name: (text, cpu) for name, (text, cpu, _) in results.items()}
