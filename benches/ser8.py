#!/usr/bin/env python3
# ser8 serial stream and d window
import os
import subprocess
import sys

import numpy as np
import benchenv
import measure

NODES = ["ck0", "ck90", "ck180", "ck270", "src_ck0", "src_ck90", "src_ck180", "src_ck270"]
NODES += ["ck", "ck250", "rst", "ev", "od", "evp", "odp"]
NODES += ["d%d" % bit for bit in range(8)] + ["src_d%d" % bit for bit in range(8)]
CURRENTS = ("i(vclk)", "i(vser)")
PERIOD = 1e-9
WORD = 4e-9
UI = 0.5e-9
RELEASE = 4.15e-9
LAUNCH = 2e-9
D_EDGE = 80e-12
WORDS = 33
SEARCH_RUNS = 4
PROBES = 4


def fail(message):
    benchenv.fail("ser8", message)


def environment():
    env = benchenv.environment("ser8", ("txclk", "ser8"))
    return env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["SIGNOFF_DIR"]


def prbs7(count):
    state = 0x7F
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return bits


def pwl(events, vdd_name="{vdd}"):
    # turn (time, level) events into 80 ps edges
    points = []
    level = events[0][1]
    points.append("0 %s" % ("0" if level == 0 else vdd_name))
    for time, new in events[1:]:
        if new == level:
            continue
        start = time - D_EDGE / 2
        points.append("%.4e %s" % (start, "0" if level == 0 else vdd_name))
        points.append("%.4e %s" % (start + D_EDGE, "0" if new == 0 else vdd_name))
        level = new
    return "pwl(%s)" % " ".join(points)


def deck(header, netlist, table, stop, d_events):
    lines = ["* ser8 testbench", ".include %s" % header, ".include %s" % netlist, ""]

    # feed each block from its own supply
    lines += ["vclk vdd_clk 0 {vdd}", "vser vdd_ser 0 {vdd}", ""]

    # drive bench phases through 50 ohm
    lines += benchenv.clock_phases(PERIOD)
    lines.append("")

    # drive rst and d like standard cells
    lines.append("vsrc_rstn src_rstn 0 %s" % pwl([(0, 0), (RELEASE, 1)]))
    lines.append("rsrc_rstn src_rstn rstn 1k")
    for bit in range(8):
        lines.append("vsrc_d%d src_d%d 0 %s" % (bit, bit, pwl(d_events[bit])))
        lines.append("rsrc_d%d src_d%d d%d 1k" % (bit, bit, bit))
    lines.append("")

    # load blocks with next stages
    lines.append("xclk ck0 ck90 ck180 ck270 rstn ck ckb cq cqb rst vdd_clk 0 txclk")
    lines.append("xser d0 d1 d2 d3 d4 d5 d6 d7 ck ckb rst ev od evp odp ck250 vdd_ser 0 ser8")
    for name in ("ck", "ckb", "cq", "cqb"):
        lines.append("cmux_%s %s 0 30f" % (name, name))
    for name in ("ev", "od", "evp", "odp"):
        lines.append("cmux_%s %s 0 10f" % (name, name))
    lines.append("clogic_ck250 ck250 0 20f")
    lines.append("")

    # save pins and supply currents
    vectors = " ".join("v(%s)" % node for node in NODES)
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "set numdgt=16",
              "tran 1p %g 0 10p" % stop,
              "wrdata %s %s %s" % (table, vectors, " ".join(CURRENTS)),
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(work, label, stop, d_events):
    header, netlist = (os.path.abspath(os.environ[name]) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    table = os.path.join(work, label + ".dat")
    path = os.path.join(work, label + ".cir")
    with open(path, "w") as f:
        f.write(deck(header, netlist, table, stop, d_events))
    if os.path.exists(table):
        os.remove(table)
    print("ser8: running %s" % path, flush=True)
    run = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=work)
    log = os.path.join(work, label + ".log")
    with open(log, "w") as f:
        f.write(run.stdout + run.stderr)
    if run.returncode != 0 or not os.path.exists(table):
        fail("ngspice failed, see %s" % log)
    wave = benchenv.waves("ser8", table, NODES, CURRENTS)
    if wave["time"][-1] < stop * 0.999:
        fail("%s stopped at %g s" % (label, wave["time"][-1]))
    return wave


def level_at(wave, name, times, vdd):
    return (np.interp(times, wave["time"], wave[name]) > vdd / 2).astype(int)


def supply(wave):
    vdd = float(np.max(wave["ck0"]))
    if not 1.6 < vdd < 2.0:
        fail("supply level %g V is not a corner supply" % vdd)
    return vdd


def slots(wave, vdd, start):
    # Sample all four streams late in each ck period after start
    # Every stream is launched on the rising edge, ev sent first and od second.
    time = wave["time"]
    rise = measure.edges(time, wave["ck"], vdd / 2, True)
    rise = rise[rise > start]
    entries = []
    for edge, after in zip(rise, rise[1:]):
        sample = edge + 0.65 * (after - edge)
        entries.append((edge, sample, "ev", "evp"))
        entries.append(((edge + after) / 2, sample, "od", "odp"))
    return entries


def stream(wave, vdd, start):
    entries = slots(wave, vdd, start)
    times = np.array([entry[1] for entry in entries])
    main = np.array([level_at(wave, entry[2], entry[1], vdd) for entry in entries])
    post = np.array([level_at(wave, entry[3], entry[1], vdd) for entry in entries])
    starts = np.array([entry[0] for entry in entries])
    return starts, times, main, post


def data_events(edges, words, offsets):
    # move bit b of word k at edges[k] + offsets[k][b]
    events = [[(0, 0)] for _ in range(8)]
    for k, word in enumerate(words):
        for bit in range(8):
            events[bit].append((edges[k] + offsets[k][bit], word[bit]))
    return events


def align(sent, main, limit):
    best = None
    for lag in range(limit):
        if lag + len(sent) > len(main):
            break
        errors = int(np.sum(main[lag:lag + len(sent)] != sent))
        if best is None or errors < best[1]:
            best = (lag, errors)
    if best is None:
        fail("too few slots to align the stream")
    return best


def main():
    header, netlist, folder = environment()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    work = os.path.join(os.path.abspath(folder), "ser8")
    os.makedirs(work, exist_ok=True)
    quiet = [[(0, 0)] for _ in range(8)]

    # find ck250 phase after reset
    probe = simulate(work, "phase", RELEASE + 12e-9, quiet)
    vdd = supply(probe)
    time = probe["time"]
    ck250_rise = measure.edges(time, probe["ck250"], vdd / 2, True)
    ck250_rise = ck250_rise[ck250_rise > RELEASE]
    if len(ck250_rise) < 2:
        fail("ck250 does not run after reset")
    first_capture = ck250_rise[0]
    if abs(ck250_rise[1] - ck250_rise[0] - WORD) > 5e-12:
        fail("ck250 period is %g s" % (ck250_rise[1] - ck250_rise[0]))
    ck_fall = measure.edges(time, probe["ck"], vdd / 2, False)
    rst_cross = measure.edges(time, probe["rst"], vdd / 2, False)
    if len(rst_cross) != 1:
        fail("rst release not seen")
    release = rst_cross[0]
    capture_cycles = int(np.sum((ck_fall > release) & (ck_fall < first_capture)))
    print("reset_to_capture_falling_edges = %d" % capture_cycles)

    # send PRBS7 words
    bits = prbs7(WORDS * 8)
    words = [bits[8 * k:8 * k + 8] for k in range(WORDS)]
    edges = [first_capture + k * WORD for k in range(WORDS + 1)]
    offsets = [[-LAUNCH] * 8 for _ in range(WORDS)]
    stop = edges[WORDS - 1] + 4 * PERIOD
    wave = simulate(work, "prbs", stop, data_events(edges, words, offsets))
    starts, _, main_bits, post_bits = stream(wave, vdd, release)
    compared = len(bits) - 8
    sent = np.array(bits[:compared])
    lag, errors = align(sent, main_bits, 40)
    if lag % 2:
        fail("d0 leaves on od, not on ev")
    # The post streams carry the previous bit inverted
    post_errors = int(np.sum(post_bits[lag + 1:lag + compared] != 1 - sent[:-1]))
    latency = (starts[lag] - first_capture) / UI
    falls = measure.edges(wave["time"], wave["ck"], vdd / 2, False)
    first_bit_cycles = int(np.sum((falls > release) & (falls < starts[lag])))
    print("reset_to_first_bit_falling_edges = %d" % first_bit_cycles)
    print("bits = %d" % compared)
    print("errors = %d" % errors)
    print("post_errors = %d" % post_errors)
    print("latency_ui = %.2f" % latency)

    # measure stream delays from ck
    rises = measure.edges(wave["time"], wave["ck"], vdd / 2, True)
    worst = 0.0
    for name, reference in (("ev", rises), ("evp", rises), ("od", rises), ("odp", rises)):
        moves = np.concatenate([measure.edges(wave["time"], wave[name], vdd / 2, True),
                                measure.edges(wave["time"], wave[name], vdd / 2, False)])
        moves = moves[moves > edges[1]]
        if len(moves) < 20:
            fail("%s hardly moves" % name)
        delays = [move - reference[reference < move][-1] for move in moves]
        worst = max(worst, max(delays))
        print("%s_delay_min_ps = %.1f" % (name, min(delays) * 1e12))
        print("%s_delay_max_ps = %.1f" % (name, max(delays) * 1e12))
    print("stream_delay_ps = %.1f" % (worst * 1e12))

    # average supply currents
    window = (wave["time"] > edges[1]) & (wave["time"] < edges[WORDS - 2])
    span = wave["time"][window][-1] - wave["time"][window][0]
    total = 0.0
    for source, label in (("i(vclk)", "txclk"), ("i(vser)", "ser8")):
        current = -np.trapezoid(wave[source][window], wave["time"][window]) / span
        total += current
        print("%s_supply_ua = %.1f" % (label, current * 1e6))
    print("supply_mw = %.3f" % (total * vdd * 1e3))

    # measure input capacitance
    def input_cap(pin, source, resistance):
        rise = measure.edges(wave["time"], wave[source], vdd / 2, True)
        rise = rise[(rise > edges[1]) & (rise < edges[WORDS - 2])]
        charges = []
        for edge in rise:
            span = (wave["time"] > edge - 150e-12) & (wave["time"] < edge + 350e-12)
            current = (wave[source][span] - wave[pin][span]) / resistance
            charges.append(np.trapezoid(current, wave["time"][span]))
        if not charges:
            fail("no rising edge on %s" % pin)
        return float(np.mean(charges)) / vdd

    for pin in ("ck0", "ck90", "ck180", "ck270"):
        print("%s_input_ff = %.2f" % (pin, input_cap(pin, "src_" + pin, 50.0) * 1e15))
    print("d_input_ff = %.2f" % (np.mean([input_cap("d%d" % b, "src_d%d" % b, 1e3) for b in range(8)]) * 1e15))

    # search the d window around ck250
    if corner != "tt" and "--window" not in sys.argv:
        print("ser8: d window search runs at tt only, pass --window at %s" % corner)
        return
    short = 6
    toggles = [[(k + bit) % 2 for bit in range(8)] for k in range(short)]
    expect = np.array([value for word in toggles for value in word])
    bounds = {"setup": [-300e-12, 600e-12], "hold": [-300e-12, 600e-12]}
    seen = {"setup": None, "hold": None}
    for attempt in range(SEARCH_RUNS):
        trial = {name: np.linspace(low, high, PROBES + 2)[1:-1] for name, (low, high) in bounds.items()}

        # move word 2 late for setup and word 4 early for the hold of word 3
        # Each probe offset drives one rising and one falling bit, because the flop
        # needs more setup for rising data than for falling data.
        offsets = [[-LAUNCH] * 8 for _ in range(short)]
        offsets[2] = [-trial["setup"][bit // 2] for bit in range(8)]
        offsets[4] = [trial["hold"][bit // 2] - WORD for bit in range(8)]
        window_edges = [first_capture + k * WORD for k in range(short + 1)]
        label = "window%d" % attempt
        run = simulate(work, label, window_edges[short - 1] + 8 * PERIOD,
                       data_events(window_edges, toggles, offsets))
        _, _, run_main, _ = stream(run, vdd, release)
        got = run_main[lag:lag + 8 * short]
        if len(got) < 8 * short:
            fail("%s has too few slots" % label)
        good = got == expect
        if not (np.all(good[:16]) and np.all(good[32:])):
            fail("%s has errors in words that were not moved" % label)

        # take setup and hold at the pins
        capture = measure.edges(run["time"], run["ck250"], vdd / 2, True)
        setup_edge = capture[capture > window_edges[2] - 1e-9][0]
        hold_edge = capture[capture > window_edges[3] - 1e-9][0]
        margin = {"setup": [], "hold": []}
        for bit in range(8):
            d_wave = run["d%d" % bit]
            moves = np.sort(np.concatenate([measure.edges(run["time"], d_wave, vdd / 2, True),
                                            measure.edges(run["time"], d_wave, vdd / 2, False)]))
            margin["setup"].append(setup_edge - moves[moves < setup_edge + 400e-12][-1])
            margin["hold"].append(moves[moves > hold_edge - 400e-12][0] - hold_edge)
        for probe in range(PROBES):
            pair = (2 * probe, 2 * probe + 1)
            passed = {"setup": all(good[16 + bit] for bit in pair), "hold": all(good[24 + bit] for bit in pair)}
            for name in ("setup", "hold"):
                if passed[name]:
                    bounds[name][1] = min(bounds[name][1], trial[name][probe])
                    worst = max(margin[name][bit] for bit in pair)
                    seen[name] = worst if seen[name] is None else min(seen[name], worst)
                else:
                    bounds[name][0] = max(bounds[name][0], trial[name][probe])
        print("ser8: window run %d, setup fails at %.1f and passes at %.1f ps, hold fails at %.1f and passes at %.1f ps"
              % (attempt, bounds["setup"][0] * 1e12, bounds["setup"][1] * 1e12,
                 bounds["hold"][0] * 1e12, bounds["hold"][1] * 1e12), flush=True)

    # refuse a window that the probes never bracketed
    for name in ("setup", "hold"):
        if seen[name] is None or bounds[name][0] <= -300e-12 or bounds[name][1] >= 600e-12:
            fail("the %s search never saw both a pass and a failure" % name)
        if bounds[name][0] >= bounds[name][1]:
            fail("the %s search is not monotonic" % name)
    print("d_setup_ps = %.1f" % (seen["setup"] * 1e12))
    print("d_hold_ps = %.1f" % (seen["hold"] * 1e12))


if __name__ == "__main__":
    main()
