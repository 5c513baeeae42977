#!/usr/bin/env python3
# ser8 d window and demux rq window
import os
import sys

import numpy as np
import benchenv
import demux
import measure
import ser8

CELLS = ("txclk", "ser8", "dqsdly", "demux")
SEARCH = (-200e-12, 300e-12)
GROUPS = 3
PAIRS = 4
PREAMBLE = 3
RQ_STOP = 30e-9
MAX_LAG = 40


def fail(message):
    benchenv.fail("iowindow", message)


def probe_words(first_capture, setup_offsets, hold_offsets):
    """Words, d events and probes of one window run.

    Three PRBS7 words lead, to find the stream's latency. Each group of four words then moves the
    second word late by a setup offset and the fourth word early by a hold offset against the third
    word's capture edge, one offset for each bit pair, which holds one rising and one falling bit.
    Each probe is (kind, offset, word, bits).
    """
    if len(setup_offsets) != GROUPS * PAIRS or len(hold_offsets) != GROUPS * PAIRS:
        raise ValueError("a window run takes %d setup and %d hold offsets" % (GROUPS * PAIRS, GROUPS * PAIRS))
    bits = ser8.prbs7(8 * PREAMBLE)
    words = [bits[8 * k:8 * k + 8] for k in range(PREAMBLE)]
    offsets = [[-ser8.LAUNCH] * 8 for _ in range(PREAMBLE)]
    probes = []
    pattern = [0, 1] * 4
    flipped = [1 - bit for bit in pattern]
    for group in range(GROUPS):
        base = len(words)
        setup = [setup_offsets[group * PAIRS + bit // 2] for bit in range(8)]
        hold = [hold_offsets[group * PAIRS + bit // 2] for bit in range(8)]
        words += [pattern, flipped, pattern, flipped]
        offsets += [[-ser8.LAUNCH] * 8, [-value for value in setup], [-ser8.LAUNCH] * 8,
                    [value - ser8.WORD for value in hold]]
        for pair in range(PAIRS):
            pins = (2 * pair, 2 * pair + 1)
            probes.append(("setup", setup_offsets[group * PAIRS + pair], base + 1, pins))
            probes.append(("hold", hold_offsets[group * PAIRS + pair], base + 2, pins))
    edges = [first_capture + k * ser8.WORD for k in range(len(words) + 1)]
    return words, ser8.data_events(edges, words, offsets), probes, edges


def unique_lag(sent, received, limit):
    """The one shift at which received matches sent with no error."""
    sent = np.asarray(sent)
    received = np.asarray(received)
    matches = [lag for lag in range(limit) if lag + len(sent) <= len(received)
               and np.array_equal(received[lag:lag + len(sent)], sent)]
    if len(matches) != 1:
        raise ValueError("the preamble matches the stream at %d shifts, not one" % len(matches))
    return matches[0]


def window(results):
    """Smallest passing margin at the pins from (offset, passed, margin) probes of one kind.

    The probes must bracket the edge of the window: some fail, some pass, and every failing
    offset lies below every passing one. Returns the margin, the last failing and the first
    passing offset.
    """
    passed = [(offset, margin) for offset, ok, margin in results if ok]
    failed = [offset for offset, ok, _ in results if not ok]
    if not passed or not failed:
        raise ValueError("the probes never saw both a pass and a failure")
    last_fail = max(failed)
    first_pass = min(offset for offset, _ in passed)
    if last_fail >= first_pass:
        raise ValueError("a probe at %.1f ps failed above one that passed at %.1f ps"
                         % (last_fail * 1e12, first_pass * 1e12))
    return min(margin for _, margin in passed), last_fail, first_pass


def rq_delays(rck_rise, moves, after):
    """Delay of each rq move after the last rising rck edge before it, for moves after the given time."""
    delays = []
    for move in np.sort(np.asarray(moves, dtype=float)):
        before = rck_rise[rck_rise < move]
        if move > after and len(before):
            delays.append(move - before[-1])
    if not delays:
        raise ValueError("rq never moved after a rising rck edge")
    return np.array(delays)


def window_run(work, label, phase, setup_offsets, hold_offsets):
    vdd, first_capture, release = phase
    words, events, probes, edges = probe_words(first_capture, setup_offsets, hold_offsets)
    run = ser8.simulate(work, label, edges[len(words) - 1] + 8 * ser8.PERIOD, events)
    _, _, stream, _ = ser8.stream(run, vdd, release)
    sent = [bit for word in words for bit in word]
    try:
        lag = unique_lag(sent[:8 * PREAMBLE], stream, MAX_LAG)
    except ValueError as error:
        fail("%s: %s" % (label, error))
    got = stream[lag:lag + len(sent)]
    if len(got) < len(sent):
        fail("%s has too few slots" % label)

    # Take setup and hold at the pins, against the capture edge of ck250
    capture = measure.edges(run["time"], run["ck250"], vdd / 2, True)
    results = {"setup": [], "hold": []}
    for kind, offset, word, pins in probes:
        edge = capture[capture > edges[word] - 1e-9][0]
        margins = []
        for bit in pins:
            wave = run["d%d" % bit]
            moves = np.sort(np.concatenate([measure.edges(run["time"], wave, vdd / 2, True),
                                            measure.edges(run["time"], wave, vdd / 2, False)]))
            if kind == "setup":
                margins.append(edge - moves[moves < edge + 400e-12][-1])
            else:
                margins.append(moves[moves > edge - 400e-12][0] - edge)
        ok = all(got[8 * word + bit] == words[word][bit] for bit in pins)
        results[kind].append((offset, ok, max(margins)))
    return results


def d_window(work):
    quiet = [[(0, 0)] for _ in range(8)]

    # Find the ck250 phase after reset
    probe = ser8.simulate(work, "phase", ser8.RELEASE + 12e-9, quiet)
    vdd = ser8.supply(probe)
    rise = measure.edges(probe["time"], probe["ck250"], vdd / 2, True)
    rise = rise[rise > ser8.RELEASE]
    release = measure.edges(probe["time"], probe["rst"], vdd / 2, False)
    if len(rise) < 2 or len(release) != 1:
        fail("ck250 does not start once after the reset release")
    phase = (vdd, rise[0], release[0])

    # Search coarse, then fine between the last failure and the first pass
    count = GROUPS * PAIRS
    coarse = np.linspace(*SEARCH, count)
    seen = window_run(work, "coarse", phase, coarse, coarse)
    fine = {}
    for kind in ("setup", "hold"):
        try:
            _, low, high = window(seen[kind])
        except ValueError as error:
            fail("coarse %s search: %s" % (kind, error))
        fine[kind] = np.linspace(low, high, count + 2)[1:-1]
    more = window_run(work, "fine", phase, fine["setup"], fine["hold"])
    found = {}
    for kind in ("setup", "hold"):
        try:
            found[kind] = window(seen[kind] + more[kind])
        except ValueError as error:
            fail("%s search: %s" % (kind, error))
        margin, low, high = found[kind]
        print("iowindow: d %s fails at %.1f and passes at %.1f ps of source offset, %.1f ps at the pins"
              % (kind, low * 1e12, high * 1e12, margin * 1e12), flush=True)
    return found["setup"][0], found["hold"][0]


def rq_window(work, header, netlist, vdd):
    # Shorten the demux bench's run, which only needs some rck cycles after reset
    demux.STOP = RQ_STOP
    half = vdd / 2
    quiet = [(0.0, 0.0)]

    # Find the strobe clock edges, then drive the slicer outputs from PRBS7
    data = demux.simulate(work, "clocks", demux.deck(header, netlist, vdd, quiet, quiet,
                                                     os.path.join(work, "clocks.txt")))
    ckr_rise = measure.edges(data[:, 0], data[:, 1], half, True)
    ckf_rise = measure.edges(data[:, 0], data[:, 2], half, True)
    if len(ckr_rise) < 10 or len(ckf_rise) < 10:
        fail("only %d ckr and %d ckf edges, the line did not run" % (len(ckr_rise), len(ckf_rise)))
    pattern = demux.prbs7(2 * len(ckr_rise))
    q0 = demux.slicer_points(ckr_rise, pattern[0::2], vdd)
    q1 = demux.slicer_points(ckf_rise, pattern[1::2], vdd)
    data = demux.simulate(work, "pattern", demux.deck(header, netlist, vdd, q0, q1,
                                                      os.path.join(work, "pattern.txt")))

    # Time each rq move against the rising rck edge before it
    time = data[:, 0]
    rck_rise = measure.edges(time, data[:, 5], half, True)
    rck_fall = measure.edges(time, data[:, 5], half, False)
    rck_rise = rck_rise[rck_rise > demux.RESET_END]
    if len(rck_rise) < 4:
        fail("rck rose %d times after reset" % len(rck_rise))
    moves = np.concatenate([measure.edges(time, data[:, 6 + k], half, rising)
                            for k in range(4) for rising in (True, False)])
    try:
        delays = rq_delays(rck_rise, moves, demux.RESET_END)
    except ValueError as error:
        fail(str(error))
    highs = [rck_fall[rck_fall > edge][0] - edge for edge in rck_rise[:-1]]
    return delays, np.diff(rck_rise), np.array(highs)


def main():
    env = benchenv.environment("iowindow", CELLS, ("SIGNOFF_VDD",))
    folder = env["SIGNOFF_DIR"]
    print("iowindow: corner %s" % os.environ.get("SIGNOFF_CORNER", "unnamed"), flush=True)

    # ser8 d window
    work = os.path.join(folder, "ser8")
    os.makedirs(work, exist_ok=True)
    setup, hold = d_window(work)

    # demux rq window
    work = os.path.join(folder, "demux")
    os.makedirs(work, exist_ok=True)
    delays, periods, highs = rq_window(work, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["vdd"])

    print("d_setup_ps = %.1f" % (setup * 1e12))
    print("d_hold_ps = %.1f" % (hold * 1e12))
    print("rq_delay_min_ps = %.1f" % (delays.min() * 1e12))
    print("rq_delay_max_ps = %.1f" % (delays.max() * 1e12))
    print("rck_period_ps = %.1f" % (np.median(periods) * 1e12))
    print("rck_high_min_ps = %.1f" % (highs.min() * 1e12))


if __name__ == "__main__":
    main()
