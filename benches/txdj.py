#!/usr/bin/env python3
# Transmitter jitter bench
import argparse
import math
import os
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import benchenv  # noqa: E402
import jitter  # noqa: E402
import measure  # noqa: E402
from lane import CLOCK_EDGE, DATA_EDGE, DATA_SOURCE_OHM, T_RST, Deck, run, word_phase  # noqa: E402

UI = 500e-12
WORD = 4e-9
CELLS = ("txclk", "ser8", "txctl", "txout", "zqdac", "pad")
DRIVER = "xtx.xdrv"
LAUNCH = "xtx.ck"
TAP = 0
BRANCHES = {"xb33": None, "xb8": 3, "xb4": 2, "xb2": 1, "xb1": 0}
NODES = ["ck_g", "ckb_g", "ev_r", "od_r", "evp_r", "odp_r"]
NODES += ["%s.%s" % (branch, node) for branch in BRANCHES
          for node in ("d", "pu1", "pu2", "pug", "pd1", "pd2", "pdg")]
RETIMERS = {"ev": "xrev", "evp": "xrevp", "od": "xrod", "odp": "xrodp"}

# Plan limits and the design's own margins
# latch_delay_ps is printed with no bound, because the latches open on ck_g, which trails
# ser8's launch edge by the clock gate's delay. data_lead_ps bounds them against their mux clock.
LIMITS = {"data_lead_ps": (100, None), "flop_cq_ps": (None, 400), "max_tau_ps": (None, 100),
          "pad_skew_ps": (-5, 5)}
MARGINS = {"retimer_hold_ps": (50, None)}


def driver_nodes(netlist, driver=DRIVER):
    """Probed nets inside the driver's txout, keyed by the name that their figures take."""
    return {node.replace(".", "_"): "%s.%s" % (driver, benchenv.stage_net(netlist, node)) for node in NODES}


def retimer_inputs(netlist, driver=DRIVER):
    """The nets at the retimers' own inputs, behind their hold delay, keyed by stream."""
    return {stream: "%s.%s" % (driver, benchenv.stage_net(netlist, retimer + ".db"))
            for stream, retimer in RETIMERS.items()}


def mux_streams(branch, tap=TAP):
    """The retimed streams that a branch's mux passes at the tap code, the ck_g high half first.

    xb33 has no tap bit and always passes the main streams.
    """
    bit = BRANCHES[branch]
    if bit is not None and (tap >> bit) & 1:
        return "evp_r", "odp_r"
    return "ev_r", "od_r"


def retiming(time, waves, nodes, launch, vdd, t_start, t_stop, tap=TAP):
    """Return each branch's data lead over its mux clock and the retimers' worst delays, in seconds.

    On the schematic every mux takes the bundle nets, so the branches' leads agree.
    """
    def wave(name):
        return waves["v(%s)" % nodes[name]]

    threshold = vdd / 2
    span = (threshold, t_start, t_stop)
    found = []
    for branch in BRANCHES:
        high, low = mux_streams(branch, tap)
        leads = [jitter.data_lead(time, wave(high), wave("ck_g"), wave("ckb_g"), *span, high=True),
                 jitter.data_lead(time, wave(low), wave("ck_g"), wave("ckb_g"), *span, high=False)]
        found.append(("%s_lead" % branch, min(lead["worst_s"] for lead in leads)))
    found.append(("data_lead", min(value for _, value in found)))
    found.append(("latch_delay", max(jitter.latch_delay(time, wave(name), wave("ck_g"), launch, *span)["worst_s"]
                                     for name in ("ev_r", "evp_r"))))
    found.append(("flop_cq", max(jitter.flop_delay(time, wave(name), wave("ck_g"), *span)["worst_s"]
                                 for name in ("od_r", "odp_r"))))
    return found


def retimer_windows(time, waves, nodes, inputs, vdd, t_start, t_stop):
    """Return each retimer's setup and hold against its closing ck_g edge, and the worst of each, in seconds.

    The ev and evp latches close and the od and odp flops take their input on the rising edge of ck_g.
    """
    clock = waves["v(%s)" % nodes["ck_g"]]
    setups, holds = [], []
    for stream in RETIMERS:
        window = jitter.retimer_window(time, waves["v(%s)" % inputs[stream]], clock, vdd / 2, t_start, t_stop)
        setups.append(("%s_setup" % stream, window["setup_s"]))
        holds.append(("%s_hold" % stream, window["hold_s"]))
    found = [pair for both in zip(setups, holds) for pair in both]
    found.append(("retimer_setup", min(value for _, value in setups)))
    found.append(("retimer_hold", min(value for _, value in holds)))
    return found


def bound_lines(lines, limits, source):
    values = dict(line.split(" = ") for line in lines)
    report = []
    for name, (low, high) in limits.items():
        value = float(values[name])
        met = (low is None or value >= low) and (high is None or value <= high)
        if low is not None and high is not None:
            bound = "from %g to %g ps" % (low, high)
        else:
            bound = "at least %g ps" % low if low is not None else "at most %g ps" % high
        report.append("txdj: %s is %s, %s is %s, %s" % (name, values[name], source, bound,
                                                        "met" if met else "NOT MET"))
    return report


def limit_lines(lines):
    """Progress lines that hold the printed figures against the specification's limits."""
    return bound_lines(lines, LIMITS, "the specification's limit")


def margin_lines(lines):
    """Progress lines that hold the retimers' figures against the design's own margins."""
    return bound_lines(lines, MARGINS, "the design's margin")


def figures(result, taus, timing=()):
    """Return the printed figures, and refuse any that is missing or not finite.

    timing holds (name, seconds) pairs from retiming and retimer_windows, printed in ps after the pad's figures.
    """
    values = [("dj_pct", 100 * result["dj_ui"], "%.3f"), ("dj_ps", 1e12 * result["dj_s"], "%.2f"),
              ("even_ui_ps", 1e12 * result["even_ui_s"], "%.2f"),
              ("odd_ui_ps", 1e12 * result["odd_ui_s"], "%.2f"),
              ("rise_offset_ps", 1e12 * result["rise_offset_s"], "%.2f"),
              ("fall_offset_ps", 1e12 * result["fall_offset_s"], "%.2f"),
              ("pad_skew_ps", 1e12 * (result["rise_offset_s"] - result["fall_offset_s"]), "%.2f"),
              ("crossings", result["crossings"], "%d")]
    values += [("%s_ps" % name, 1e12 * value, "%.1f") for name, value in timing]
    if not taus:
        raise ValueError("no predriver node was measured")
    values += [("%s_tau_ps" % name, 1e12 * tau, "%.1f") for name, tau in taus.items()]
    values.append(("max_tau_ps", 1e12 * max(taus.values()), "%.1f"))
    for name, value, _ in values:
        if not math.isfinite(value):
            raise ValueError("%s is not finite" % name)
    return [("%s = " + form) % (name, value) for name, value, form in values]


def fail(message):
    benchenv.fail("txdj", message)


def options():
    parser = argparse.ArgumentParser(description="transmitter jitter at the near-end pad")
    parser.add_argument("--words", type=int, default=22, help="8-bit words sent through ser8")
    parser.add_argument("--settle-ui", type=int, default=20, help="bits left out after the start-up words")
    parser.add_argument("--tmax", type=float, default=10e-12, help="largest time step (s)")
    args = parser.parse_args()
    if args.words < 4 or args.settle_ui < 0 or args.tmax <= 0:
        fail("options out of range")
    return args


def corner_codes(corner):
    path = os.path.join(ROOT, "benches/zcodes.toml")
    with open(path, "rb") as f:
        table = tomllib.load(f)
    if corner not in table:
        fail("no impedance codes for corner %s in %s" % (corner, path))
    return table[corner]


def far_end(deck, control=True):
    """The channel from dqn to a parked far-end stage at dqf, with the neighbours and strobe lines quiet.

    With control false the stage's txctl is left out, for a bench that drives its controls itself.
    """
    # Terminate the far end with a pad and a parked output stage
    # The stage's data and clock inputs are held, because with oe low only odt reaches the branches.
    for net in ("ev", "od", "evp", "odp", "ck"):
        deck.static("rx_%s" % net, 0)
    deck.static("rx_ckb", 1)
    deck.add("xfpad dqf frx vdd_pad 0 pad", "cw_fout dqf 0 15f")
    deck.add(*benchenv.output_stage("xodt", "rx_ev rx_od rx_evp rx_odp rx_ck rx_ckb",
                                    "rx_tap0 rx_tap1 rx_tap2 rx_tap3 rx_zcu0 rx_zcu1 rx_zcu2 rx_zcu3"
                                    " rx_zcd0 rx_zcd1 rx_zcd2 rx_zcd3 rx_zcd4"
                                    " rx_oe rx_odt vctlp vctln", "dqf", "vddq_rx vdd_rx 0", control))

    # Hold the neighbours and strobe lines quiet
    deck.add("xch dqn dqf an af bn bf stn stf scn scf 0 channel",
             "xpan an an_core vdd_pad 0 pad", "xpaf af af_core vdd_pad 0 pad",
             "xpbn bn bn_core vdd_pad 0 pad", "xpbf bf bf_core vdd_pad 0 pad",
             "v_an an_src 0 0", "r_an an_src an 50", "v_bn bn_src 0 0", "r_bn bn_src bn 50",
             "r_af af 0 50", "r_bf bf 0 50",
             "r_stn stn 0 50", "r_stf stf 0 50", "r_scn scn 0 50", "r_scf scf 0 50")


def build(env, codes, t_capture, words, tmax, table, nodes, inputs):
    deck = Deck("* transmitter jitter", env)
    for path in ("slice/txslice.spice", "channel/channel.spice"):
        deck.include(path)
    deck.add(".option num_threads=1 klu")

    # Add the supplies
    for name in ("vdd_tx", "vddq_tx", "vdd_rx", "vddq_rx", "vdd_pad"):
        deck.add("v%s %s 0 {vdd}" % (name, name))

    # Send clocks, reset and data as the lane does
    deck.add(*benchenv.clock_phases(1e-9, CLOCK_EDGE))
    deck.pwl("rstn", [(0.0, 0), (T_RST, 1)], DATA_EDGE, DATA_SOURCE_OHM)
    sent = measure.prbs(7, 8 * words, seed=0x7F)
    for bit in range(8):
        changes = [(0.0, sent[bit])]
        for word in range(1, words):
            changes.append((t_capture + (word - 1) * WORD + WORD / 2, sent[8 * word + bit]))
        deck.pwl("d%d" % bit, changes, DATA_EDGE, DATA_SOURCE_OHM)
    tstop = t_capture + words * WORD + 6e-9

    # Set the codes with pre-emphasis off
    for side in ("tx", "rx"):
        deck.code("%s_zcu" % side, codes["zcu"], 4)
        deck.code("%s_zcd" % side, codes["zcd"], 5)
    deck.code("tx_zpu", codes["zpu"], 6)
    deck.code("tx_zpd", codes["zpd"], 6)
    deck.code("tx_tap", TAP, 4)
    deck.code("rx_tap", 0, 4)
    for net, level in (("tx_oe", 1), ("tx_odt", 0), ("rx_oe", 0), ("rx_odt", 1)):
        deck.static(net, level)

    # Place the transmitting slice
    deck.add("xtx d0 d1 d2 d3 d4 d5 d6 d7 ck0 ck90 ck180 ck270 rstn"
             " tx_tap0 tx_tap1 tx_tap2 tx_tap3 tx_zcu0 tx_zcu1 tx_zcu2 tx_zcu3 tx_zcd0 tx_zcd1 tx_zcd2 tx_zcd3 tx_zcd4"
             " tx_zpu0 tx_zpu1 tx_zpu2 tx_zpu3 tx_zpu4 tx_zpu5 tx_zpd0 tx_zpd1 tx_zpd2 tx_zpd3 tx_zpd4 tx_zpd5"
             " tx_oe tx_odt dqn cq cqb ck250 vctlp vctln vddq_tx vdd_tx 0 txslice",
             "cl_ck250 ck250 0 10f", "cl_cq cq 0 30f", "cl_cqb cqb 0 30f",
             "cw_vctlp vctlp 0 50f", "cw_vctln vctln 0 50f")

    far_end(deck)

    # Write the waves with enough digits for sub-picosecond crossings
    probes = ["v(dqn)", "v(%s)" % LAUNCH] + ["v(%s)" % net for net in nodes.values()]
    probes += ["v(%s)" % net for net in inputs.values()]
    deck.add(".save %s" % " ".join(probes),
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
             "tran 1p %g 0 %g" % (tstop, tmax),
             "wrdata %s %s" % (table, " ".join(probes)),
             "quit", ".endc")
    return deck, sent, probes, tstop


def main():
    args = options()
    env = benchenv.environment("txdj", CELLS, ("SIGNOFF_CORNER", "SIGNOFF_VDD"))
    corner = env["SIGNOFF_CORNER"]
    vdd = env["vdd"]
    run_dir = env["SIGNOFF_DIR"]
    os.makedirs(run_dir, exist_ok=True)
    codes = corner_codes(corner)
    print("txdj: corner %s, codes zcu %d zpu %d zcd %d zpd %d, tap %d" % (
        corner, codes["zcu"], codes["zpu"], codes["zcd"], codes["zpd"], TAP), flush=True)

    # Find the word clock phase
    print("txdj: finding the word clock phase", flush=True)
    t_capture = word_phase(env, run_dir)
    print("txdj: first ck250 rising edge after reset at %.3f ns" % (t_capture * 1e9), flush=True)

    # Simulate the pattern
    table = os.path.join(run_dir, "txdj.dat")
    if os.path.exists(table):
        os.remove(table)
    nodes = driver_nodes(env["SIGNOFF_NETLIST"])
    inputs = retimer_inputs(env["SIGNOFF_NETLIST"])
    deck, sent, probes, tstop = build(env, codes, t_capture, args.words, args.tmax, table, nodes, inputs)
    print("txdj: simulating %d PRBS7 bits into the channel, time step at most %g ps"
          % (len(sent), args.tmax * 1e12), flush=True)
    cpu = run(deck, os.path.join(run_dir, "txdj.sp"), os.path.join(run_dir, "txdj.log"))
    print("txdj: ngspice took %.0f CPU s" % cpu, flush=True)

    # Read the waves
    print("txdj: measuring", flush=True)
    try:
        data = measure.read_wrdata(table, probes)
    except ValueError as error:
        fail(str(error))
    time = data["time"]
    if time[-1] < tstop * 0.999:
        fail("the transient stopped at %.3f ns of %.3f ns" % (time[-1] * 1e9, tstop * 1e9))

    # Measure the pad crossings after the start-up words and settling
    # The first two words may be lost to the serialiser's start-up. ser8 repeats the last
    # word after the pattern, so the window closes when the last bit would leave with no lag.
    t_start = t_capture + 2 * WORD + args.settle_ui * UI
    t_stop = t_capture + len(sent) * UI
    try:
        result = jitter.transmit_jitter(time, data["v(dqn)"], vdd / 4, UI, sent, t_capture, t_start, t_stop)
    except ValueError as error:
        fail("pad crossings: %s" % error)
    print("txdj: %d crossings over %d bits, %.1f ps after launch" % (
        result["crossings"], result["bits"], result["lag_s"] * 1e12), flush=True)

    # Measure every predriver node over the same span
    taus = {}
    for name, net in nodes.items():
        try:
            found = jitter.time_constant(time, data["v(%s)" % net], 0.0, vdd, t_start)
        except ValueError as error:
            fail("node %s: %s" % (net, error))
        taus[name] = found["tau_s"]
    slowest = max(taus, key=taus.get)
    print("txdj: slowest node %s, time constant %.1f ps" % (slowest, taus[slowest] * 1e12), flush=True)

    # Time the retimers and each branch's mux inputs over the same span
    try:
        timing = retiming(time, data, nodes, data["v(%s)" % LAUNCH], vdd, t_start, t_stop)
    except ValueError as error:
        fail("retimers and mux inputs: %s" % error)

    # Time each retimer's input against its closing edge
    try:
        timing += retimer_windows(time, data, nodes, inputs, vdd, t_start, t_stop)
        pair = jitter.pair_offset(time, data["v(%s)" % nodes["ck_g"]], data["v(%s)" % nodes["ckb_g"]], vdd / 2,
                                  t_start, t_stop)
        timing += [("clock_pair_rise", pair["rise_s"]), ("clock_pair_fall", pair["fall_s"])]
    except ValueError as error:
        fail("retimer and clock pair timing: %s" % error)
    found = dict(timing)
    thinnest = min(RETIMERS, key=lambda stream: found["%s_hold" % stream])
    print("txdj: thinnest retimer hold %s, %.1f ps after the closing ck_g edge"
          % (RETIMERS[thinnest], found["%s_hold" % thinnest] * 1e12), flush=True)

    # Print the figures after their limit checks
    try:
        lines = figures(result, taus, timing)
        checks = limit_lines(lines) + margin_lines(lines)
    except (KeyError, TypeError, ValueError) as error:
        fail("figures: %s" % error)
    print("\n".join(checks), flush=True)
    print("\n".join(lines))


if __name__ == "__main__":
    main()
