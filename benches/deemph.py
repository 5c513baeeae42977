#!/usr/bin/env python3
# De-emphasis and pattern bench
import argparse
import math
import os
import tomllib

import numpy
import benchenv
import stagehold
import supply

UI = 500e-12
EDGE = 50e-12
LAUNCH = 200e-12
LOAD_OHM = 50.0
PATTERNS = ((1, 0), (1, 1), (0, 0), (0, 1))
SETTLED_V = 1e-4
PATTERN_BITS = 80
PATTERN_TAP = 8


def fail(message):
    benchenv.fail("deemph", message)


def environment():
    env = benchenv.environment("deemph", ("txctl", "txout", "zqdac", "pad"), ("SIGNOFF_VDD",))
    return env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["SIGNOFF_DIR"], env["vdd"]


def corner_codes():
    # Take the corner's impedance codes from the sweep table
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    path = os.path.join(os.path.dirname(os.path.abspath(__file__)), "zcodes.toml")
    with open(path, "rb") as f:
        table = tomllib.load(f)
    if corner not in table:
        fail("no impedance codes for corner %s in %s" % (corner, path))
    return table[corner]


def options():
    codes = corner_codes()
    parser = argparse.ArgumentParser(description="txout de-emphasis on transistors")
    parser.add_argument("--zcu", type=int, default=codes["zcu"])
    parser.add_argument("--zpu", type=int, default=codes["zpu"])
    parser.add_argument("--zcd", type=int, default=codes["zcd"])
    parser.add_argument("--zpd", type=int, default=codes["zpd"])
    parser.add_argument("--pattern", action="store_true", help="run the 2 Gb/s pattern instead")
    parser.add_argument("--tap", type=int, default=PATTERN_TAP, help="tap code of the pattern run")
    parser.add_argument("--gated", action="store_true", help="pattern run with oe low and ck running")
    args = parser.parse_args()
    for name, top in (("zcu", 15), ("zpu", 63), ("zcd", 31), ("zpd", 63), ("tap", 15)):
        if not 0 <= getattr(args, name) <= top:
            fail("%s out of range" % name)
    return args


def common(header, netlist, args, tap, oe=1):
    codes = {}
    for prefix, value, count in (("zcu", args.zcu, 4), ("zcd", args.zcd, 5), ("zpu", args.zpu, 6),
                                 ("zpd", args.zpd, 6), ("tap", tap, 4)):
        for b in range(count):
            codes["%s%d" % (prefix, b)] = (value >> b) & 1
    codes["oe"] = oe
    codes["odt"] = 0
    lines = [".include %s" % header, ".include %s" % netlist, "vdd vdd 0 {vdd}", "vddq vddq 0 {vdd}"]
    for name, value in sorted(codes.items()):
        lines += ["v%s %ss 0 %s" % (name, name, "{vdd}" if value else "0"), "r%s %ss %s 1k" % (name, name, name)]
    lines += ["xdac zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 vctlp vctln vdd 0 zqdac"]

    # Give txout a vdd of its own, so that its supply current is read alone
    controls = "tap0 tap1 tap2 tap3 zcu0 zcu1 zcu2 zcu3 zcd0 zcd1 zcd2 zcd3 zcd4 oe odt vctlp vctln"
    lines.append(benchenv.output_stage("xtx", "ev od evp odp ck ckb", controls, "pad", "vddq vdd 0")[0])
    lines += ["vddtx vddtx 0 {vdd}"]
    lines += benchenv.output_stage("xtx", "ev od evp odp ck ckb", controls, "pad", "vddq vddtx 0", control=False)

    # Load the stage with its pad and the far-end 50 ohm
    lines += ["xpad pad rx vdd 0 pad", "rterm pad 0 %g" % LOAD_OHM]
    return lines


def streams(now, post):
    """Streams that hold one bit after another, the post ones inverted as ser8 sends them."""
    return {"ev": now, "od": now, "evp": 1 - post, "odp": 1 - post}


def launch(level, vdd):
    """Tap-0 steady one at the bond pad in percent of VDD."""
    try:
        pad = level[(0, 1, 1)]
    except (KeyError, TypeError):
        raise ValueError("no tap-0 steady-one point") from None
    if not all(isinstance(v, float) and math.isfinite(v) for v in (pad, vdd)) or vdd <= 0:
        raise ValueError("launch point is not a finite voltage")
    if not 0 < pad < vdd:
        raise ValueError("launch level outside the rails: pad %g V, vdd %g V" % (pad, vdd))
    return 100 * pad / vdd


def deemphasis(level, codes=16):
    """De-emphasis in dB of tap codes 0 to codes - 1 from the pad levels, keyed (code, bit, bit before).

    The swing of a transition (1 after 0 against 0 after 1) is compared with the held
    swing (1 after 1 against 0 after 0) at the same code.
    """
    emphasis = []
    for code in range(codes):
        try:
            full = level[(code, 1, 0)] - level[(code, 0, 1)]
            held = level[(code, 1, 1)] - level[(code, 0, 0)]
        except KeyError:
            raise ValueError("tap code %d lacks a held pattern" % code) from None
        if not (full > 0 and held > 0):
            raise ValueError("no swing at tap code %d" % code)
        emphasis.append(20 * math.log10(full / held))
    return emphasis


def static_deck(header, netlist, vdd, args, now, post):
    """Every tap code with one bit pattern held, each a clocked run from its own operating point."""
    data = streams(now, post)
    lines = ["* de-emphasis static levels, bit %d after %d" % (now, post)] + common(header, netlist, args, 0)

    # clock the stage, then hold ck high on the ev pair
    clock, stop = stagehold.clock_lines(vdd, "high")
    lines += clock
    for name in stagehold.STREAMS:
        lines += ["v%s %ss 0 %g" % (name, name, data[name] * vdd), "r%s %ss %s 1k" % (name, name, name)]
    lines.append(stagehold.flop_ic(netlist, data, vdd))

    finals = {"pad": "v(pad)"}
    finals.update(stagehold.probes(netlist))
    lines += [".option klu", ".control", "set num_threads=1"]
    for code in range(16):
        for b in range(4):
            lines.append("alter vtap%d dc = %g" % (b, ((code >> b) & 1) * vdd))
        lines.append("tran 20p %g 0 200p" % stop)
        lines += stagehold.readout("p%d%d" % (now, post), code, finals, "v(pad)", stagehold.control_nets(), stop)
        lines.append("destroy all")
    lines += ['echo "%s"' % stagehold.DONE, "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def static(header, netlist, workdir, vdd, args):
    jobs = []
    for now, post in PATTERNS:
        path = os.path.join(workdir, "deemph_static_%d%d.cir" % (now, post))
        with open(path, "w") as f:
            f.write(static_deck(header, netlist, vdd, args, now, post))
        jobs.append(((now, post), path))
    print("deemph: running 16 tap codes for each of %d held patterns" % len(PATTERNS), flush=True)
    try:
        logs = stagehold.run(jobs, "deemph", done=stagehold.DONE)
    except RuntimeError as error:
        fail(str(error))

    # Check what the bench held and read the levels
    labels = ("pad",) + tuple(stagehold.probes(netlist))
    level = {}
    for now, post in PATTERNS:
        try:
            found = stagehold.parse(logs[(now, post)][0], "p%d%d" % (now, post), 16, labels)
        except ValueError as error:
            fail("%s, bit %d after %d" % (error, now, post))
        for code in range(16):
            values = found[code]
            rails = stagehold.expected(streams(now, post))
            try:
                stagehold.check(values, rails, vdd, limit=SETTLED_V * vdd)
            except ValueError as error:
                fail("%s, tap code %d, bit %d after %d" % (error, code, now, post))
            print("deemph: code %2d, bit %d after %d: pad %.4f V, %s"
                  % (code, now, post, values["pad"], stagehold.levels_text(values)))
            level[(code, now, post)] = values["pad"]

    # Compare the transition and the held swing per tap code at the bond pad
    try:
        emphasis = deemphasis(level)
    except ValueError as error:
        fail(str(error))
    print("code  V(1,0)   V(1,1)   V(0,0)   V(0,1)   de-emphasis dB  ideal dB")
    for code in range(16):
        ideal = 20 * math.log10(48.0 / (48 - 2 * code))
        print("%4d  %.4f   %.4f   %.4f   %.4f   %7.3f         %6.3f" % (
            code, level[(code, 1, 0)], level[(code, 1, 1)], level[(code, 0, 0)], level[(code, 0, 1)],
            emphasis[code], ideal))
    steps = [after - before for before, after in zip(emphasis, emphasis[1:])]
    print("range_db = %.3f" % emphasis[15])
    print("min_step_db = %.3f" % min(steps))
    print("max_step_db = %.3f" % max(steps))
    print("swing_code0_v = %.4f" % (level[(0, 1, 1)] - level[(0, 0, 0)]))

    # Launch level into the far-end load
    try:
        percent = launch(level, vdd)
    except ValueError as error:
        fail(str(error))
    print("deemph: launch %.4f V at the bond pad" % level[(0, 1, 1)])
    cpu = sum(seconds for _, seconds in logs.values())
    print("deemph: %d held points took %.1f CPU s of ngspice" % (16 * len(PATTERNS), cpu))
    print("launch_level_pct = %.3f" % percent)


def pwl(bits, start, period, vdd):
    # Change each bit at its own slot start with a 50 ps ramp
    points = [(0.0, bits[0] * vdd)]
    for i in range(1, len(bits)):
        t = start + i * period
        if bits[i] != bits[i - 1]:
            points += [(t, bits[i - 1] * vdd), (t + EDGE, bits[i] * vdd)]
    return "pwl(" + " ".join("%.0fp %.4g" % (t * 1e12, v) for t, v in points) + ")"


def prbs7(count):
    # PRBS7 from seed 1
    state = 0x7f
    sequence = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7f
        sequence.append(bit)
    return sequence


def slot(index, period):
    """Launch time of bit index: the rising ck edge of its cycle, one UI later for an odd bit."""
    return 1000e-12 + (index // 2) * period + (index % 2) * UI


def latency(time, pad, mid, sequence, first, last, period):
    """Launch-to-pad delay that best lines the pad's samples up with the bits, in steps of 5 ps.

    The pad is read in the middle of each bit for every trial delay up to three periods,
    and the middle of the longest run of trial delays that reads every bit right is
    taken, so no edge has to be matched to its bit beforehand.
    """
    trials = numpy.arange(0.0, 3 * period, 5e-12)
    indices = range(first, last)
    bits = numpy.array([sequence[i] for i in indices])
    starts = numpy.array([slot(i, period) for i in indices])
    good = []
    for trial in trials:
        read = numpy.interp(starts + trial + UI / 2, time, pad) > mid
        good.append(bool(numpy.all(read == (bits == 1))))
    best, run = (0, 0), None
    for k, ok in enumerate(good + [False]):
        if ok and run is None:
            run = k
        elif not ok and run is not None:
            if k - run > best[1] - best[0]:
                best = (run, k)
            run = None
    if best[1] == best[0]:
        return None
    return trials[(best[0] + best[1] - 1) // 2]


def pattern_deck(header, netlist, workdir, vdd, args, sequence, meters=()):
    """Write the 2 Gb/s deck of sequence on netlist; return its path, its wave file, the probed nodes and its end.

    The wave file holds time with v(ck), v(pad), i(vddq), i(vddtx), the nodes and the meters' vectors.
    """
    # Send two bits per 1 GHz clock cycle
    cycles = len(sequence) // 2
    period = 2 * UI
    even = sequence[0::2]
    odd = sequence[1::2]
    even_post = [1 - bit for bit in [0] + odd[:-1]]
    odd_post = [1 - bit for bit in even]
    lines = ["* txout 2 Gb/s pattern"] + common(header, netlist, args, args.tap, oe=0 if args.gated else 1)

    # Clock through 50 ohm, ck rising at 1 ns + n * 1 ns
    lines += ["vck cks 0 pulse(0 {vdd} %gp %gp %gp %gp %gp)" % (
        1000 - EDGE * 1e12 / 2, EDGE * 1e12, EDGE * 1e12, 500 - EDGE * 1e12, 1000)]
    lines += ["vckb ckbs 0 pulse({vdd} 0 %gp %gp %gp %gp %gp)" % (
        1000 - EDGE * 1e12 / 2, EDGE * 1e12, EDGE * 1e12, 500 - EDGE * 1e12, 1000)]
    lines += ["rck cks ck 50", "rckb ckbs ckb 50"]

    # Launch all four streams after each rising edge, as ser8 does
    launched = {"ev": even, "od": odd, "evp": even_post, "odp": odd_post}
    for name, stream in launched.items():
        lines += ["v%s %ss 0 %s" % (name, name, pwl(stream, 1000e-12 + LAUNCH, period, vdd)),
                  "r%s %ss %s 1k" % (name, name, name)]
    stop = 1000e-12 + (cycles + 2) * period
    nodes = ["xtx.ck_g", "xtx.ev_r", "xtx.od_r", "xtx.evp_r", "xtx.odp_r"]
    nodes += ["xtx." + benchenv.stage_net(netlist, "xb33." + n)
              for n in ("d", "pu1", "pu2", "pug", "pd1", "pd2", "pdg")]
    wave = os.path.join(workdir, "deemph_pattern.txt")
    if os.path.exists(wave):
        os.remove(wave)
    lines += [".control", "set num_threads=1", "set numdgt=16", "tran 10p %gp" % (stop * 1e12),
              "wrdata %s v(ck) v(pad) i(vddq) i(vddtx) %s %s" % (
                  wave, " ".join("v(%s)" % n for n in nodes), " ".join(vector for vector, _, _ in meters)),
              'echo "%s"' % stagehold.DONE, "quit", ".endc", ".end"]
    path = os.path.join(workdir, "deemph_pattern.cir")
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")
    return path, wave, nodes, stop


def pattern(header, netlist, workdir, vdd, args):
    # Take the bits and the run's timing
    sequence = prbs7(PATTERN_BITS)
    cycles = len(sequence) // 2
    period = 2 * UI
    settle = 1000e-12 + 8 * period

    # Give each group of txout its own ammeter
    with open(netlist) as f:
        text = f.read()
    try:
        metered_text, ammeters = supply.split(text)
        meters = supply.vectors(ammeters, supply.instances(text, "xtx"))
    except ValueError as error:
        fail("supply split: %s" % error)
    metered = os.path.join(workdir, "cells_metered.spice")
    with open(metered, "w") as f:
        f.write(metered_text)
    path, wave, nodes, stop = pattern_deck(header, metered, workdir, vdd, args, sequence, meters)
    print("deemph: running %d bits at 2 Gb/s, tap code %d%s" % (len(sequence), args.tap,
                                                                ", oe low" if args.gated else ""), flush=True)
    try:
        logs = stagehold.run([("pattern", path)], "deemph", done=stagehold.DONE)
    except RuntimeError as error:
        fail(str(error))
    if not os.path.exists(wave):
        fail("ngspice wrote no waveform, see %s.log" % path)
    table = numpy.loadtxt(wave)
    if table.ndim != 2 or table.shape[1] != 2 * (4 + len(nodes) + len(meters)) or table[-1, 0] < 0.99 * stop:
        fail("waveform file is incomplete: %s" % wave)
    time = table[:, 0]
    ck, pad, iq, idd = (table[:, 2 * k + 1] for k in range(4))
    currents = [(group, kind, table[:, 2 * (4 + len(nodes) + k) + 1]) for k, (_, group, kind) in enumerate(meters)]

    # Read a gated stage's supply alone, over whole clock cycles after the start
    if args.gated:
        rising = [crossing(time, ck, vdd / 2, True, 1000e-12 + k * period - 100e-12) for k in (8, cycles)]
        if None in rising:
            fail("the clock did not run")
        print("vdd_mw = %.3f" % (1e3 * split_lines(time, currents, idd, vdd, rising)))
        print("deemph: the gated pattern took %.1f CPU s of ngspice" % logs["pattern"][1])
        return

    # Measure the launch-to-pad latency from the bits themselves
    keep = time >= settle
    high, low = pad[keep].max(), pad[keep].min()
    mid = (high + low) / 2
    first, last = 16, len(sequence) - 1
    lag = latency(time, pad, mid, sequence, first, last, period)
    if lag is None:
        fail("no launch-to-pad delay up to %.0f ps reads every bit right" % (3e12 * period))
    print("deemph: the pad reads every bit right %.0f ps after its launch edge" % (lag * 1e12))

    # Find each pad crossing of mid-swing near that latency, timed from the mux's own clock edge
    # The retimers hold each bit for one ck period, so the edge that passes it to the pad comes
    # one period after its launch.
    delay = {"rise": [], "fall": []}
    slew = {"rise": [], "fall": []}
    edges = []
    for i in range(first, last):
        nominal = slot(i, period) + period
        at = crossing(time, ck, vdd / 2, i % 2 == 0, nominal - 100e-12)
        if at is None or at > nominal + 100e-12:
            fail("no clock edge near %.0f ps" % (nominal * 1e12))
        edges.append((i, at))
        if sequence[i] == sequence[i - 1]:
            continue
        direction = "rise" if sequence[i] else "fall"
        t50 = crossing(time, pad, mid, sequence[i] == 1, slot(i, period) + lag - UI / 2)
        if t50 is None or t50 > slot(i, period) + lag + UI / 2:
            fail("the pad edge of bit %d is not within half a UI of the latency" % i)
        delay[direction].append(t50 - at)

        # Time the swing only without the post tap, whose levels move
        if not args.tap:
            t20 = crossing(time, pad, low + 0.2 * (high - low), sequence[i] == 1, slot(i, period) + lag - UI / 2)
            t80 = crossing(time, pad, low + 0.8 * (high - low), sequence[i] == 1, slot(i, period) + lag - UI / 2)
            if t20 is None or t80 is None:
                fail("the pad edge of bit %d does not cross 20%% and 80%%" % i)
            slew[direction].append(abs(t80 - t20))

    # Sample the pad in the middle of each bit, one delay after its clock edge
    for direction in ("rise", "fall"):
        if not delay[direction]:
            fail("no %s edge measured" % direction)
    lag = sum(delay["rise"] + delay["fall"]) / len(delay["rise"] + delay["fall"])
    groups = {}
    for i, at in edges:
        value = numpy.interp(at + lag + UI / 2, time, pad)
        groups.setdefault((sequence[i], sequence[i - 1]), []).append(value)
    if len(groups) != 4:
        fail("the pattern lacks a bit pair")
    mean = {key: sum(v) / len(v) for key, v in groups.items()}
    for (now, post), value in sorted(mean.items()):
        print("pad_v_%d%d = %.4f" % (now, post, value))
    full = mean[(1, 0)] - mean[(0, 1)]
    kept = mean[(1, 1)] - mean[(0, 0)]
    if full <= 0 or kept <= 0:
        fail("the pad levels do not follow the data")
    print("pattern_deemphasis_db = %.3f" % (20 * math.log10(full / kept)))
    print("latency_rise_ps = %.1f" % (1e12 * (period + sum(delay["rise"]) / len(delay["rise"]))))
    print("latency_fall_ps = %.1f" % (1e12 * (period + sum(delay["fall"]) / len(delay["fall"]))))
    print("ck_to_pad_rise_ps = %.1f" % (1e12 * sum(delay["rise"]) / len(delay["rise"])))
    print("ck_to_pad_fall_ps = %.1f" % (1e12 * sum(delay["fall"]) / len(delay["fall"])))
    if not args.tap:
        print("pad_rise_ps = %.1f" % (1e12 * max(slew["rise"])))
        print("pad_fall_ps = %.1f" % (1e12 * max(slew["fall"])))
        spread = max(delay["rise"] + delay["fall"]) - min(delay["rise"] + delay["fall"])
        print("ck_to_pad_spread_ps = %.1f" % (1e12 * spread))

    # Average the supplies over whole clock cycles
    rising = [at for i, at in edges if i % 2 == 0]
    span = (time >= rising[0]) & (time <= rising[-1])
    seconds = time[span][-1] - time[span][0]
    average = {name: -numpy.trapezoid(current[span], time[span]) / seconds for name, current in (("vddq", iq),
                                                                                               ("vdd", idd))}
    print("vddq_ma = %.3f" % (1e3 * average["vddq"]))
    print("vdd_ma = %.3f" % (1e3 * average["vdd"]))
    print("vdd_mw = %.3f" % (1e3 * average["vdd"] * vdd))
    print("vdd_pj_per_bit = %.3f" % (1e12 * average["vdd"] * vdd * UI))
    split_lines(time, currents, idd, vdd, (rising[0], rising[-1]))

    # Time constant of each predriver node from its slowest 20-80% edge
    for k, node in enumerate(nodes):
        volts = table[:, 2 * (4 + k) + 1]
        worst = 0.0
        for i, at in edges:
            for rising in (True, False):
                t20 = crossing(time, volts, 0.2 * vdd if rising else 0.8 * vdd, rising, at - 50e-12)
                if t20 is None or t20 > at + UI:
                    continue
                t80 = crossing(time, volts, 0.8 * vdd if rising else 0.2 * vdd, rising, t20)
                if t80 is not None:
                    worst = max(worst, t80 - t20)
        if worst == 0.0:
            fail("node %s never switched" % node)
        print("%s_tau_ps = %.1f" % (node.replace("xtx.", "").replace(".", "_"), 1e12 * worst / math.log(4)))
    print("deemph: the pattern took %.1f CPU s of ngspice" % logs["pattern"][1])


def split_lines(time, currents, idd, vdd, span):
    """Print txout's vdd power by group and refuse a split that misses the measured total."""
    try:
        groups, whole = supply.powers(time, currents, -idd, vdd, span)
        added = supply.check(groups, whole)
    except ValueError as error:
        fail("supply split: %s" % error)
    for group in supply.ORDER:
        if group in groups:
            print("split_%s_mw = %.3f" % (group, 1e3 * groups[group]))
    print("split_sum_mw = %.3f" % (1e3 * added))
    return whole


def crossing(time, volts, level, rising, after):
    start = numpy.searchsorted(time, after)
    above = volts[start:] > level
    change = numpy.nonzero(above[1:] != above[:-1])[0]
    for j in change:
        if above[j + 1] == rising:
            k = start + j
            return time[k] + (level - volts[k]) * (time[k + 1] - time[k]) / (volts[k + 1] - volts[k])
    return None


def main():
    args = options()
    header, netlist, workdir, vdd = environment()
    os.makedirs(workdir, exist_ok=True)
    print("deemph: corner %s, codes zcu %d zpu %d zcd %d zpd %d" % (
        os.environ.get("SIGNOFF_CORNER", "?"), args.zcu, args.zpu, args.zcd, args.zpd), flush=True)
    if args.pattern:
        pattern(header, netlist, workdir, vdd, args)
    else:
        static(header, netlist, workdir, vdd, args)


if __name__ == "__main__":
    main()
