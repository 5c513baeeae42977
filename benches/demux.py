#!/usr/bin/env python3
# Demux bench
import os
import subprocess
import sys

import numpy as np
import benchenv
import measure

PERIOD = 1e-9
STROBE_START = 0.5e-9
STROBE_EDGE = 50e-12
SLICER_DELAY = 250e-12
SLICER_EDGE = 60e-12
RESET_END = 8e-9
STOP = 60e-9
CODE = 20
SETTLE_WORDS = 2
MAX_LATENCY = 8


def environment():
    env = benchenv.environment("demux", ("demux",), ("SIGNOFF_VDD",))
    return env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["SIGNOFF_DIR"], env["vdd"]


def prbs7(count, seed=0x5A):
    state = seed & 0x7F
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def pwl(points):
    return " ".join("%.5gp %.4g" % (t * 1e12, v) for t, v in points)


def strobe_points(vdd):
    points = [(0.0, 0.0)]
    t = STROBE_START
    while t + PERIOD < STOP:
        points += [(t, 0.0), (t + STROBE_EDGE, vdd), (t + PERIOD / 2, vdd),
                   (t + PERIOD / 2 + STROBE_EDGE, 0.0)]
        t += PERIOD
    return points


def slicer_points(edges, bits, vdd):
    # Change SLICER_DELAY after each clock edge, as the slicer's SR latch would
    points = [(0.0, 0.0)]
    level = 0.0
    for edge, bit in zip(edges, bits):
        start = edge + SLICER_DELAY
        points += [(start, level), (start + SLICER_EDGE, vdd * bit)]
        level = vdd * bit
    return points


def deck(header, netlist, vdd, q0, q1, output):
    lines = ["* dqsdly and demux",
             ".include %s" % header,
             ".include %s" % netlist,
             "",
             "* supplies",
             "vline vddl 0 {vdd}",
             "vmux vddm 0 {vdd}",
             "",
             "* strobe after dqsamp, 50 ohm and 50 ps edges",
             "vdqs srcdqs 0 pwl(%s)" % pwl(strobe_points(vdd)),
             "rdqs srcdqs dqs 50",
             "",
             "* line at a fixed code through 1 kohm"]
    for bit in range(6):
        lines += ["vcode%d code%d 0 %g" % (bit, bit, vdd * (CODE >> bit & 1)),
                  "rcode%d code%d dly%d 1k" % (bit, bit, bit)]
    lines += ["xline dqs dly0 dly1 dly2 dly3 dly4 dly5 ckr ckf vddl 0 dqsdly",
              "* two slicer clock inputs on each phase",
              "cslr ckr 0 20f",
              "cslf ckf 0 20f",
              "",
              "* slicer outputs and reset through 1 kohm",
              "vq0 srcq0 0 pwl(%s)" % pwl(q0),
              "vq1 srcq1 0 pwl(%s)" % pwl(q1),
              "rq0 srcq0 q0 1k",
              "rq1 srcq1 q1 1k",
              "vrst srcrst 0 pwl(0 %g %gp %g %gp 0)" % (vdd, RESET_END * 1e12, vdd,
                                                         (RESET_END + SLICER_EDGE) * 1e12),
              "rrst srcrst rrst 1k",
              "xmux q0 q1 ckr ckf rrst rq0 rq1 rq2 rq3 rck vddm 0 demux",
              "",
              "* logic inputs",
              "cl0 rq0 0 10f",
              "cl1 rq1 0 10f",
              "cl2 rq2 0 10f",
              "cl3 rq3 0 10f",
              "clk rck 0 10f",
              "",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "set numdgt=16",
              "save v(ckr) v(ckf) v(q0) v(q1) v(rck) v(rq0) v(rq1) v(rq2) v(rq3) vline#branch vmux#branch",
              "tran 10p %gn" % (STOP * 1e9),
              "wrdata %s v(ckr) v(ckf) v(q0) v(q1) v(rck) v(rq0) v(rq1) v(rq2) v(rq3) "
              "i(vline) i(vmux)" % output,
              "quit",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def simulate(work, name, text):
    path = os.path.join(work, name + ".cir")
    output = os.path.join(work, name + ".txt")
    if os.path.exists(output):
        os.remove(output)
    with open(path, "w") as f:
        f.write(text)
    print("demux: running %s" % name, flush=True)
    with open(os.path.join(work, name + ".log"), "w") as log:
        run = subprocess.run(["ngspice", "-b", path], stdout=log, stderr=subprocess.STDOUT, cwd=work)
    if run.returncode != 0 or not os.path.isfile(output):
        sys.exit("demux: ngspice failed in %s" % name)
    data = np.loadtxt(output, skiprows=1)
    if data.ndim != 2 or data.shape[1] < 12 or data[-1, 0] < STOP * 0.99:
        sys.exit("demux: %s output is short or garbled" % name)
    return data


def main():
    header, netlist, folder, vdd = environment()
    work = os.path.join(folder, "demux")
    os.makedirs(work, exist_ok=True)
    half = vdd / 2

    # Find the strobe clock edges with quiet slicer outputs
    quiet = [(0.0, 0.0)]
    data = simulate(work, "clocks", deck(header, netlist, vdd, quiet, quiet,
                                         os.path.join(work, "clocks.txt")))
    time = data[:, 0]
    ckr_rise = measure.edges(time, data[:, 1], half, True)
    ckf_rise = measure.edges(time, data[:, 2], half, True)
    ckf_rise = np.array([ckf_rise[ckf_rise > edge][0] for edge in ckr_rise if np.any(ckf_rise > edge)])
    ckr_rise = ckr_rise[:len(ckf_rise)]
    if len(ckr_rise) < 10:
        sys.exit("demux: only %d ckr edges, the line did not run" % len(ckr_rise))
    print("demux: %d ckr edges, first at %.1f ps" % (len(ckr_rise), ckr_rise[0] * 1e12), flush=True)

    # Drive the slicer outputs from a PRBS7 pattern in time order
    pattern = prbs7(2 * len(ckr_rise))
    q0 = slicer_points(ckr_rise, pattern[0::2], vdd)
    q1 = slicer_points(ckf_rise, pattern[1::2], vdd)
    data = simulate(work, "pattern", deck(header, netlist, vdd, q0, q1,
                                          os.path.join(work, "pattern.txt")))
    time = data[:, 0]
    check = measure.edges(time, data[:, 1], half, True)[:len(ckr_rise)]
    drift = np.max(np.abs(check - ckr_rise)) if len(check) == len(ckr_rise) else np.inf
    if drift > 2e-12:
        sys.exit("demux: ckr moved by %.1f ps between runs" % (drift * 1e12))

    # Sample the word at every falling rck edge after reset
    rck = data[:, 5]
    rck_rise = measure.edges(time, rck, half, True)
    rck_fall = measure.edges(time, rck, half, False)
    rck_fall = rck_fall[rck_fall > RESET_END]
    words = []
    for edge in rck_fall[SETTLE_WORDS:]:
        index = np.searchsorted(time, edge)
        words.append((edge, [int(data[index, 6 + k] > half) for k in range(4)]))
    if len(words) < 8:
        sys.exit("demux: only %d words sampled" % len(words))

    # Find the fixed latency that lines the words up with the pattern
    best = None
    for latency in range(1, MAX_LATENCY + 1):
        errors = 0
        compared = 0
        for edge, word in words:
            first = np.searchsorted(ckr_rise, edge) - latency
            if first < 0 or 2 * first + 3 >= len(pattern):
                continue
            expected = pattern[2 * first:2 * first + 4]
            errors += sum(a != b for a, b in zip(word, expected))
            compared += 4
        if compared and (best is None or errors < best[1]):
            best = (latency, errors, compared)
    if best is None:
        sys.exit("demux: no word could be compared")
    latency, errors, compared = best
    print("demux: best alignment %d ckr cycles before the sampling rck edge" % latency, flush=True)

    # Time the output changes against the rising rck edge
    delays = []
    for k in range(4):
        for edge in np.concatenate([measure.edges(time, data[:, 6 + k], half, True),
                                    measure.edges(time, data[:, 6 + k], half, False)]):
            before = rck_rise[rck_rise < edge]
            if edge > RESET_END and len(before):
                delays.append(edge - before[-1])
    if not delays:
        sys.exit("demux: the outputs never changed")
    sampled = [edge for edge, _ in words]
    launch = [rck_rise[rck_rise < edge][-1] for edge in sampled]
    bit_time = [ckr_rise[np.searchsorted(ckr_rise, edge) - latency] for edge in sampled]
    high = np.median([f - r for r, f in zip(launch, sampled)])

    window = (time > RESET_END + 4e-9)
    span = time[window]
    line_current = -np.trapezoid(data[window, 10], span) / (span[-1] - span[0])
    mux_current = -np.trapezoid(data[window, 11], span) / (span[-1] - span[0])

    print("errors = %d" % errors)
    print("bits = %d" % compared)
    print("latency_cycles = %d" % latency)
    print("latency_ps = %.1f" % (np.median(np.array(launch) - np.array(bit_time)) * 1e12))
    print("rq_delay_min_ps = %.1f" % (min(delays) * 1e12))
    print("rq_delay_max_ps = %.1f" % (max(delays) * 1e12))
    print("rq_setup_ps = %.1f" % ((high - max(delays)) * 1e12))
    print("line_current_ma = %.4f" % (line_current * 1e3))
    print("demux_current_ma = %.4f" % (mux_current * 1e3))
    if errors:
        sys.exit(1)


if __name__ == "__main__":
    main()
