#!/usr/bin/env python3
# Strap resistance bench
import argparse
import math
import os
import re
import resource

import numpy

import benchenv
import deemph
import stagehold
import zcal
import zsweep

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STRAPS = os.path.join(ROOT, "build/layout/straps.txt")
KEYS = ("pad", "vddq", "vss", "island_vdd", "island_vss")
SERIES = ("pad", "vddq", "vss")
SHIFT_LIMIT_OHM = 1.0
DROP_LIMIT_MV = 20.0
ASSIGNMENT = re.compile(r"^(\w+)\s*=\s*(\S+)$")
MODES = (("pu", "pullup", "zcu", "zpu"), ("pd", "pulldown", "zcd", "zpd"))


class StrapError(ValueError):
    pass


def progress(text):
    print("straps: " + text, flush=True)


def fail(text):
    benchenv.fail("straps", text)


def read_straps(path):
    """Ohms of each strap from the layout's strap file: key -> value, with every key of KEYS once."""
    try:
        with open(path) as f:
            text = f.read()
    except OSError as error:
        raise StrapError("cannot read the strap file %s (%s)" % (path, error.strerror)) from None
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        where = "%s line %d" % (path, number)
        match = ASSIGNMENT.match(stripped)
        if not match:
            raise StrapError("%s is not 'name = ohms': %s" % (where, stripped))
        name, text_value = match.groups()
        if name not in KEYS:
            raise StrapError("%s names unknown strap %s (known: %s)" % (where, name, ", ".join(KEYS)))
        if name in values:
            raise StrapError("%s gives %s a second time" % (where, name))
        try:
            value = float(text_value)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise StrapError("%s gives %s a value that is not a number: %s" % (where, name, text_value))
        if value < 0:
            raise StrapError("%s gives %s a negative resistance: %s" % (where, name, text_value))
        values[name] = value
    missing = [name for name in KEYS if name not in values]
    if missing:
        raise StrapError("%s lacks %s" % (path, ", ".join(missing)))
    return values


def subckt_spans(lines, cell):
    """(first, last) line indices of every definition of cell: its .subckt line to its .ends line."""
    spans = []
    for index, line in enumerate(lines):
        words = line.lower().split()
        if words[:1] != [".subckt"] or words[1:2] != [cell]:
            continue
        ends = [k for k in range(index + 1, len(lines)) if lines[k].lower().split()[:1] == [".ends"]]
        if not ends:
            raise StrapError("subckt %s has no .ends" % cell)
        spans.append((index, ends[0]))
    return spans


def header_words(lines, first):
    """Words of a .subckt line and its continuation lines."""
    words = lines[first].split()
    for line in lines[first + 1:]:
        if not line.startswith("+"):
            break
        words += line[1:].split()
    return words


def inner_net(port):
    return "%s_metal" % port


def wrap(text, ohms):
    """The netlist with txout renamed and placed in a new txout of the same ports, the straps in series."""
    lines = text.splitlines()
    spans = subckt_spans(lines, "txout")
    if len(spans) != 1:
        raise StrapError("the netlist defines txout %d times, not once" % len(spans))
    if subckt_spans(lines, benchenv.STRAPPED_CELL):
        raise StrapError("the netlist already defines %s" % benchenv.STRAPPED_CELL)
    first, last = spans[0]
    ports = header_words(lines, first)[2:]
    if any("=" in word for word in ports):
        raise StrapError("txout takes parameters, which the wrapper does not pass on")
    for port in SERIES:
        if ports.count(port) != 1:
            raise StrapError("txout's port list holds %s %d times, not once" % (port, ports.count(port)))
        if inner_net(port) in ports:
            raise StrapError("txout already has a port %s" % inner_net(port))

    # Rename the extracted stage
    lines[first] = re.sub(r"^(\s*\.subckt\s+)txout\b", r"\g<1>" + benchenv.STRAPPED_CELL, lines[first], flags=re.I)
    lines[last] = re.sub(r"^(\s*\.ends\s+)txout\b", r"\g<1>" + benchenv.STRAPPED_CELL, lines[last], flags=re.I)

    # Wrap it with the straps in series
    inner = [inner_net(port) if port in SERIES else port for port in ports]
    wrapper = ["", "* txout with its straps' series resistance, written by benches/straps.py",
               ".subckt txout %s" % " ".join(ports),
               "%s %s %s" % (benchenv.STRAPPED_INSTANCE, " ".join(inner), benchenv.STRAPPED_CELL)]
    wrapper += ["rstrap_%s %s %s %.9g" % (port, port, inner_net(port), ohms[port]) for port in SERIES]
    wrapper += [".ends txout", ""]
    return "\n".join(lines[:last + 1] + wrapper + lines[last + 1:]) + "\n"


def series(text):
    """Resistance from each port of the wrapper txout to the same pin of the stage inside: port -> ohms.

    Ports wired straight through are left out. Any other port must reach its pin through exactly one
    resistor, and the wrapper may hold nothing but the stage and those resistors.
    """
    lines = text.splitlines()
    spans = subckt_spans(lines, "txout")
    if len(spans) != 1:
        raise StrapError("the netlist defines txout %d times, not once" % len(spans))
    first, last = spans[0]
    ports = header_words(lines, first)[2:]
    stages = []
    resistors = []
    for line in lines[first + 1:last]:
        words = line.split()
        if not words or words[0].startswith("*") or line.startswith("+"):
            continue
        kind = words[0][0].lower()
        if kind == "x":
            stages.append(words)
        elif kind == "r" and len(words) == 4:
            resistors.append(words)
        else:
            raise StrapError("the wrapper holds an unexpected line: %s" % line.strip())
    if len(stages) != 1 or stages[0][-1] != benchenv.STRAPPED_CELL:
        raise StrapError("the wrapper does not place %s exactly once" % benchenv.STRAPPED_CELL)
    pins = stages[0][1:-1]
    if len(pins) != len(ports):
        raise StrapError("the wrapper places %s with %d nets for %d ports"
                         % (benchenv.STRAPPED_CELL, len(pins), len(ports)))
    found = {}
    used = set()
    for port, pin in zip(ports, pins):
        if pin == port:
            continue
        between = [words for words in resistors if sorted(words[1:3]) == sorted((port, pin))]
        if len(between) != 1 or pins.count(pin) != 1 or pin in ports:
            raise StrapError("port %s does not reach its pin %s through exactly one resistor" % (port, pin))
        try:
            found[port] = float(between[0][3])
        except ValueError:
            raise StrapError("resistor %s has no plain value" % between[0][0]) from None
        used.add(between[0][0])
    stray = [words[0] for words in resistors if words[0] not in used]
    if stray:
        raise StrapError("the wrapper holds resistors off the ports: %s" % ", ".join(stray))
    return found


def check_wrapper(text, ohms):
    """Refuse a strapped netlist whose wrapper does not hold each strap of SERIES at its own port."""
    found = series(text)
    if set(found) != set(SERIES) or any(not math.isclose(found[port], ohms[port], abs_tol=1e-9) for port in SERIES):
        raise StrapError("the wrapper holds %s, not the straps as read (%s)"
                         % (found, ", ".join("%s %g" % (port, ohms[port]) for port in SERIES)))


def impedance(env, netlist, run_dir, codes, tag):
    """V/I at the chosen codes and the three pad levels of each mode: (mode, level) -> ohm."""
    points = [(mode, codes[coarse], codes[fine], level)
              for mode, _, coarse, fine in MODES for level in zsweep.LEVELS[mode]]
    table = zsweep.run(env["SIGNOFF_HEADER"], netlist, run_dir, env["vdd"], points, tag, tool="straps")
    return {(mode, level): table[(mode, coarse, fine, level)][0] for mode, coarse, fine, level in points}


def vdd_current(env, run_dir, codes):
    """Average vdd current of txout over whole clock cycles of deemph's pattern run, and its CPU s."""
    vdd = env["vdd"]
    args = argparse.Namespace(tap=deemph.PATTERN_TAP, gated=False, **{name: codes[name] for name in
                                                                        ("zcu", "zpu", "zcd", "zpd")})
    sequence = deemph.prbs7(deemph.PATTERN_BITS)
    os.makedirs(run_dir, exist_ok=True)
    path, wave, nodes, stop = deemph.pattern_deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], run_dir, vdd,
                                                  args, sequence)
    progress("running %d bits at 2 Gb/s, tap code %d, for txout's vdd current" % (len(sequence), args.tap))
    try:
        logs = stagehold.run([("pattern", path)], "straps", done=stagehold.DONE)
    except RuntimeError as error:
        fail(str(error))
    if not os.path.exists(wave):
        fail("ngspice wrote no waveform, see %s.log" % path)
    table = numpy.loadtxt(wave)
    if table.ndim != 2 or table.shape[1] != 2 * (4 + len(nodes)) or table[-1, 0] < 0.99 * stop:
        fail("waveform file is incomplete: %s" % wave)
    time, ck, idd = table[:, 0], table[:, 1], table[:, 7]

    # Average from the ninth rising ck edge to the 41st, as deemph's gated run does
    period = 2 * deemph.UI
    rising = [deemph.crossing(time, ck, vdd / 2, True, 1000e-12 + k * period - 100e-12)
              for k in (8, len(sequence) // 2)]
    if None in rising:
        fail("the clock did not run in the pattern")
    span = (time >= rising[0]) & (time <= rising[1])
    if span.sum() < 3:
        fail("fewer than three points between the pattern's clock edges")
    seconds = time[span][-1] - time[span][0]
    current = -numpy.trapezoid(idd[span], time[span]) / seconds
    if not current > 0:
        fail("txout drew no vdd current in the pattern (%g A)" % current)
    return current, logs["pattern"][1]


def verdict(value, limit):
    return "within" if value <= limit else "over"


def main():
    parser = argparse.ArgumentParser(description="txout impedance and island drop with the straps' resistance")
    parser.add_argument("--straps", default=STRAPS, help="strap file (default %(default)s)")
    args = parser.parse_args()

    env = benchenv.environment("straps", ("txctl", "txout", "zqdac", "pad"), ("SIGNOFF_VDD", "SIGNOFF_CORNER"))
    run_dir = env["SIGNOFF_DIR"]
    os.makedirs(run_dir, exist_ok=True)
    corner = env["SIGNOFF_CORNER"]
    progress("corner %s, vdd %g V" % (corner, env["vdd"]))

    # Read the straps and the corner's codes
    try:
        ohms = read_straps(args.straps)
        codes = zcal.table_codes(zcal.TABLE, corner)
    except ValueError as error:
        fail(str(error))
    progress("straps from %s: %s" % (args.straps, ", ".join("%s %g ohm" % (name, ohms[name]) for name in KEYS)))
    progress("codes zcu %d zpu %d zcd %d zpd %d from %s" % (codes["zcu"], codes["zpu"], codes["zcd"], codes["zpd"],
                                                            os.path.relpath(zcal.TABLE, ROOT)))

    # Write the strapped netlist and read its wrapper back
    with open(env["SIGNOFF_NETLIST"]) as f:
        plain_text = f.read()
    try:
        strapped_text = wrap(plain_text, ohms)
        check_wrapper(strapped_text, ohms)
    except StrapError as error:
        fail(str(error))

    # Both V/I runs integrate with Gear, as every zsweep deck does. Trapezoidal integration rang from
    # one time point to the next on the stage's vss behind a 0.1 ohm strap, and the held point then
    # failed its settling check.
    netlists = {}
    for tag, text in (("plain", plain_text), ("strapped", strapped_text)):
        netlists[tag] = os.path.join(run_dir, "cells_%s.spice" % tag)
        with open(netlists[tag], "w") as f:
            f.write(text)
    progress("netlists %s and %s" % (netlists["plain"], netlists["strapped"]))

    # Measure the V/I without and with the straps
    before = impedance(env, netlists["plain"], run_dir, codes, "plain")
    after = impedance(env, netlists["strapped"], run_dir, codes, "strapped")
    shifts = {}
    for mode, name, coarse, fine in MODES:
        progress("%s at code %d/%d: level, ohm plain, ohm strapped, shift" % (name, codes[coarse], codes[fine]))
        for level in zsweep.LEVELS[mode]:
            shift = after[(mode, level)] - before[(mode, level)]
            progress("  %5.3f vdd  %8.3f  %8.3f  %+7.3f" % (level, before[(mode, level)], after[(mode, level)], shift))
        shifts[name] = max(abs(after[(mode, level)] - before[(mode, level)]) for level in zsweep.LEVELS[mode])

    # Take the island's current from the pattern run
    current, pattern_cpu = vdd_current(env, os.path.join(run_dir, "pattern"), codes)
    drop_mv = 1e3 * current * (ohms["island_vdd"] + ohms["island_vss"])
    progress("txout draws %.3f mA from vdd in the pattern (%.1f CPU s)" % (1e3 * current, pattern_cpu))

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    progress("%.1f CPU s of ngspice" % (usage.ru_utime + usage.ru_stime))
    for name in ("pullup", "pulldown"):
        progress("%s shift %.3f ohm, %s %g ohm" % (name, shifts[name], verdict(shifts[name], SHIFT_LIMIT_OHM),
                                                  SHIFT_LIMIT_OHM))
    progress("island drop %.3f mV, %s %g mV" % (drop_mv, verdict(drop_mv, DROP_LIMIT_MV), DROP_LIMIT_MV))
    print("pullup_shift_ohm = %.3f" % shifts["pullup"])
    print("pulldown_shift_ohm = %.3f" % shifts["pulldown"])
    print("vdd_ma = %.3f" % (1e3 * current))
    print("island_drop_mv = %.3f" % drop_mv)


if __name__ == "__main__":
    main()
