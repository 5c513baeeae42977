# Output stage held at a level
import math
import os
import subprocess
import time

import benchenv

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
TAP_BIT = {"xb33": None, "xb8": 3, "xb4": 2, "xb2": 1, "xb1": 0}
PREDRIVER = ("d", "pug", "pdg")
STREAMS = ("ev", "od", "evp", "odp")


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


def flop_ic(netlist, data, vdd, prefix="xtx"):
    """Start the od and odp flops' slaves in the held data's state.

    The flops' slaves hold whatever the operating point picks while ck is low. A wrong
    pick flips d at the first edge, and the kick on the control lines takes about a
    microsecond to leave the DAC's high-impedance output, so the state is forced here
    and the clocked run then has to keep it.
    """
    terms = []
    for name in ("od", "odp"):
        bit = data[name]
        for node, value in (("s", 1 - bit), ("q", bit)):
            path = benchenv.stage_net(netlist, "xr%s.%s" % (name, node))
            terms.append("v(%s.%s)=%g" % (prefix, path, value * vdd))
    return ".ic " + " ".join(terms)


def retimer_ic(netlist, data, vdd, prefix="xtx"):
    """Start all four retimers of txout in the state of the held data.

    A deck whose clock starts from a parked level takes the latches' or the flops'
    state from the operating point. A wrong pick drives the pad for a few periods and
    kicks the control lines, whose recovery outlasts a pulse response's window.
    """
    terms = []
    for name in ("ev", "evp"):
        bit = data[name]
        for node, value in (("m", bit), ("mb", 1 - bit)):
            path = benchenv.stage_net(netlist, "xr%s.%s" % (name, node))
            terms.append("v(%s.%s)=%g" % (prefix, path, value * vdd))
    return ".ic " + " ".join(terms) + flop_ic(netlist, data, vdd, prefix)[3:]


def probes(netlist, prefix="xtx"):
    """Predriver nodes of every branch: label -> ngspice vector."""
    found = {}
    for branch in BRANCHES:
        for node in PREDRIVER:
            label = "%s.%s" % (branch, node)
            found[label] = "v(%s.%s)" % (prefix, benchenv.stage_net(netlist, label))
    return found


def control_nets(prefix="xtx"):
    return ["vctlp", "vctln"] + ["%s_g%s%d" % (prefix, side, bit) for side in "pn" for bit in range(4)]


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


def expected(data, taps, oe=1, odt=0, level="high"):
    """Rails that the predriver nodes must sit at: label -> 0, 1, or None for either rail.

    With oe high, d is the branch's main or post stream (ev or evp with ck stopped high,
    od or odp with ck low), and pug and pdg are both its complement. With oe low the
    clock gate stops with the mux on the od pair, pug is off, and pdg is on for ODT and
    off for high impedance.
    """
    rails = {}
    pair = ("ev", "evp") if oe and level == "high" else ("od", "odp")
    for branch in BRANCHES:
        bit = TAP_BIT[branch]
        post = bit is not None and (taps >> bit) & 1
        d = data[pair[1] if post else pair[0]]
        if oe:
            pug = pdg = 1 - d
        else:
            pug, pdg = 1, 1 if odt else 0
        rails.update({branch + ".d": d, branch + ".pug": pug, branch + ".pdg": pdg})
    return rails


def check(point, rails, vdd, settle=None, limit=None):
    """Refuse a held point whose predriver is off its rail, or that has not settled.

    rails comes from expected(). The spread over the last WINDOW must stay within limit,
    or within SPREAD of the point's value named by settle. Returns the point.
    """
    needed = list(rails) + ["spread", "drift"] + ([settle] if settle else [])
    missing = [label for label in needed if label not in point]
    if missing:
        raise ValueError("held point lacks %s" % ", ".join(missing))
    off = []
    for label, rail in rails.items():
        volts = point[label]
        targets = (0.0, vdd) if rail is None else (rail * vdd,)
        if min(abs(volts - target) for target in targets) > RAIL * vdd:
            off.append("%s at %.3f V" % (label, volts))
    if off:
        raise ValueError("predriver off its rail: %s" % ", ".join(off))
    if point["drift"] > DRIFT_V:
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


def run(jobs, tool, limit=2):
    """Run (name, deck path) jobs on at most limit ngspice processes: name -> (stdout, CPU s)."""
    waiting = list(jobs)
    running = {}
    results = {}
    failures = []
    while waiting or running:
        while waiting and len(running) < limit:
            name, path = waiting.pop(0)
            folder = os.path.dirname(os.path.abspath(path))

            # Expand the kit's per-instance models in HSPICE mode
            with open(os.path.join(folder, ".spiceinit"), "w") as f:
                f.write("set ngbehavior=hs\n")
            log = open(path + ".log", "w")
            process = subprocess.Popen(["ngspice", "-b", os.path.basename(path)], stdout=log,
                                       stderr=subprocess.STDOUT, cwd=folder)
            running[process.pid] = (name, path, log, time.monotonic())
            print("%s: started %s" % (tool, name), flush=True)
        pid, status, usage = os.wait4(-1, 0)
        if pid not in running:
            continue
        name, path, log, started = running.pop(pid)
        log.close()
        cpu = usage.ru_utime + usage.ru_stime
        with open(path + ".log") as f:
            text = f.read()
        code = os.waitstatus_to_exitcode(status)
        if code != 0:
            failures.append("%s: ngspice exited with %d, see %s.log" % (name, code, path))
        for bad in ("timestep too small", "singular matrix", "no such vector"):
            if bad in text.lower():
                failures.append("%s: ngspice reported '%s', see %s.log" % (name, bad, path))
                break
        results[name] = (text, cpu)
        print("%s: %s took %.1f CPU s (%.1f s wall)" % (tool, name, cpu, time.monotonic() - started), flush=True)
    if failures:
        raise RuntimeError("; ".join(failures))
    return results
