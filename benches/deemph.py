#!/usr/bin/env python3
# De-emphasis and pattern bench
import argparse
import math
import os
import re
import subprocess

import tomllib

import numpy
import benchenv

UI = 500e-12
EDGE = 50e-12
LOAD_OHM = 50.0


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
    parser.add_argument("--tap", type=int, default=8, help="tap code of the pattern run")
    args = parser.parse_args()
    for name, top in (("zcu", 7), ("zpu", 63), ("zcd", 7), ("zpd", 63), ("tap", 15)):
        if not 0 <= getattr(args, name) <= top:
            fail("%s out of range" % name)
    return args


def common(header, netlist, args, tap):
    codes = {}
    for prefix, value, count in (("zcu", args.zcu, 3), ("zcd", args.zcd, 3), ("zpu", args.zpu, 6),
                                 ("zpd", args.zpd, 6), ("tap", tap, 4)):
        for b in range(count):
            codes["%s%d" % (prefix, b)] = (value >> b) & 1
    codes["oe"] = 1
    codes["odt"] = 0
    lines = [".include %s" % header, ".include %s" % netlist, "vdd vdd 0 {vdd}", "vddq vddq 0 {vdd}"]
    for name, value in sorted(codes.items()):
        lines += ["v%s %ss 0 %s" % (name, name, "{vdd}" if value else "0"), "r%s %ss %s 1k" % (name, name, name)]
    lines += ["xdac zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 vctlp vctln vdd 0 zqdac"]
    lines += benchenv.output_stage("xtx", "ev od evp odp ck ckb",
                                   "tap0 tap1 tap2 tap3 zcu0 zcu1 zcu2 zcd0 zcd1 zcd2 oe odt vctlp vctln",
                                   "core", "vddq vdd 0")

    # Load the stage with its pad and the far-end 50 ohm
    lines += ["xpad pad core vdd 0 pad", "rterm pad 0 %g" % LOAD_OHM]
    return lines


def read_points(text, count):
    """Bond-pad and core voltages of each operating point echoed by the static sweep."""
    found = {}
    for match in re.finditer(r"^point (\S+)(.*)$", text, re.M):
        fields = match.group(2).split()
        try:
            index = int(match.group(1))
            values = tuple(float(field) for field in fields)
        except ValueError:
            raise ValueError("unreadable point line: %s" % match.group(0).strip()) from None
        if len(values) != 2 or not all(math.isfinite(v) for v in values):
            raise ValueError("point %d does not hold two finite voltages" % index)
        if index in found or not 0 <= index < count:
            raise ValueError("point %d is repeated or out of range" % index)
        found[index] = values
    if len(found) != count:
        raise ValueError("%d of %d operating points did not run" % (count - len(found), count))
    return found


def launch(level, vdd, load=LOAD_OHM):
    """Tap-0 steady one at the bond pad in percent of VDD, and the pad's series resistance from it."""
    try:
        pad, core = level[(0, 1, 1)]
    except (KeyError, TypeError, ValueError):
        raise ValueError("no tap-0 steady-one point") from None
    if not all(isinstance(v, float) and math.isfinite(v) for v in (pad, core, vdd)) or vdd <= 0:
        raise ValueError("launch point is not a set of finite voltages")
    if not 0 < pad <= core < vdd:
        raise ValueError("launch levels out of order: pad %g V, core %g V, vdd %g V" % (pad, core, vdd))
    return 100 * pad / vdd, (core - pad) * load / pad


def static(header, netlist, workdir, vdd, args):
    lines = ["* de-emphasis static sweep"] + common(header, netlist, args, 0)
    lines += ["vck cks 0 {vdd}", "rck cks ck 50", "vckb ckbs 0 0", "rckb ckbs ckb 50"]
    for name in ("ev", "od", "evp", "odp"):
        lines += ["v%s %ss 0 0" % (name, name), "r%s %ss %s 1k" % (name, name, name)]
    lines += [".control", "set num_threads=1"]
    points = []
    for code in range(16):
        for now, post in ((1, 0), (1, 1), (0, 0), (0, 1)):
            index = len(points)
            points.append((code, now, post))
            for b in range(4):
                lines.append("alter vtap%d = %g" % (b, ((code >> b) & 1) * vdd))
            for name, value in (("ev", now), ("od", now), ("evp", post), ("odp", post)):
                lines.append("alter v%s = %g" % (name, value * vdd))
            lines += ["destroy all", "op", "let vp = v(pad)", "let vc = v(core)", "echo point %d $&vp $&vc" % index]
    lines += ["quit", ".endc", ".end"]
    path = os.path.join(workdir, "deemph_static.cir")
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")
    print("deemph: running %d operating points" % len(points), flush=True)
    result = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True)
    with open(os.path.join(workdir, "deemph_static.log"), "w") as f:
        f.write(result.stdout + result.stderr)
    if result.returncode != 0:
        fail("ngspice exited with %d, see %s" % (result.returncode, path))
    try:
        found = read_points(result.stdout, len(points))
    except ValueError as error:
        fail("%s, see %s" % (error, path))
    both = {points[i]: found[i] for i in found}
    level = {key: value[0] for key, value in both.items()}

    # Compare the transition and the held swing per tap code at the bond pad
    print("code  V(1,0)   V(1,1)   V(0,0)   V(0,1)   de-emphasis dB  ideal dB")
    emphasis = []
    for code in range(16):
        full = level[(code, 1, 0)] - level[(code, 0, 1)]
        held = level[(code, 1, 1)] - level[(code, 0, 0)]
        if full <= 0 or held <= 0:
            fail("no swing at tap code %d" % code)
        emphasis.append(20 * math.log10(full / held))
        ideal = 20 * math.log10(48.0 / (48 - 2 * code))
        print("%4d  %.4f   %.4f   %.4f   %.4f   %7.3f         %6.3f" % (
            code, level[(code, 1, 0)], level[(code, 1, 1)], level[(code, 0, 0)], level[(code, 0, 1)],
            emphasis[-1], ideal))
    steps = [emphasis[k + 1] - emphasis[k] for k in range(15)]
    print("range_db = %.3f" % emphasis[15])
    print("min_step_db = %.3f" % min(steps))
    print("max_step_db = %.3f" % max(steps))
    print("swing_code0_v = %.4f" % (level[(0, 1, 1)] - level[(0, 0, 0)]))

    # Launch level into the far-end load
    try:
        percent, series = launch(both, vdd)
    except ValueError as error:
        fail(str(error))
    print("deemph: launch %.4f V at the bond pad, %.4f V at the core side" % both[(0, 1, 1)])
    print("launch_level_pct = %.3f" % percent)
    print("pad_series_ohm = %.3f" % series)


def pwl(bits, start, period, vdd):
    # Change each bit at its own slot start with a 50 ps ramp
    points = [(0.0, bits[0] * vdd)]
    for i in range(1, len(bits)):
        t = start + i * period
        if bits[i] != bits[i - 1]:
            points += [(t, bits[i - 1] * vdd), (t + EDGE, bits[i] * vdd)]
    return "pwl(" + " ".join("%.0fp %.4g" % (t * 1e12, v) for t, v in points) + ")"


def pattern(header, netlist, workdir, vdd, args):
    # PRBS7 from seed 1, two bits per 1 GHz clock cycle
    state = 0x7f
    sequence = []
    for _ in range(80):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7f
        sequence.append(bit)
    cycles = len(sequence) // 2
    period = 2 * UI
    even = sequence[0::2]
    odd = sequence[1::2]
    previous = [0] + sequence[:-1]
    even_post = previous[0::2]
    odd_post = previous[1::2]
    lines = ["* txout 2 Gb/s pattern"] + common(header, netlist, args, args.tap)

    # Clock through 50 ohm, ck rising at 1 ns + n * 1 ns
    lines += ["vck cks 0 pulse(0 {vdd} %gp %gp %gp %gp %gp)" % (
        1000 - EDGE * 1e12 / 2, EDGE * 1e12, EDGE * 1e12, 500 - EDGE * 1e12, 1000)]
    lines += ["vckb ckbs 0 pulse({vdd} 0 %gp %gp %gp %gp %gp)" % (
        1000 - EDGE * 1e12 / 2, EDGE * 1e12, EDGE * 1e12, 500 - EDGE * 1e12, 1000)]
    lines += ["rck cks ck 50", "rckb ckbs ckb 50"]

    # Launch ev and evp after the falling edge, od and odp after the rising edge
    launch = {"ev": (even, 600e-12), "evp": (even_post, 600e-12), "od": (odd, 1100e-12), "odp": (odd_post, 1100e-12)}
    for name, (stream, start) in launch.items():
        lines += ["v%s %ss 0 %s" % (name, name, pwl(stream, start, period, vdd)),
                  "r%s %ss %s 1k" % (name, name, name)]
    stop = 1000e-12 + cycles * period
    settle = 1000e-12 + 8 * period
    nodes = ["xtx.xn_b", "xtx.xp_t"]
    nodes += ["xtx." + benchenv.stage_net(netlist, "xb33." + n)
              for n in ("d", "pu1", "pu2", "pug", "pd1", "pd2", "pdg")]
    wave = os.path.join(workdir, "deemph_pattern.txt")
    if os.path.exists(wave):
        os.remove(wave)
    lines += [".control", "set num_threads=1", "set numdgt=16", "tran 10p %gp" % (stop * 1e12),
              "wrdata %s v(ck) v(pad) i(vddq) i(vdd) %s" % (wave, " ".join("v(%s)" % n for n in nodes)),
              "quit", ".endc", ".end"]
    path = os.path.join(workdir, "deemph_pattern.cir")
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")
    print("deemph: running %d bits at 2 Gb/s, tap code %d" % (len(sequence), args.tap), flush=True)
    result = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True)
    with open(os.path.join(workdir, "deemph_pattern.log"), "w") as f:
        f.write(result.stdout + result.stderr)
    if result.returncode != 0 or not os.path.exists(wave):
        fail("ngspice failed, see %s" % path)
    table = numpy.loadtxt(wave)
    if table.ndim != 2 or table.shape[1] != 2 * (4 + len(nodes)) or table[-1, 0] < 0.99 * stop:
        fail("waveform file is incomplete: %s" % wave)
    time = table[:, 0]
    ck, pad, iq, idd = (table[:, 2 * k + 1] for k in range(4))

    # Find each clock edge and the pad crossing of mid-swing after it
    keep = time >= settle
    high, low = pad[keep].max(), pad[keep].min()
    mid = (high + low) / 2
    delay = {"rise": [], "fall": []}
    slew = {"rise": [], "fall": []}
    edges = []
    for cycle in range(8, cycles - 1):
        for slot, rising in ((0, True), (1, False)):
            i = 2 * cycle + slot
            nominal = 1000e-12 + cycle * period + slot * UI
            at = crossing(time, ck, vdd / 2, rising, nominal - 100e-12)
            if at is None:
                fail("no clock edge near %.0f ps" % (nominal * 1e12))
            edges.append((i, at))
            if sequence[i] == sequence[i - 1]:
                continue
            direction = "rise" if sequence[i] else "fall"
            t50 = crossing(time, pad, mid, sequence[i] == 1, at)
            if t50 is None or t50 - at > UI:
                fail("pad edge after %.0f ps not found within a UI" % (at * 1e12))
            delay[direction].append(t50 - at)

            # Time the swing only without the post tap, whose levels move
            if not args.tap:
                t20 = crossing(time, pad, low + 0.2 * (high - low), sequence[i] == 1, at)
                t80 = crossing(time, pad, low + 0.8 * (high - low), sequence[i] == 1, at)
                if t20 is None or t80 is None:
                    fail("pad edge after %.0f ps does not cross 20%% and 80%%" % (at * 1e12))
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
    held = mean[(1, 1)] - mean[(0, 0)]
    if full <= 0 or held <= 0:
        fail("the pad levels do not follow the data")
    print("pattern_deemphasis_db = %.3f" % (20 * math.log10(full / held)))
    if not args.tap:
        print("pad_rise_ps = %.1f" % (1e12 * max(slew["rise"])))
        print("pad_fall_ps = %.1f" % (1e12 * max(slew["fall"])))
        print("ck_to_pad_rise_ps = %.1f" % (1e12 * sum(delay["rise"]) / len(delay["rise"])))
        print("ck_to_pad_fall_ps = %.1f" % (1e12 * sum(delay["fall"]) / len(delay["fall"])))
        spread = max(delay["rise"] + delay["fall"]) - min(delay["rise"] + delay["fall"])
        print("ck_to_pad_spread_ps = %.1f" % (1e12 * spread))

    # Average the supplies over whole clock cycles
    first, last = edges[0][1], edges[-2][1]
    span = (time >= first) & (time <= last)
    for name, current in (("vddq", iq), ("vdd", idd)):
        average = -numpy.trapezoid(current[span], time[span]) / (time[span][-1] - time[span][0])
        print("%s_ma = %.3f" % (name, 1e3 * average))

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
