#!/usr/bin/env python3
# Stage bench source table
import argparse
import math
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import benchenv  # noqa: E402
import jitter  # noqa: E402
import measure  # noqa: E402
import stage  # noqa: E402
from lane import CLOCK_EDGE, DATA_EDGE, DATA_SOURCE_OHM, T_RST, WORD, Deck, run, word_phase  # noqa: E402

CELLS = ("txclk", "ser8", "txout")
DATA = stage.DATA
CLOCKS = ("ck", "ckb")
STREAM_FIGURES = ("rise_ps", "fall_ps", "rise_at_ps", "fall_at_ps")
EDGES = tuple("%s_%s" % (net, name) for net in DATA for name in STREAM_FIGURES[:2]) + ("clock_rise_ps", "clock_fall_ps")
SHIFTS = tuple("%s_%s" % (net, name) for net in DATA for name in STREAM_FIGURES[2:]) + stage.CLOCK_TIMES
FORMS = {"%s_%s" % (net, name): "%.1f" for net in DATA for name in STREAM_FIGURES}
FORMS.update(data_up_ohm="%.0f", data_down_ohm="%.0f", clock_rise_ps="%.1f", clock_fall_ps="%.1f",
             ck_fall_at_ps="%.1f", ckb_rise_at_ps="%.1f", ckb_fall_at_ps="%.1f", clock_up_ohm="%.0f",
             clock_down_ohm="%.0f")
CLOCK_LABELS = dict(ck_fall_at_ps=("ck", "fall at"), ckb_rise_at_ps=("ckb", "rise at"),
                    ckb_fall_at_ps=("ckb", "next fall at"))
TOLERANCE = 0.02
TOOL = "stage_sources"

# PRBS7 words through ser8
# The ck edges depend on the data, because the clock inputs of ser8's flops load ck differently with
# their data. Two fixed words gave ck rises of 70.0 and 79.5 ps at ss_hot, so the blocks send PRBS
# words as the lane does.
WORDS = 7
SKIPPED_WORDS = 2
BLOCKS_TMAX = 2e-12
MIN_EDGES = 4
MAX_LAUNCH_SPREAD_PS = 10

# Bench sources fitted to the pins
BENCH_BITS = 48
BENCH_TMAX = 2e-12
MAX_TRIALS = 5
FIT_EDGE = 0.005
FIT_SHIFT_PS = 0.5

SWEEP_POINTS = 200
SLICE_NETS = DATA + CLOCKS + ("rst",)
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
SECTION = re.compile(r"^\[([a-z][a-z0-9_]*)\]$")
TOKEN = re.compile(r"[^\s{]*\{[^}]*\}\S*|\S+")


def fail(message):
    benchenv.fail(TOOL, message)


def options():
    parser = argparse.ArgumentParser(description="edges and output resistance of ser8 and txclk at txout's inputs")
    parser.add_argument("--check", metavar="FILE",
                        help="print the figures of a saved run and compare them with the table in benches/stage.py")
    return parser.parse_args()


# Saved output

def read_figures(text):
    """Figures of a printed run, keyed by corner and then by name.

    Progress lines, comments and blank lines are passed over. Anything else that is not a
    [corner] line or a known figure with a finite value is refused.
    """
    found = {}
    corner = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#") or line.startswith(TOOL + ":"):
            continue
        section = SECTION.match(line)
        if section:
            corner = section.group(1)
            if corner in found:
                raise ValueError("line %d repeats corner %s" % (number, corner))
            found[corner] = {}
            continue
        figure = FIGURE.match(line)
        if not figure or figure.group(1) not in FORMS:
            raise ValueError("line %d is garbled: %r" % (number, line))
        if corner is None:
            raise ValueError("line %d gives %s before any [corner] line" % (number, figure.group(1)))
        name = figure.group(1)
        try:
            value = float(figure.group(2))
        except ValueError:
            raise ValueError("line %d gives %s a value that is not a number: %r" % (number, name, line)) from None
        if not math.isfinite(value):
            raise ValueError("line %d gives %s a value that is not finite" % (number, name))
        if name in found[corner]:
            raise ValueError("line %d repeats %s at %s" % (number, name, corner))
        found[corner][name] = value
    if not found:
        raise ValueError("no [corner] line")
    return found


def compare(table, found, tolerance=TOLERANCE):
    """Every difference between the committed table and a run's figures, as sentences.

    A figure differs when it is off by more than tolerance of the table's value, or when
    either side lacks it or its corner.
    """
    problems = []
    for corner in sorted(set(table) | set(found)):
        if corner not in found:
            problems.append("%s has no figures in the run" % corner)
            continue
        if corner not in table:
            problems.append("%s has figures in the run but no row in the table" % corner)
            continue
        for name in FORMS:
            if name not in table[corner]:
                problems.append("%s %s is not in the table" % (corner, name))
            elif name not in found[corner]:
                problems.append("%s %s is missing from the run" % (corner, name))
            else:
                committed, measured = table[corner][name], found[corner][name]
                if abs(measured - committed) > tolerance * abs(committed):
                    problems.append("%s %s is %g in the table and %g in the run" % (corner, name, committed, measured))
        for name in sorted(set(table[corner]) - set(FORMS)):
            problems.append("%s %s in the table is no figure of the run" % (corner, name))
    return problems


def figure_lines(corner, figures):
    return ["[%s]" % corner] + [("%s = " + form) % (name, figures[name]) for name, form in FORMS.items()]


def check(path):
    try:
        with open(path) as f:
            text = f.read()
    except OSError as error:
        fail("cannot read %s (%s)" % (path, error))
    try:
        found = read_figures(text)
    except ValueError as error:
        fail("%s: %s" % (path, error))
    for corner, figures in found.items():
        missing = [name for name in FORMS if name not in figures]
        if missing:
            fail("%s: %s lacks %s" % (path, corner, ", ".join(missing)))
        print("\n".join(figure_lines(corner, figures)))
    problems = compare(stage.DRIVERS, found)
    for problem in problems:
        print("%s: %s" % (TOOL, problem), file=sys.stderr)
    if problems:
        fail("the table in benches/stage.py differs from %s by more than %g%%" % (path, 100 * TOLERANCE))
    print("%s: the table in benches/stage.py matches %s within %g%%" % (TOOL, path, 100 * TOLERANCE), flush=True)


# Output inverters

def subckts(text):
    """Subcircuits of a netlist: {name: (ports, defaults, [(instance, nodes, cell, params), ...])}."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    found = {}
    body = None
    for line in lines:
        tokens = TOKEN.findall(line.lower())
        if tokens[0] == ".subckt":
            ports = [token for token in tokens[2:] if "=" not in token]
            defaults = dict(token.split("=", 1) for token in tokens[2:] if "=" in token)
            body = found[tokens[1]] = (ports, defaults, [])
        elif tokens[0] == ".ends":
            body = None
        elif body is not None and tokens[0].startswith("x"):
            nodes = [token for token in tokens[1:] if "=" not in token]
            params = dict(token.split("=", 1) for token in tokens[1:] if "=" in token)
            body[2].append((tokens[0], nodes[:-1], nodes[-1], params))
    return found


def inverters_on(cells, cell, net, depth=0):
    """The inverters that drive net of cell, found through up to two levels of subcircuits.

    An inverter is a subcircuit named *_inv whose second port is its output.
    """
    found = []
    for _, nodes, child, params in cells[cell][2]:
        if child not in cells:
            continue
        ports, defaults, _ = cells[child]
        for position, node in enumerate(nodes):
            if node != net or position >= len(ports):
                continue
            if child.endswith("_inv"):
                if position == 1:
                    found.append((child, dict(defaults, **params)))
            elif depth < 2:
                found += inverters_on(cells, child, ports[position], depth + 1)
    return found


def output_inverters(netlist):
    with open(netlist) as f:
        cells = subckts(f.read())
    result = {}
    for cell, nets in (("ser8", DATA), ("txclk", CLOCKS)):
        if cell not in cells:
            raise ValueError("the netlist has no subckt %s" % cell)
        for net in nets:
            found = inverters_on(cells, cell, net)
            if len(found) != 1:
                raise ValueError("%s is driven by %d inverters in %s, one expected" % (net, len(found), cell))
            result[net] = found[0]
    return result


def equivalent_ohm(volts, amps, vdd, pull_up):
    """Mean of V/I across the driving device while the output moves over half the swing.

    amps is the current into the output. The pull-up charges the output from 0 to vdd/2 and
    the pull-down discharges it from vdd to vdd/2.
    """
    volts = np.asarray(volts, float)
    amps = np.asarray(amps, float)
    if pull_up:
        keep = volts <= vdd / 2 * (1 + 1e-9)
        across, current = vdd - volts[keep], -amps[keep]
    else:
        keep = volts >= vdd / 2 * (1 - 1e-9)
        across, current = volts[keep], amps[keep]
    if np.count_nonzero(keep) < 3:
        raise ValueError("the sweep holds %d points over half the swing" % np.count_nonzero(keep))
    if not np.all(current > 0):
        side = "pull-up" if pull_up else "pull-down"
        raise ValueError("the %s does not drive the output over half the swing" % side)
    ratio = across / current
    span = volts[keep]
    return float(np.sum((ratio[1:] + ratio[:-1]) / 2 * np.abs(np.diff(span))) / abs(span[-1] - span[0]))


def read_sweep(path, names):
    with open(path) as f:
        header = f.readline().split()
    missing = [name for name in names if name not in header]
    if missing:
        raise ValueError("%s has no %s" % (path, ", ".join(missing)))
    table = np.loadtxt(path, skiprows=1, ndmin=2)
    if table.shape[0] < 3 or table.shape[1] != len(header) or not np.all(np.isfinite(table)):
        raise ValueError("%s cannot be read as a sweep" % path)
    return table[:, 0], {name: table[:, header.index(name)] for name in names}


def sweep(env, run_dir, inverters):
    deck = Deck("* stage sources: output inverters of ser8 and txclk", env)
    vdd = env["vdd"]
    deck.add(".option num_threads=1", "vdd vdd 0 {vdd}", "vlow low 0 0", "vhigh high 0 {vdd}", "vsweep sweep 0 0")

    # Hold each inverter's input at a rail and move its output with one source
    currents = []
    for net, (cell, params) in inverters.items():
        text = " ".join("%s=%s" % item for item in sorted(params.items()))
        for side, level in (("up", "low"), ("down", "high")):
            deck.add("vm_%s_%s sweep y_%s_%s 0" % (side, net, side, net),
                     "x%s_%s %s y_%s_%s vdd 0 %s %s" % (side, net, level, side, net, cell, text))
            currents.append("i(vm_%s_%s)" % (side, net))
    table = os.path.join(run_dir, "sweep.dat")
    deck.add(".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
             "dc vsweep 0 %.6g %.6g" % (vdd, vdd / SWEEP_POINTS),
             "wrdata %s %s" % (table, " ".join(currents)),
             "rusage all", "quit", ".endc")
    if os.path.exists(table):
        os.remove(table)
    cpu = run(deck, os.path.join(run_dir, "sweep.sp"), os.path.join(run_dir, "sweep.log"))

    # Average the resistance over half the swing
    volts, amps = read_sweep(table, currents)
    ohms = {}
    for net in inverters:
        for side in ("up", "down"):
            ohms[(net, side)] = equivalent_ohm(volts, amps["i(vm_%s_%s)" % (side, net)], vdd, side == "up")
    return ohms, cpu


# Pin edges and timing

def swings(time, wave, vdd, t_start):
    """Every full 20-80% rise and fall after t_start, in seconds."""
    time, wave = measure._waveform(time, wave)
    keep = time >= t_start
    time, wave = time[keep], wave[keep]
    result = {}
    for rising, name in ((True, "rise"), (False, "fall")):
        near = measure.edges(time, wave, (0.2 if rising else 0.8) * vdd, rising)
        far = measure.edges(time, wave, (0.8 if rising else 0.2) * vdd, rising)
        back = np.concatenate([measure.edges(time, wave, level * vdd, not rising) for level in (0.2, 0.8)])
        spans = []
        for end in far:
            before = near[near < end]
            if before.size and not np.any((back > before[-1]) & (back < end)):
                spans.append(end - before[-1])
        result[name] = np.array(spans)
    return result


def launch_delays(time, data, clock, vdd, t_start):
    """Time from the last ck rise to each rising and each falling data crossing at vdd/2 after t_start."""
    rises = measure.edges(time, clock, vdd / 2, rising=True)
    crossings, directions = jitter.crossings(time, data, vdd / 2, t_start)
    delays = {"rise at": [], "fall at": []}
    for when, rising in zip(crossings, directions):
        before = rises[rises < when]
        if before.size:
            delays["rise at" if rising else "fall at"].append(when - before[-1])
    return {label: np.array(values) for label, values in delays.items()}


def clock_times(time, ck, ckb, vdd, t_start):
    """Times at vdd/2 of ck's fall, ckb's rise and ckb's next fall after each ck rise after t_start.

    ckb's next fall is the first after half a period, so that a fall just ahead of the ck rise
    still counts for the period it closes.
    """
    rises = measure.edges(time, ck, vdd / 2, rising=True)
    later = dict(ck_fall_at_ps=(measure.edges(time, ck, vdd / 2, rising=False), 0.0),
                 ckb_rise_at_ps=(measure.edges(time, ckb, vdd / 2, rising=True), 0.0),
                 ckb_fall_at_ps=(measure.edges(time, ckb, vdd / 2, rising=False), stage.UI))
    result = {name: [] for name in later}
    for when in rises[rises > t_start]:
        found = {name: crossings[crossings > when + after] for name, (crossings, after) in later.items()}
        if all(following.size for following in found.values()):
            for name, following in found.items():
                result[name].append(following[0] - when)
    return {name: np.array(values) for name, values in result.items()}


def pins(time, waves, vdd, t_start):
    """Mean edges and edge times at txout's inputs (ps), with each net's own figures.

    Each stream gets its own edges and its own launch for a rise and a fall. The clocks share
    their edges.
    """
    found = {}
    for net in DATA + CLOCKS:
        edges = swings(time, waves[net], vdd, t_start)
        if min(edges["rise"].size, edges["fall"].size) < MIN_EDGES:
            raise ValueError("%s swings fully %d times up and %d down after %.1f ns, %d each way needed"
                             % (net, edges["rise"].size, edges["fall"].size, t_start * 1e9, MIN_EDGES))
        found[net] = dict(rise=1e12 * edges["rise"], fall=1e12 * edges["fall"])
    figures = {}
    for edge in ("rise", "fall"):
        figures["clock_%s_ps" % edge] = float(np.mean(np.concatenate([found[net][edge] for net in CLOCKS])))

    # Time each stream's rising and falling launches from the ck rise
    # The sources give a stream one launch for each direction, so a stream whose launches in one
    # direction spread further than that can stand for is refused.
    for net in DATA:
        for label, delays in launch_delays(time, waves[net], waves["ck"], vdd, t_start).items():
            edge = label.split()[0]
            if delays.size < MIN_EDGES:
                raise ValueError("%s has %d launches that %s after %.1f ns, %d needed"
                                 % (net, delays.size, edge, t_start * 1e9, MIN_EDGES))
            spread = 1e12 * np.ptp(delays)
            if spread > MAX_LAUNCH_SPREAD_PS:
                raise ValueError("%s's launches that %s spread over %.1f ps, more than the %g ps allowed"
                                 % (net, edge, spread, MAX_LAUNCH_SPREAD_PS))
            found[net][label] = 1e12 * delays
        for label in ("rise", "fall", "rise at", "fall at"):
            figures["%s_%s_ps" % (net, label.replace(" ", "_"))] = float(np.mean(found[net][label]))

    # Time the clock edges from each ck rise
    for name, values in clock_times(time, waves["ck"], waves["ckb"], vdd, t_start).items():
        if values.size < MIN_EDGES:
            raise ValueError("%s found for %d ck periods after %.1f ns, %d needed"
                             % (name, values.size, t_start * 1e9, MIN_EDGES))
        figures[name] = float(np.mean(1e12 * values))
        net, label = CLOCK_LABELS[name]
        found[net][label] = 1e12 * values
    return figures, found


def report(label, found):
    for net, values in found.items():
        text = ", ".join("%s %.1f ps (%.1f to %.1f)" % (kind, np.mean(spread), np.min(spread), np.max(spread))
                         for kind, spread in values.items())
        print("%s: %s %s: %s" % (TOOL, label, net, text), flush=True)


# Blocks driving txout

def slice_wires():
    path = os.path.join(ROOT, "slice", "txslice.spice")
    with open(path) as f:
        text = f.read()
    found = {}
    for net in SLICE_NETS:
        match = re.search(r"^cw_\S+\s+%s\s+vss\s+(\S+)\s*$" % net, text, re.M)
        if not match:
            raise ValueError("%s has no wire estimate on %s" % (path, net))
        found[net] = match.group(1)
    return found


def stage_off(deck):
    # Place txout with its units off and oe high, so the clock gate, retimers and predrivers run
    deck.add(*benchenv.output_stage("xdrv", " ".join(DATA + CLOCKS),
                                    "tap0 tap1 tap2 tap3 zcu0 zcu1 zcu2 zcu3 zcd0 zcd1 zcd2 zcd3 zcd4"
                                    " oe odt vctlp vctln",
                                    "core", "vdd vdd 0", control=False))
    for pin, level in stage.control_levels(dict(zcu=0, zcd=0), oe=1, odt=0).items():
        deck.static("xdrv_%s" % pin, level)
    deck.static("vctlp", 1)
    deck.static("vctln", 0)
    deck.add("r_core core 0 50")


def transient(deck, run_dir, name, tstop, tmax):
    table = os.path.join(run_dir, "%s.dat" % name)
    saved = ["v(%s)" % net for net in DATA + CLOCKS]
    deck.add(".save %s" % " ".join(saved),
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=16",
             "tran 1p %g 0 %g" % (tstop, tmax),
             "wrdata %s %s" % (table, " ".join(saved)),
             "rusage all", "quit", ".endc")
    if os.path.exists(table):
        os.remove(table)
    cpu = run(deck, os.path.join(run_dir, "%s.sp" % name), os.path.join(run_dir, "%s.log" % name))
    data = measure.read_wrdata(table, saved)
    if data["time"][-1] < tstop * 0.999:
        raise ValueError("the %s transient stopped at %.3f ns of %.3f ns" % (name, data["time"][-1] * 1e9, tstop * 1e9))
    return data["time"], {net: data["v(%s)" % net] for net in DATA + CLOCKS}, cpu


def blocks(env, run_dir, t_capture):
    deck = Deck("* stage sources: ser8 and txclk driving txout", env)
    deck.add(".option num_threads=1 klu", "vdd vdd 0 {vdd}")

    # Clock txclk from the four phases, release reset and send words as the lane does
    deck.add(*benchenv.clock_phases(1e-9, CLOCK_EDGE))
    deck.pwl("rstn", [(0.0, 0), (T_RST, 1)], DATA_EDGE, DATA_SOURCE_OHM)
    sent = measure.prbs(7, 8 * WORDS, seed=0x7F)
    for bit in range(8):
        changes = [(0.0, sent[bit])]
        for word in range(1, WORDS):
            changes.append((t_capture + (word - 1) * WORD + WORD / 2, sent[8 * word + bit]))
        deck.pwl("d%d" % bit, changes, DATA_EDGE, DATA_SOURCE_OHM)

    # Place txclk, ser8 and txout with the slice's wires between them
    deck.add("xclk ck0 ck90 ck180 ck270 rstn ck ckb cq cqb rst vdd 0 txclk",
             "xser d0 d1 d2 d3 d4 d5 d6 d7 ck ckb rst ev od evp odp ck250 vdd 0 ser8",
             "cl_ck250 ck250 0 10f", "cl_cq cq 0 30f", "cl_cqb cqb 0 30f")
    for net, value in slice_wires().items():
        deck.add("cw_%s %s 0 %s" % (net, net, value))
    stage_off(deck)
    return transient(deck, run_dir, "blocks", t_capture + WORDS * WORD, BLOCKS_TMAX)


# Bench sources into txout

def bench(env, run_dir, edges, trial):
    deck = Deck("* stage sources: bench sources driving txout", env)
    deck.add(".option num_threads=1 klu", "vdd vdd 0 {vdd}")
    bits = measure.prbs(7, BENCH_BITS, seed=0x7F)
    stage.drive_inputs(deck, edges, bits, env["vdd"])
    stage_off(deck)
    tstop = stage.FIRST_RISE + len(bits) * stage.UI + stage.PERIOD
    return transient(deck, run_dir, "bench%d" % trial, tstop, BENCH_TMAX)


def next_trial(target, trials):
    """Ramps and edge times for the next bench run, from the runs so far.

    Each ramp moves by the secant through the last two runs (by the error alone after the
    first), because a pin's edge grows steadily with its source's ramp. The data delay and the
    clock edges' times move by their errors, because shifting a source's edge shifts its pin
    crossing by the same time.
    """
    settings, measured = trials[-1]
    result = dict(settings)
    for name in EDGES:
        error = target[name] - measured[name]
        slope = 1.0
        if len(trials) > 1:
            before, seen = trials[-2]
            if abs(measured[name] - seen[name]) > 1e-3 and abs(settings[name] - before[name]) > 1e-3:
                slope = (settings[name] - before[name]) / (measured[name] - seen[name])
        result[name] = max(0.2 * target[name], settings[name] + slope * error)
    for name in SHIFTS:
        result[name] = settings[name] + target[name] - measured[name]
    return result


def fitted(target, measured, names=EDGES + SHIFTS):
    for name in names:
        bound = FIT_EDGE * target[name] if name in EDGES else FIT_SHIFT_PS
        if not abs(measured[name] - target[name]) <= bound:
            return False
    return True


def main():
    args = options()
    if args.check:
        check(args.check)
        return
    env = benchenv.environment(TOOL, CELLS, ("SIGNOFF_CORNER", "SIGNOFF_VDD"))
    corner = env["SIGNOFF_CORNER"]
    vdd = env["vdd"]
    run_dir = env["SIGNOFF_DIR"]
    os.makedirs(run_dir, exist_ok=True)
    print("%s: corner %s, vdd %.3f V" % (TOOL, corner, vdd), flush=True)

    # Sweep the output inverters
    try:
        inverters = output_inverters(env["SIGNOFF_NETLIST"])
    except ValueError as error:
        fail(str(error))
    for net, (cell, params) in inverters.items():
        sizes = " ".join("%s=%s" % item for item in sorted(params.items()))
        print("%s: %s is driven by %s %s" % (TOOL, net, cell, sizes), flush=True)
    try:
        ohms, cpu = sweep(env, run_dir, inverters)
    except ValueError as error:
        fail("sweep: %s" % error)
    print("%s: DC sweeps took %.1f CPU s" % (TOOL, cpu), flush=True)
    for net in inverters:
        print("%s: %s pulls up through %.0f ohm and down through %.0f ohm" % (TOOL, net, ohms[(net, "up")],
                                                                            ohms[(net, "down")]), flush=True)
    figures = {}
    for kind, nets in (("data", DATA), ("clock", CLOCKS)):
        for side in ("up", "down"):
            figures["%s_%s_ohm" % (kind, side)] = float(np.mean([ohms[(net, side)] for net in nets]))

    # Measure the blocks at txout's inputs after the start-up words
    print("%s: finding the word clock phase" % TOOL, flush=True)
    t_capture = word_phase(env, run_dir)
    print("%s: simulating %d PRBS7 words through ser8 and txclk into txout, time step at most %g ps"
          % (TOOL, WORDS, BLOCKS_TMAX * 1e12), flush=True)
    try:
        time, waves, cpu = blocks(env, run_dir, t_capture)
        target, found = pins(time, waves, vdd, t_capture + SKIPPED_WORDS * WORD)
    except ValueError as error:
        fail("blocks: %s" % error)
    print("%s: blocks transient took %.0f CPU s" % (TOOL, cpu), flush=True)
    report("pin", found)

    # Fit the bench sources until the pins see the blocks' edges and timing
    # Ramps equal to the pins' own edges come out slower at the pin behind the source resistance, and
    # a rise and a fall lag their source by different times. Each ramp, each stream's launches and the
    # clock edges' times are therefore moved until the bench's pins match.
    settings = dict(target, **figures)
    trials = []
    for trial in range(MAX_TRIALS):
        try:
            time, waves, cpu = bench(env, run_dir, settings, trial)
            measured, found = pins(time, waves, vdd, stage.FIRST_RISE + 2 * stage.PERIOD)
        except ValueError as error:
            fail("bench run %d: %s" % (trial, error))
        misses = [name for name in EDGES + SHIFTS if not fitted(target, measured, (name,))]
        print("%s: bench run %d (%.0f CPU s), %d of %d figures off: %s" % (
            TOOL, trial, cpu, len(misses), len(EDGES + SHIFTS), ", ".join(
                "%s %.1f gives %.1f (want %.1f)" % (name, settings[name], measured[name], target[name])
                for name in misses) or "none"), flush=True)
        if not misses:
            break
        trials.append((dict(settings), measured))
        settings = dict(next_trial(target, trials), **figures)
    else:
        fail("the bench sources did not reach the blocks' pin edges in %d runs" % MAX_TRIALS)
    report("bench pin", found)

    print("\n".join(figure_lines(corner, settings)))


if __name__ == "__main__":
    main()
