#!/usr/bin/env python3
# Lane bench
import argparse
import math
import os
import re
import resource
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402
import benchenv  # noqa: E402

UI = 500e-12
BIT_RATE = 1 / UI
WORD = 4e-9
WORDS = 34
T_RST = 6.3e-9
FIRST_WORD = 10e-9
WORD_GUARD = 1e-9
T_RRST = 9.3e-9
TAIL = 8e-9
SETTLE_UI = 20
CODE_SOURCE_OHM = 1000
DATA_SOURCE_OHM = 1000
DATA_EDGE = 80e-12
CLOCK_EDGE = 50e-12
CLOCK_PERIOD = 1e-9
CLOCK_START = 1e-9
NEIGHBOUR_EDGE = 50e-12
TMAX = 25e-12
CODE_WIDTHS = dict(zcu=4, zpu=6, zcd=5, zpd=6, tap=4, vsel=5, trim0=5, trim1=5, dly=6)


def fail(message):
    benchenv.fail("lane", message)


def environment():
    return benchenv.environment("lane", (), ("SIGNOFF_CORNER", "SIGNOFF_VDD"))


def parse_codes(text):
    # Read codes written as name=value pairs separated by commas
    codes = {}
    for item in text.split(","):
        name, _, value = item.partition("=")
        if name.strip() not in CODE_WIDTHS or not value.strip().isdigit():
            fail("cannot read code %r (want name=value with names %s)" % (item, ", ".join(CODE_WIDTHS)))
        codes[name.strip()] = int(value)
    return codes


def check_codes(codes):
    if not isinstance(codes, dict):
        fail("codes must be a dict, not %r" % (codes,))
    missing = [name for name in CODE_WIDTHS if name not in codes]
    if missing:
        fail("codes lack %s" % ", ".join(missing))
    checked = {}
    for name, width in CODE_WIDTHS.items():
        value = codes[name]
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
            fail("code %s is not an integer (%r)" % (name, value))
        code_bits(int(value), width)
        checked[name] = int(value)
    return checked


def code_bits(value, width):
    if not 0 <= value < 1 << width:
        fail("code %d does not fit in %d bits" % (value, width))
    return [(value >> bit) & 1 for bit in range(width)]


def supply(env):
    try:
        return float(env["vdd"] if "vdd" in env else env["SIGNOFF_VDD"])
    except (KeyError, TypeError, ValueError):
        fail("the environment gives no supply voltage (SIGNOFF_VDD)")


def effort(log, cpu):
    # Summarise ngspice's rusage report
    with open(log) as f:
        text = f.read()
    found = dict(cpu="%.0f" % cpu)
    for key, name in (("points", "Transient timepoints"), ("rejected", "Rejected timepoints"),
                      ("iterations", "Transient iterations")):
        match = re.search(r"^%s\s*=\s*([0-9]+)" % name, text, re.M)
        found[key] = match.group(1) if match else "?"
    return ("%(cpu)s CPU s, %(points)s time points, %(rejected)s rejected, "
            "%(iterations)s Newton iterations" % found)


class Deck:
    def __init__(self, title, env):
        self.lines = [title, ".include %s" % env["SIGNOFF_HEADER"], ".include %s" % env["SIGNOFF_NETLIST"]]
        self.vdd = supply(env)

    def add(self, *lines):
        self.lines.extend(lines)

    def include(self, path):
        self.add(".include %s" % os.path.join(ROOT, path))

    def static(self, net, level):
        # Tie a control input high or low through a source resistance
        self.add("v_%s %s_src 0 dc %s" % (net, net, "{vdd}" if level else "0"),
                 "r_%s %s_src %s %d" % (net, net, net, CODE_SOURCE_OHM))

    def code(self, prefix, value, width):
        for bit, level in enumerate(code_bits(value, width)):
            self.static("%s%d" % (prefix, bit), level)

    def pwl(self, net, changes, edge, ohm, high=None):
        # Drive a level sequence as a PWL source behind a resistor
        high = self.vdd if high is None else high
        points = []
        level = changes[0][1]
        points.append((0.0, level * high))
        for when, value in changes[1:]:
            if value == level:
                continue
            points.append((when, level * high))
            points.append((when + edge, value * high))
            level = value
        text = " ".join("%.6g %.6g" % point for point in points)
        self.add("v_%s %s_src 0 pwl(%s)" % (net, net, text),
                 "r_%s %s_src %s %g" % (net, net, net, ohm))

    def smooth(self, net, changes, edge, ohm):
        # Drive a level sequence as tanh edges behind a resistor, which set no breakpoints
        level = changes[0][1]
        terms = ["%d" % (2 * level)]
        for when, value in changes[1:]:
            if value == level:
                continue
            terms.append(("+" if value > level else "-") + smooth_edge(when + edge / 2, edge))
            level = value
        lines = ["".join(terms[at:at + 8]) for at in range(0, len(terms), 8)]
        self.add("bsrc_%s %s_src 0 v={vdd}/2*(%s" % (net, net, lines[0]), *["+ %s" % line for line in lines[1:]])
        self.add("+ )", "r_%s %s_src %s %g" % (net, net, net, ohm))

    def write(self, path):
        with open(path, "w") as f:
            f.write("\n".join(self.lines) + "\n.end\n")


def run(deck, path, log):
    path = os.path.abspath(path)
    deck.write(path)

    # Run in the deck's folder with the compatibility mode that keeps the kit's
    # per-instance models from making netlist expansion quadratic in size.
    # skywaterpdk skips checks while the kit is read, which took about 50 s off the lane's
    # start-up with the same operating point, and ng_nomodcheck skips each instance's model check.
    folder = os.path.dirname(path)
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write("set ngbehavior=hs\nset ng_nomodcheck\nset skywaterpdk\n")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", path], stdout=out, stderr=subprocess.STDOUT,
                                cwd=folder).returncode
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log) as f:
        text = f.read()
    if status != 0 or "simulation interrupted" in text or "Timestep too small" in text:
        fail("ngspice failed on %s (status %d), see %s" % (path, status, log))
    return after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime


def smooth_edge(centre, edge):
    # Step from 0 to 2 with the 10-90% time of a linear edge
    return "(1+tanh((time-%.6g)/%.6g))" % (centre, 0.8 * edge / 2.2)


def clocks(deck):
    # Four 1 GHz phases through 50 ohm
    deck.add(*benchenv.clock_phases(CLOCK_PERIOD, CLOCK_EDGE, CLOCK_START))


def word_phase(env, run_dir):
    # Find the word clock's rising edges after reset, as the logic would see them
    deck = Deck("* lane word clock phase", env)
    deck.add(".option num_threads=1")
    clocks(deck)
    deck.pwl("rstn", [(0.0, 0), (T_RST, 1)], DATA_EDGE, DATA_SOURCE_OHM)
    for bit in range(8):
        deck.static("d%d" % bit, 0)
    deck.add("xclk ck0 ck90 ck180 ck270 rstn ck ckb cq cqb rst vdd 0 txclk",
             "xser d0 d1 d2 d3 d4 d5 d6 d7 ck ckb rst ev od evp odp ck250 vdd 0 ser8",
             "cl_ck250 ck250 0 10f",
             "vdd vdd 0 {vdd}",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=16",
             "tran 10p 30n 0 10p",
             "wrdata %s v(ck250)" % os.path.join(run_dir, "phase.dat"),
             "quit", ".endc")
    run(deck, os.path.join(run_dir, "phase.sp"), os.path.join(run_dir, "phase.log"))
    data = measure.read_wrdata(os.path.join(run_dir, "phase.dat"), ["v(ck250)"])
    rising = measure.edges(data["time"], data["v(ck250)"], deck.vdd / 2, rising=True)
    rising = rising[rising > T_RST]
    if rising.size < 3:
        fail("ser8 gave %d ck250 edges after reset in 30 ns" % rising.size)
    period = np.diff(rising)
    if np.any(np.abs(period - WORD) > 50e-12):
        fail("ck250 period is not 4 ns after reset: %s" % period)
    return rising[0]


def smooth_clocks(deck):
    # Four 1 GHz phases through 50 ohm
    # The edges are smooth instead of piecewise linear because ngspice cuts its step to a tenth
    # after every source breakpoint, which cost the lane about a quarter of its time points.
    # The 10-90% time stays that of a 50 ps linear edge.
    omega = 2 * math.pi / CLOCK_PERIOD
    gain = 2.2 / (omega * 0.8 * CLOCK_EDGE)
    for pin, fraction in (("ck0", 0.0), ("ck90", 0.25), ("ck180", 0.5), ("ck270", 0.75)):
        centre = CLOCK_START + fraction * CLOCK_PERIOD + CLOCK_EDGE / 2
        deck.add("bsrc_%s src_%s 0 v={vdd}/2*(1+tanh(%.6g*sin(%.10g*(time-%.6g))))"
                 % (pin, pin, gain, omega, centre),
                 "rsrc_%s src_%s %s 50" % (pin, pin, pin))


def word_change(word):
    return FIRST_WORD + (word - 1) * WORD + WORD / 2


def neighbours(deck, tstop):
    # Seeded PRBS15 aggressors through 50 ohm, with smooth edges like the clocks
    count = int(tstop / UI) + 2
    for name, seed in (("an", 0x1ACE), ("bn", 0x2BAD)):
        stream = measure.prbs(15, count, seed=seed)
        deck.smooth(name, [(n * UI, stream[n]) for n in range(count)], NEIGHBOUR_EDGE, 50)


def lane(env, codes, run_dir):
    deck = Deck("* jester-dq lane", env)
    for path in ("slice/txslice.spice", "slice/rxslice.spice", "slice/strobe.spice", "channel/channel.spice"):
        deck.include(path)
    # Device bypass is left off. It cut device evaluation by a fifth at tt, but at ff_cold it
    # started the lane from a wrong operating point, with the strobe stuck and the pad held high.
    deck.add(".option num_threads=1 klu")

    # Supplies
    for name in ("vdd_tx", "vddq_tx", "vdd_rx", "vddq_rx", "vdd_st", "vddq_st", "vdd_amp", "vdd_load", "vdd_pad"):
        deck.add("v%s %s 0 {vdd}" % (name, name))

    # Clocks, resets and data
    smooth_clocks(deck)
    deck.smooth("rstn", [(0.0, 0), (T_RST, 1)], DATA_EDGE, DATA_SOURCE_OHM)
    deck.smooth("rrst", [(0.0, 1), (T_RRST, 0)], DATA_EDGE, DATA_SOURCE_OHM)
    # Words change midway between the expected ck250 edges, which figures() checks.
    sent = measure.prbs(7, 8 * WORDS, seed=0x7F)
    for bit in range(8):
        changes = [(0.0, sent[bit])]
        for word in range(1, WORDS):
            changes.append((word_change(word), sent[8 * word + bit]))
        deck.smooth("d%d" % bit, changes, DATA_EDGE, DATA_SOURCE_OHM)
    tstop = FIRST_WORD + WORDS * WORD + TAIL

    # Codes
    for side in ("tx", "rx", "st"):
        deck.code("%s_zcu" % side, codes["zcu"], 4)
        deck.code("%s_zcd" % side, codes["zcd"], 5)
    deck.code("tx_zpu", codes["zpu"], 6)
    deck.code("tx_zpd", codes["zpd"], 6)
    deck.code("tx_tap", codes["tap"], 4)
    deck.code("rx_vsel", codes["vsel"], 5)
    deck.code("rx_trim0", codes["trim0"], 5)
    deck.code("rx_trim1", codes["trim1"], 5)
    deck.code("rx_dly", codes["dly"], 6)
    for net, level in (("tx_oe", 1), ("tx_odt", 0), ("rx_oe", 0), ("rx_odt", 1), ("rx_cal", 0)):
        deck.static(net, level)

    # Transmitting slice and strobe transmitters
    deck.add("xtx d0 d1 d2 d3 d4 d5 d6 d7 ck0 ck90 ck180 ck270 rstn"
             " tx_tap0 tx_tap1 tx_tap2 tx_tap3 tx_zcu0 tx_zcu1 tx_zcu2 tx_zcu3 tx_zcd0 tx_zcd1 tx_zcd2 tx_zcd3 tx_zcd4"
             " tx_zpu0 tx_zpu1 tx_zpu2 tx_zpu3 tx_zpu4 tx_zpu5 tx_zpd0 tx_zpd1 tx_zpd2 tx_zpd3 tx_zpd4 tx_zpd5"
             " tx_oe tx_odt dqn cq cqb ck250 vctlp vctln vddq_tx vdd_tx 0 txslice",
             "cl_ck250 ck250 0 10f",
             "xstx cq cqb st_zcu0 st_zcu1 st_zcu2 st_zcu3 st_zcd0 st_zcd1 st_zcd2 st_zcd3 st_zcd4 vctlp vctln"
             " stn scn vddq_st vdd_st 0 strobe_tx",
             "cw_vctlp vctlp 0 50f", "cw_vctln vctln 0 50f")

    # Channel with neighbours and their pads
    deck.add("xch dqn dqf an af bn bf stn stf scn scf 0 channel",
             "xpan an an_core vdd_pad 0 pad", "xpaf af af_core vdd_pad 0 pad",
             "xpbn bn bn_core vdd_pad 0 pad", "xpbf bf bf_core vdd_pad 0 pad",
             "r_af af 0 50", "r_bf bf 0 50")
    neighbours(deck, tstop)

    # Strobe receiver and receiving slice
    deck.add("xsrx stf scf dqs vdd_load vdd_amp 0 strobe_rx",
             "xrx dqf dqs rx_dly0 rx_dly1 rx_dly2 rx_dly3 rx_dly4 rx_dly5 rrst rx_cal"
             " rx_vsel0 rx_vsel1 rx_vsel2 rx_vsel3 rx_vsel4 rx_trim00 rx_trim01 rx_trim02 rx_trim03 rx_trim04"
             " rx_trim10 rx_trim11 rx_trim12 rx_trim13 rx_trim14 rx_zcu0 rx_zcu1 rx_zcu2 rx_zcu3"
             " rx_zcd0 rx_zcd1 rx_zcd2 rx_zcd3 rx_zcd4"
             " rx_oe rx_odt vctlp vctln rq0 rq1 rq2 rq3 rck vref vddq_rx vdd_rx 0 rxslice")
    for net in ("rq0", "rq1", "rq2", "rq3", "rck"):
        deck.add("cl_%s %s 0 10f" % (net, net))

    # Run and write the waves
    probes = ["v(dqn)", "v(dqf)", "v(vref)", "v(rck)", "v(rq0)", "v(rq1)", "v(rq2)", "v(rq3)", "v(xrx.ckr)",
              "v(ck250)"]
    supplies = ["i(v%s)" % name for name in ("vdd_tx", "vddq_tx", "vdd_rx", "vddq_rx", "vdd_st", "vddq_st", "vdd_amp")]
    deck.add(".save %s" % " ".join(probes + supplies),
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=16",
             "tran 5p %g 0 %g" % (tstop, TMAX),
             "wrdata %s %s" % (os.path.join(run_dir, "lane.dat"), " ".join(probes + supplies)),
             "rusage all", "quit", ".endc")
    cpu = run(deck, os.path.join(run_dir, "lane.sp"), os.path.join(run_dir, "lane.log"))
    print("lane: %s" % effort(os.path.join(run_dir, "lane.log"), cpu), flush=True)
    return sent, probes, supplies, tstop


def capture(time, ck250, vdd):
    # Find the word clock after reset and check that no word changed near its edges
    rising = measure.edges(time, ck250, vdd / 2, rising=True)
    rising = rising[rising > T_RST]
    if rising.size < 3:
        raise ValueError("ser8 gave %d ck250 edges after reset" % rising.size)
    period = np.diff(rising)
    if np.any(np.abs(period - WORD) > 50e-12):
        raise ValueError("ck250 period is not 4 ns after reset: %s ns" % np.round(period * 1e9, 3))
    changes = np.array([word_change(word) for word in range(1, WORDS)])
    nearest = np.min(np.abs(changes[:, None] - rising[None, :]), axis=1)
    if np.any(nearest < WORD_GUARD):
        raise ValueError("a word changed %.0f ps from a ck250 edge" % (1e12 * nearest.min()))
    return float(rising[0])


def figures(env, run_dir, sent, probes, supplies, tstop):
    data = measure.read_wrdata(os.path.join(run_dir, "lane.dat"), probes + supplies)
    time = data["time"]
    if time[-1] < tstop - TMAX:
        fail("the transient stopped at %.3f ns of %.3f ns" % (time[-1] * 1e9, tstop * 1e9))
    vdd = supply(env)
    t_capture = capture(time, data["v(ck250)"], vdd)
    print("lane: first ck250 rising edge after reset at %.3f ns" % (t_capture * 1e9), flush=True)

    # Received bits at the falling edges of rck
    instants = measure.edges(time, data["v(rck)"], vdd / 2, rising=False)
    instants = instants[instants > T_RRST + 4e-9]
    received = []
    for when in instants:
        for bit in range(4):
            received.append(int(measure.sample(time, data["v(rq%d)" % bit], [when], vdd / 2)[0]))
    # Words before the third may be lost to the serialiser's start-up, so compare from there.
    result = measure.align(sent[16:], received, max_shift=len(received) - 16)

    # Eye at the far-end pad
    vref = float(np.median(data["v(vref)"][time > t_capture]))
    opening = measure.eye(time, data["v(dqf)"], UI, sent, t_capture, vref, settle_ui=SETTLE_UI,
                          max_delay_ui=48)

    # Energy over whole words after the start-up
    t_start = t_capture + 4 * WORD
    t_stop = t_start + int((tstop - 2e-9 - t_start) / WORD) * WORD
    def energy(names):
        pairs = [(vdd, -data["i(v%s)" % name]) for name in names]
        return measure.energy_pj_bit(time, pairs, BIT_RATE, t_start, t_stop)
    dq = energy(("vdd_tx", "vddq_tx", "vdd_rx", "vddq_rx"))
    strobe = energy(("vdd_st", "vddq_st", "vdd_amp"))

    # Strobe placement against the eye centre at the far-end pad
    centre = t_capture + opening["delay_s"] + 0.5 * UI
    strobes = measure.edges(time, data["v(xrx.ckr)"], vdd / 2, rising=True)
    strobes = strobes[strobes > t_capture + SETTLE_UI * UI]
    if strobes.size == 0:
        fail("no ckr edge after settling")
    offset = float(np.median((strobes - centre + UI / 2) % UI - UI / 2))

    return dict(bits=result["bits"],
                bit_errors=result["errors"],
                latency_bits=result["shift"],
                eye_height_mv=1e3 * opening["height"],
                eye_width_ui=opening["width_ui"],
                vref_mv=1e3 * vref,
                strobe_offset_ps=1e12 * offset,
                strobe_offset_ui=offset / UI,
                energy_pj_bit=dq + strobe / 16,
                energy_dq_pj_bit=dq,
                energy_strobe_pj_bit=strobe)


def run_lane(env, codes, run_dir):
    """Simulate the transistor lane at the environment's corner with the given codes.

    Returns the lane's figures as a dict and stops the program with a message when a
    simulation or a measurement fails.
    """
    codes = check_codes(codes)
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not env.get(name) or not os.path.isfile(env[name]):
            fail("%s names no file (%s)" % (name, env.get(name)))
    run_dir = os.path.abspath(run_dir)
    os.makedirs(run_dir, exist_ok=True)
    print("lane: corner %s, codes %s" % (env.get("SIGNOFF_CORNER", "?"), codes), flush=True)

    print("lane: simulating %d PRBS7 bits" % (8 * WORDS), flush=True)
    sent, probes, supplies, tstop = lane(env, codes, run_dir)

    print("lane: measuring", flush=True)
    try:
        return figures(env, run_dir, sent, probes, supplies, tstop)
    except ValueError as error:
        fail("measurement failed: %s" % error)


FORMATS = (("bits", "%d"), ("bit_errors", "%d"), ("latency_bits", "%d"), ("eye_height_mv", "%.2f"),
           ("eye_width_ui", "%.3f"), ("vref_mv", "%.1f"), ("strobe_offset_ps", "%.1f"),
           ("strobe_offset_ui", "%.4f"), ("energy_pj_bit", "%.3f"), ("energy_dq_pj_bit", "%.3f"),
           ("energy_strobe_pj_bit", "%.3f"))


def main():
    parser = argparse.ArgumentParser(description="Transistor lane at the corner of $SIGNOFF_HEADER")
    parser.add_argument("--codes", required=True,
                        help="every code as name=value pairs, for example zcu=3,zpu=30,...; the signoff "
                             "bench takes its codes from the logic trained on the model (benches/chain.py)")
    args = parser.parse_args()
    env = environment()
    codes = parse_codes(args.codes)

    result = run_lane(env, codes, env["SIGNOFF_DIR"])
    for name, form in FORMATS:
        print(("%s = " + form) % (name, result[name]))


if __name__ == "__main__":
    main()
