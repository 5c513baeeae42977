#!/usr/bin/env python3
# Output stage jitter bench
import argparse
import math
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import benchenv  # noqa: E402
import jitter  # noqa: E402
import measure  # noqa: E402
import txdj  # noqa: E402
from lane import Deck, run  # noqa: E402

DATA = ("ev", "od", "evp", "odp")
UI = 500e-12
PERIOD = 2 * UI
FIRST_RISE = 1e-9
PATTERN_UI = 127
MIN_CROSSINGS = 63
MIN_SETTLE_UI = 4
CLOCK_TIMES = ("ck_fall_at_ps", "ckb_rise_at_ps", "ckb_fall_at_ps")
CELLS = ("txout",)
MIM = "sky130_fd_pr__cap_mim_m3_1"

# Edges, timing and output resistance of the blocks that drive the stage
# Printed by benches/stage_sources.py through `make stage-sources`, from ser8 and txclk driving txout's
# extraction (PRBS7 words, 2 ps steps) and DC sweeps of their output inverters. tests/test_stage.py
# holds this table to the saved output in tests/cases/stage_sources.txt. The resistances are the pull-up
# and pull-down equivalents over half the swing. Each stream has its own ramps (20-80% times) and its
# own launch for a rise and for a fall, because ser8's launch is set by the stream and the direction of
# its edge (on the island drawing at ss_hot, ev rises 278 to 280 ps and falls 360 ps after the ck rise at
# its pin, and no stream spreads by more than 2 ps in one direction). A launch runs from the ck rise to the
# crossing at the pin, and each clock time from the centre of the ck rise to the centre of the named edge
# (ckb's fall closes the period). The ramps and times are fitted so that the stage's pins here see the mean edges and
# crossings that ser8 and txclk gave them. Ramps equal to the pins' own edges came out up to 15 ps slower
# behind the source resistance, and centred clock edges brought ck's fall 16 ps early at ss_cold.
DRIVERS = {
    "ss_hot": dict(ev_rise_ps=126.2, ev_fall_ps=135.4, ev_rise_at_ps=289.9, ev_fall_at_ps=372.3,
                   od_rise_ps=117.8, od_fall_ps=122.2, od_rise_at_ps=261.9, od_fall_at_ps=329.5,
                   evp_rise_ps=92.5, evp_fall_ps=76.2, evp_rise_at_ps=298.5, evp_fall_at_ps=259.7,
                   odp_rise_ps=93.4, odp_fall_ps=77.1, odp_rise_at_ps=389.2, odp_fall_at_ps=321.6,
                   data_up_ohm=4530, data_down_ohm=4202, clock_up_ohm=875, clock_down_ohm=730,
                   clock_rise_ps=87.2, clock_fall_ps=66.0,
                   ck_fall_at_ps=500.4, ckb_rise_at_ps=499.2, ckb_fall_at_ps=999.9),
    "ss_cold": dict(ev_rise_ps=122.5, ev_fall_ps=118.8, ev_rise_at_ps=290.8, ev_fall_at_ps=404.7,
                    od_rise_ps=117.8, od_fall_ps=105.5, od_rise_at_ps=265.5, od_fall_at_ps=355.3,
                    evp_rise_ps=104.9, evp_fall_ps=58.7, evp_rise_at_ps=331.0, evp_fall_at_ps=255.7,
                    odp_rise_ps=104.7, odp_fall_ps=59.2, odp_rise_at_ps=434.4, odp_fall_at_ps=312.8,
                    data_up_ohm=5509, data_down_ohm=3297, clock_up_ohm=1058, clock_down_ohm=598,
                    clock_rise_ps=93.6, clock_fall_ps=53.3,
                    ck_fall_at_ps=512.4, ckb_rise_at_ps=499.4, ckb_fall_at_ps=1012.2),
    "ff_cold": dict(ev_rise_ps=80.9, ev_fall_ps=78.3, ev_rise_at_ps=160.2, ev_fall_at_ps=207.7,
                    od_rise_ps=78.1, od_fall_ps=69.9, od_rise_at_ps=146.5, od_fall_at_ps=186.5,
                    evp_rise_ps=71.1, evp_fall_ps=40.4, evp_rise_at_ps=178.6, evp_fall_at_ps=144.8,
                    odp_rise_ps=70.9, odp_fall_ps=40.8, odp_rise_at_ps=224.4, odp_fall_at_ps=176.5,
                    data_up_ohm=3653, data_down_ohm=2253, clock_up_ohm=661, clock_down_ohm=405,
                    clock_rise_ps=62.6, clock_fall_ps=40.8,
                    ck_fall_at_ps=507.4, ckb_rise_at_ps=499.5, ckb_fall_at_ps=1007.2),
}

# Output level and resistance of the zqdac at the stage's codes
# From the zqdac schematic, +-0.1 uA pushed into each output, by `eval $(build/venv/bin/python benches/simenv.py
# build/runs/stage/zqdac_CORNER CORNER --cells zqdac) && build/venv/bin/python benches/zqdac_rout.py` at ss_hot,
# ss_cold and ff_cold. The lines that txctl passes vctlp or vctln to take the same source.
ZQDAC = {
    "ss_hot": dict(zpu=42, zpd=45, vctlp_v=0.1572, vctlp_ohm=54150, vctln_v=1.5901, vctln_ohm=57500),
    "ss_cold": dict(zpu=39, zpd=51, vctlp_v=0.1828, vctlp_ohm=48565, vctln_v=1.6285, vctln_ohm=47100),
    "ff_cold": dict(zpu=30, zpd=41, vctlp_v=0.2796, vctlp_ohm=45030, vctln_v=1.7238, vctln_ohm=45900),
}


def fail(message):
    benchenv.fail("stage", message)


def options():
    parser = argparse.ArgumentParser(description="output stage jitter at the near-end pad")
    parser.add_argument("--settle-ui", type=int, default=20, help="bits left out after the start")
    parser.add_argument("--tail-ui", type=int, default=14, help="bits sent after one PRBS7 period")
    parser.add_argument("--tmax", type=float, default=10e-12, help="largest time step (s)")
    args = parser.parse_args()

    # Judge no crossing before the clock has run two periods with oe high
    # The clock gate's enable latch, the retiming latches and the flops' slaves take whatever state
    # the operating point gives them, and the pad carries the pattern only once they have been clocked.
    if args.settle_ui < MIN_SETTLE_UI:
        fail("--settle-ui must be at least %d, because the retimers fill on the first ck periods" % MIN_SETTLE_UI)
    if args.tail_ui < 2 or args.tmax <= 0:
        fail("options out of range")
    return args


def drivers(corner):
    if corner not in DRIVERS:
        fail("no ser8 and txclk edges for corner %s (have %s)" % (corner, ", ".join(DRIVERS)))
    return DRIVERS[corner]


def streams(bits):
    """Split a bit sequence into the stage's four inputs, one value for each ck period.

    Bit 2k goes out while ck is high in period k and bit 2k+1 while it is low. ev and od carry
    them, and evp and odp the bit sent before each (2k-1 and 2k), inverted, as ser8 drives
    them. The line idles at bit 0 before the sequence, which sets evp in period 0.
    """
    bits = [int(bit) for bit in measure._bits(bits, "bits", 4)]
    if len(bits) % 2:
        raise ValueError("bits has %d values, an even count is needed" % len(bits))
    even = bits[0::2]
    odd = bits[1::2]
    before = [bits[0]] + odd[:-1]
    return dict(ev=even, od=odd, evp=[1 - bit for bit in before], odp=[1 - bit for bit in even])


def changes(levels, first, initial, rise_at=0.0, fall_at=0.0):
    """Return (time, level) pairs that set level k at first + k * PERIOD, after the initial level.

    A change to 1 comes rise_at later and a change to 0 fall_at later.
    """
    result = [(0.0, initial)]
    for period, level in enumerate(levels):
        if level != result[-1][1]:
            result.append((first + period * PERIOD + (rise_at if level else fall_at), level))
    return result


def clock_changes(start, periods, inverted=False, width=UI):
    """Return (time, level) pairs of a clock that leaves its idle level at start + k * PERIOD for width.

    The idle level is low, or high when inverted.
    """
    active, idle = (0, 1) if inverted else (1, 0)
    result = [(0.0, idle)]
    for period in range(periods):
        result += [(start + period * PERIOD, active), (start + period * PERIOD + width, idle)]
    return result


def ramps(levels, rise, fall, high):
    """Return PWL points with linear edges centred on each change and the given 20-80% times."""
    if rise <= 0 or fall <= 0:
        raise ValueError("edge times must be positive")
    points = [(0.0, levels[0][1] * high)]
    for when, level in levels[1:]:
        length = (rise if level else fall) / 0.6
        start = when - length / 2
        if start <= points[-1][0]:
            raise ValueError("the change at %g s starts before the previous edge ends" % when)
        points += [(start, points[-1][1]), (start + length, level * high)]
    return points


def source(deck, net, points, up_ohm, down_ohm):
    # Drive the pin through the pull-up resistance while charging it and the pull-down while discharging
    # The resistance is picked by a condition, because max(x,0)/R+min(x,0)/R has no slope at x=0, which
    # left the pins floating at the operating point and sent ngspice into a transient op that stalled at ss_hot.
    text = " ".join("%.6g %.6g" % point for point in points)
    drive = "v(%s_src)-v(%s)" % (net, net)
    deck.add("v_%s %s_src 0 pwl(%s)" % (net, net, text),
             "b_%s %s_src %s i=(%s)/(%s>0 ? %g : %g)" % (net, net, net, drive, drive, up_ohm, down_ohm))


def probes(netlist):
    return {name: "v(%s)" % net for name, net in txdj.driver_nodes(netlist, "xdrv").items()}


def hold_caps(path, subckt):
    """The MIM hold capacitors of one schematic subcircuit: {net: [(plate, w, l), ...]}."""
    try:
        with open(path) as f:
            text = f.read()
    except OSError as error:
        raise ValueError("cannot read %s (%s)" % (path, error)) from None
    body = re.search(r"^\.subckt\s+%s\s.*?^\.ends\s+%s\s*$" % (subckt, subckt), text, re.M | re.S | re.I)
    if not body:
        raise ValueError("%s has no subckt %s" % (path, subckt))
    caps = {}
    for line in body.group(0).splitlines():
        fields = line.lower().split()
        if MIM not in fields:
            continue
        sizes = dict(field.split("=", 1) for field in fields[4:] if "=" in field)
        if len(fields) != 6 or fields[3] != MIM or set(sizes) != {"w", "l"}:
            raise ValueError("cannot read the capacitor line %r in %s" % (line, path))
        try:
            width, length = float(sizes["w"]), float(sizes["l"])
        except ValueError:
            raise ValueError("capacitor line %r in %s has a size that is not a number" % (line, path)) from None
        if not (width > 0 and length > 0 and math.isfinite(width * length)):
            raise ValueError("capacitor line %r in %s has a size out of range" % (line, path))
        caps.setdefault(fields[1], []).append((fields[2], width, length))
    if not caps:
        raise ValueError("subckt %s in %s has no %s" % (subckt, path, MIM))
    return caps


def zqdac_sources(corner, codes):
    if corner not in ZQDAC:
        fail("no zqdac output for corner %s (have %s)" % (corner, ", ".join(ZQDAC)))
    found = ZQDAC[corner]
    if (found["zpu"], found["zpd"]) != (codes["zpu"], codes["zpd"]):
        fail("the zqdac output at %s was measured at codes zpu %d zpd %d, the stage runs zpu %d zpd %d"
             " (rerun benches/zqdac_rout.py)" % (corner, found["zpu"], found["zpd"], codes["zpu"], codes["zpd"]))
    return found


def control_levels(codes, oe, odt):
    """Levels of the txctl outputs that txout takes, tap 0: 0 or 1 for a rail, vctlp or vctln for a finger line."""
    levels = {}
    for tap in range(4):
        levels["tap%d_t" % tap] = 0
        levels["tap%d_b" % tap] = 1
    levels["oe_t"] = oe
    levels["hz"] = int(not oe and not odt)
    for bit in range(4):
        levels["gp%d" % bit] = "vctlp" if codes["zcu"] >> bit & 1 else 1
    for bit in range(5):
        levels["gn%d" % bit] = "vctln" if codes["zcd"] >> bit & 1 else 0
    return levels


def hold(deck, block, net, caps, pin, plates):
    # Place a block's own hold capacitors of its pin on the bench net
    for index, (plate, width, length) in enumerate(caps.get(pin, [])):
        deck.add("xhold_%s_%s%d %s %s %s w=%g l=%g" % (block, net, index, net, plates[plate], MIM, width, length))


def controls(deck, name, levels, zqdac, caps):
    """Drive the txctl outputs of stage NAME from bench sources, with txctl's hold capacitors on each line."""
    plates = {"vddq": "vddq_tx" if name == "xdrv" else "vddq_rx", "vss": "0"}
    for pin, level in levels.items():
        net = "%s_%s" % (name, pin)
        if level in ("vctlp", "vctln"):
            deck.add("v_%s %s_src 0 dc %.6g" % (net, net, zqdac["%s_v" % level]),
                     "r_%s %s_src %s %.6g" % (net, net, net, zqdac["%s_ohm" % level]))
        else:
            deck.static(net, level)
        hold(deck, "ctl", net, caps, pin, plates)

    # Add this txctl's share of the vctlp and vctln hold
    for pin in ("vctlp", "vctln"):
        hold(deck, name, pin, caps, pin, plates)


def drive_inputs(deck, edges, bits, vdd):
    """Drive ck, ckb, ev, od, evp and odp from bench sources with the edges of txclk and ser8."""
    # Drive ck and ckb as txclk does, each edge placed after its period's ck rise
    periods = len(bits) // 2 + 2
    ck_fall, ckb_rise, ckb_fall = (edges[name] * 1e-12 for name in CLOCK_TIMES)
    clocks = dict(ck=clock_changes(FIRST_RISE, periods, width=ck_fall),
                  ckb=clock_changes(FIRST_RISE - PERIOD + ckb_fall, periods, inverted=True,
                                    width=PERIOD + ckb_rise - ckb_fall))
    for net, levels in clocks.items():
        source(deck, net, ramps(levels, edges["clock_rise_ps"] * 1e-12, edges["clock_fall_ps"] * 1e-12, vdd),
               edges["clock_up_ohm"], edges["clock_down_ohm"])

    # Launch every stream on the ck rise a period ahead of its selection, as ser8 does
    for net, levels in streams(bits).items():
        rise_at, fall_at = (edges["%s_%s_at_ps" % (net, edge)] * 1e-12 for edge in ("rise", "fall"))
        timed = changes(levels, FIRST_RISE - PERIOD, levels[0], rise_at, fall_at)
        points = ramps(timed, edges["%s_rise_ps" % net] * 1e-12, edges["%s_fall_ps" % net] * 1e-12, vdd)
        source(deck, net, points, edges["data_up_ohm"], edges["data_down_ohm"])


def build(env, codes, edges, zqdac, bits, tmax, table, nodes):
    deck = Deck("* output stage jitter", env)
    deck.include("cells/pad.spice")
    deck.include("channel/channel.spice")
    deck.add(".option num_threads=1 klu")
    vdd = env["vdd"]

    # Add the supplies
    for name in ("vdd_tx", "vddq_tx", "vdd_rx", "vddq_rx", "vdd_pad"):
        deck.add("v%s %s 0 {vdd}" % (name, name))

    drive_inputs(deck, edges, bits, vdd)

    # Drive vctlp and vctln as the zqdac does, with its hold capacitors
    # Behind 44 to 77 kohm alone each finger's kick would sit on a control line for hundreds of ns, so every
    # line also takes the MIM hold capacitors that zqdac and txctl place on it, read from their schematics.
    for net in ("vctlp", "vctln"):
        deck.add("v_%s %s_src 0 dc %.6g" % (net, net, zqdac["%s_v" % net]),
                 "r_%s %s_src %s %.6g" % (net, net, net, zqdac["%s_ohm" % net]),
                 "cw_%s %s 0 60f" % (net, net))
    caps = {block: hold_caps(os.path.join(ROOT, "cells", "%s.spice" % block), block) for block in ("txctl", "zqdac")}
    for net in ("vctlp", "vctln"):
        hold(deck, "dac", net, caps["zqdac"], net, {"vss": "0"})

    # Place the stage and its pad
    deck.add("xpad dqn rx vdd_pad 0 pad", "cw_out dqn 0 15f")
    deck.add(*benchenv.output_stage("xdrv", "ev od evp odp ck ckb",
                                    "tx_tap0 tx_tap1 tx_tap2 tx_tap3 tx_zcu0 tx_zcu1 tx_zcu2 tx_zcu3"
                                    " tx_zcd0 tx_zcd1 tx_zcd2 tx_zcd3 tx_zcd4 tx_oe tx_odt vctlp vctln",
                                    "dqn", "vddq_tx vdd_tx 0", control=False))
    controls(deck, "xdrv", control_levels(codes, oe=1, odt=0), zqdac, caps["txctl"])

    # Park the far-end stage with odt on
    txdj.far_end(deck, control=False)
    controls(deck, "xodt", control_levels(codes, oe=0, odt=1), zqdac, caps["txctl"])

    # Write the waves with enough digits for sub-picosecond crossings
    tstop = FIRST_RISE + len(bits) * UI + 1e-9
    saved = ["v(dqn)", "v(ck)", "v(ev)"] + list(nodes.values())
    deck.add(".save %s" % " ".join(saved),
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=16",
             "tran 1p %g 0 %g" % (tstop, tmax),
             "wrdata %s %s" % (table, " ".join(saved)),
             "rusage all", "quit", ".endc")
    return deck, saved, tstop


def pin_edges(time, wave, vdd, t_start):
    # Report the slowest 20-80% edges that reach a stage input
    found = jitter.time_constant(time, wave, 0.0, vdd, t_start)
    return 1e12 * math.log(4) * found["rise_tau_s"], 1e12 * math.log(4) * found["fall_tau_s"]


def main():
    args = options()
    env = benchenv.environment("stage", CELLS, ("SIGNOFF_CORNER", "SIGNOFF_VDD"))
    corner = env["SIGNOFF_CORNER"]
    vdd = env["vdd"]
    run_dir = env["SIGNOFF_DIR"]
    os.makedirs(run_dir, exist_ok=True)
    codes = txdj.corner_codes(corner)
    edges = drivers(corner)
    zqdac = zqdac_sources(corner, codes)
    nodes = probes(env["SIGNOFF_NETLIST"])
    print("stage: corner %s, codes zcu %d zpu %d zcd %d zpd %d, tap 0" % (
        corner, codes["zcu"], codes["zpu"], codes["zcd"], codes["zpd"]), flush=True)
    for net in DATA:
        print("stage: %s edges %.1f/%.1f ps, rising %.1f ps and falling %.1f ps after the ck rise" % (
            net, *(edges["%s_%s" % (net, name)] for name in ("rise_ps", "fall_ps", "rise_at_ps", "fall_at_ps"))),
            flush=True)
    print("stage: data behind %d/%d ohm, clock edges %.1f/%.1f ps behind %d/%d ohm" % (
        edges["data_up_ohm"], edges["data_down_ohm"], edges["clock_rise_ps"], edges["clock_fall_ps"],
        edges["clock_up_ohm"], edges["clock_down_ohm"]), flush=True)
    print("stage: ck falls at %.1f ps, ckb rises at %.1f ps and falls at %.1f ps"
          % tuple(edges[name] for name in CLOCK_TIMES), flush=True)
    print("stage: vctlp %.4f V behind %.0f ohm, vctln %.4f V behind %.0f ohm" % (
        zqdac["vctlp_v"], zqdac["vctlp_ohm"], zqdac["vctln_v"], zqdac["vctln_ohm"]), flush=True)

    # Simulate one PRBS7 period after settling
    count = args.settle_ui + PATTERN_UI + args.tail_ui
    count += count % 2
    sent = measure.prbs(7, count, seed=0x7F)
    table = os.path.join(run_dir, "stage.dat")
    if os.path.exists(table):
        os.remove(table)
    try:
        deck, saved, tstop = build(env, codes, edges, zqdac, sent, args.tmax, table, nodes)
    except ValueError as error:
        fail("deck: %s" % error)
    print("stage: simulating %d PRBS7 bits into the channel, time step at most %g ps"
          % (count, args.tmax * 1e12), flush=True)
    cpu = run(deck, os.path.join(run_dir, "stage.sp"), os.path.join(run_dir, "stage.log"))
    print("stage: transient took %.0f CPU s" % cpu, flush=True)

    # Read the waves
    try:
        data = measure.read_wrdata(table, saved)
    except ValueError as error:
        fail(str(error))
    time = data["time"]
    if time[-1] < tstop * 0.999:
        fail("the transient stopped at %.3f ns of %.3f ns" % (time[-1] * 1e9, tstop * 1e9))

    # Measure the pad crossings after settling
    # Bit 0 goes out on the first ck rise. The window closes when the last bit would leave with no lag.
    t_launch = FIRST_RISE
    t_start = t_launch + args.settle_ui * UI
    t_stop = t_launch + count * UI
    try:
        result = jitter.transmit_jitter(time, data["v(dqn)"], vdd / 4, UI, sent, t_launch, t_start, t_stop)
    except ValueError as error:
        fail("pad crossings: %s" % error)
    if result["crossings"] < MIN_CROSSINGS:
        fail("%d pad crossings, at least %d needed" % (result["crossings"], MIN_CROSSINGS))
    print("stage: %d crossings over %d bits, %.1f ps after the ck rise" % (
        result["crossings"], result["bits"], result["lag_s"] * 1e12), flush=True)

    # Check the edges that reach the stage's inputs
    try:
        for net in ("ck", "ev"):
            rise, fall = pin_edges(time, data["v(%s)" % net], vdd, t_start)
            print("stage: slowest %s edges at the pin, 20-80%% %.1f ps rising and %.1f ps falling"
                  % (net, rise, fall), flush=True)
    except ValueError as error:
        fail("input pins: %s" % error)

    # Measure every predriver node over the same span
    taus = {}
    for name, vector in nodes.items():
        try:
            found = jitter.time_constant(time, data[vector], 0.0, vdd, t_start)
        except ValueError as error:
            fail("node %s: %s" % (vector, error))
        taus[name] = found["tau_s"]

    # Print the figures
    try:
        lines = txdj.figures(result, taus)
    except (KeyError, TypeError, ValueError) as error:
        fail("figures: %s" % error)
    print("\n".join(lines))

if __name__ == "__main__":
    main()
