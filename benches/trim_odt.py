#!/usr/bin/env python3
# Slicer trim with ODT on
import argparse
import os
import subprocess
import sys
import tomllib

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402
import benchenv  # noqa: E402

UI = 500e-12
STROBE_PERIOD = 1e-9
STROBE_START = 1e-9
EDGE = 50e-12
CODE_SOURCE_OHM = 1000
STROBE_SOURCE_OHM = 100
T_COUNT = 3e-9
T_STOP = 20e-9
T_MAX = 25e-12
SEARCH_STEPS = 5
SAMPLE_DELAY = 600e-12
STROBE_CODE = 15
SEEDS = {"an": 0x1ACE, "bn": 0x2BAD}
PROBES = ["v(vref)", "v(xrx.vr0)", "v(xrx.vr1)", "v(xrx.ckr)", "v(xrx.ckf)", "v(xrx.q0)", "v(xrx.q1)",
          "v(xrx.xsr.inp)", "v(xrx.xsf.inp)", "v(dqf)"]


def progress(text):
    print("trim_odt: " + text, file=sys.stderr, flush=True)


def fail(text):
    benchenv.fail("trim_odt", text)


def environment():
    env = benchenv.environment("trim_odt", (), ("SIGNOFF_VDD",))
    env["SIGNOFF_CORNER"] = os.environ.get("SIGNOFF_CORNER", "")
    return env


def impedance_codes(corner):
    with open(os.path.join(ROOT, "benches/zcodes.toml"), "rb") as f:
        table = tomllib.load(f)
    if corner not in table:
        fail("benches/zcodes.toml has no [%s] table" % (corner or "unnamed"))
    codes = {}
    for key in ("zcu", "zpu", "zcd", "zpd"):
        if not isinstance(table[corner].get(key), int):
            fail("benches/zcodes.toml [%s] lacks an integer %s" % (corner, key))
        codes[key] = table[corner][key]

    # Any strobe code serves, because the trim decisions are read at whichever edge it gives
    codes["dly"] = STROBE_CODE
    return codes


class Deck:
    def __init__(self, title, env):
        self.vdd = env["vdd"]
        self.lines = [title, ".include %s" % env["SIGNOFF_HEADER"], ".include %s" % env["SIGNOFF_NETLIST"]]
        for path in ("slice/rxslice.spice", "channel/channel.spice"):
            self.lines.append(".include %s" % os.path.join(ROOT, path))
        self.lines.append(".option num_threads=1 klu")

    def add(self, *lines):
        self.lines.extend(lines)

    def static(self, net, level):
        self.add("v_%s %s_src 0 dc %g" % (net, net, self.vdd if level else 0),
                 "r_%s %s_src %s %d" % (net, net, net, CODE_SOURCE_OHM))

    def code(self, prefix, value, width):
        if not 0 <= value < 1 << width:
            fail("code %d does not fit in %d bits" % (value, width))
        for bit in range(width):
            self.static("%s%d" % (prefix, bit), (value >> bit) & 1)

    def pwl(self, net, bits, ohm):
        points = [(0.0, bits[0] * self.vdd)]
        for index in range(1, len(bits)):
            if bits[index] != bits[index - 1]:
                points.append((index * UI, bits[index - 1] * self.vdd))
                points.append((index * UI + EDGE, bits[index] * self.vdd))
        text = " ".join("%.6g %.6g" % point for point in points)
        self.add("v_%s %s_src 0 pwl(%s)" % (net, net, text), "r_%s %s_src %s %g" % (net, net, net, ohm))

    def write(self, path):
        with open(path, "w") as f:
            f.write("\n".join(self.lines) + "\n.end\n")


def build(env, codes, vsel, terminated, folder, name):
    deck = Deck("* slicer trim with ODT on, %s" % name, env)

    # supplies
    deck.add("vdd vdd 0 {vdd}", "vddq vddq 0 {vdd}", "vdd_pad vdd_pad 0 {vdd}")

    # static codes and modes
    deck.code("zpu", codes["zpu"], 6)
    deck.code("zpd", codes["zpd"], 6)
    deck.code("zcu", codes["zcu"], 4)
    deck.code("zcd", codes["zcd"], 5)
    deck.code("dly", codes["dly"], 6)
    deck.code("vsel", vsel, 5)
    deck.code("trim0", 16, 5)
    deck.code("trim1", 16, 5)
    for net, level in (("oe", 0), ("odt", 1), ("cal", 1), ("rrst", 1)):
        deck.static(net, level)

    # strobe at 1 GHz
    deck.add("v_dqs dqs_src 0 pulse(0 {vdd} %g %g %g %g %g)"
             % (STROBE_START, EDGE, EDGE, STROBE_PERIOD / 2 - EDGE, STROBE_PERIOD),
             "r_dqs dqs_src dqs %d" % STROBE_SOURCE_OHM)

    # receiving slice and its impedance DAC
    deck.add("xzq zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 vctlp vctln vdd 0 zqdac",
             "xrx dqf dqs dly0 dly1 dly2 dly3 dly4 dly5 rrst cal"
             " vsel0 vsel1 vsel2 vsel3 vsel4 trim00 trim01 trim02 trim03 trim04"
             " trim10 trim11 trim12 trim13 trim14 zcu0 zcu1 zcu2 zcu3 zcd0 zcd1 zcd2 zcd3 zcd4"
             " oe odt vctlp vctln rq0 rq1 rq2 rq3 rck vref vddq vdd 0 rxslice")
    for net in ("rq0", "rq1", "rq2", "rq3", "rck"):
        deck.add("cl_%s %s 0 10f" % (net, net))

    # channel, pads and switching neighbours
    # The DQ near end has a pad and no driver because the far-end transmitter idles during trim.
    if terminated:
        deck.add("xch dqn dqf an af bn bf stn stf scn scf 0 channel",
                 "xpdn dqn dqn_core vdd_pad 0 pad",
                 "xpan an an_core vdd_pad 0 pad", "xpaf af af_core vdd_pad 0 pad",
                 "xpbn bn bn_core vdd_pad 0 pad", "xpbf bf bf_core vdd_pad 0 pad",
                 "r_af af 0 50", "r_bf bf 0 50",
                 "r_stn stn 0 50", "r_stf stf 0 50", "r_scn scn 0 50", "r_scf scf 0 50")
        count = int(T_STOP / UI) + 2
        for net, seed in SEEDS.items():
            deck.pwl(net, measure.prbs(15, count, seed=seed), 50)

    deck.add(".save %s" % " ".join(PROBES))
    deck.add(".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=16")
    deck.add(*search_control(deck.vdd, folder, name))
    if terminated:
        deck.add(*shift_control(deck.vdd, folder, name))
    deck.add('echo "DONE 1"', "quit", ".endc")
    path = os.path.join(folder, name + ".sp")
    deck.write(path)
    return path


def set_codes(vdd):
    lines = []
    for bit in range(5):
        for code, prefix in (("cr", "trim0"), ("cf", "trim1")):
            lines += ["let bit = floor(%s / %d) - 2 * floor(%s / %d)" % (code, 1 << bit, code, 2 << bit),
                      "let level = bit * %g" % vdd,
                      "alter v_%s%d dc = $&level" % (prefix, bit)]
    return lines


def transient(vdd, wave, tag):
    # Destroy each plot after reading it, so a measure that fails cannot leave its old value.
    return ["tran 5p %g 0 %g" % (T_STOP, T_MAX),
            "meas tran q0avg avg v(xrx.q0) from=%g to=%g" % (T_COUNT, T_STOP),
            "meas tran q1avg avg v(xrx.q1) from=%g to=%g" % (T_COUNT, T_STOP),
            "wrdata %s %s" % (wave, " ".join(PROBES)),
            "set tp = $curplot", "setplot const",
            "let q0m = {$tp}.q0avg / %g" % vdd, "let q1m = {$tp}.q1avg / %g" % vdd,
            "destroy $tp",
            'echo "%s $&cr $&cf $&q0m $&q1m"' % tag]


def search_control(vdd, folder, name):
    # Bisect both trims at once and keep the lowest code at which q falls
    lines = ["let lor = 0", "let hir = 31", "let lof = 0", "let hif = 31"]
    for step in range(SEARCH_STEPS):
        lines += ["let cr = floor((lor + hir) / 2)", "let cf = floor((lof + hif) / 2)"]
        lines += set_codes(vdd)
        lines += transient(vdd, os.path.join(folder, "%s_step%d.dat" % (name, step)), "STEP %d" % step)
        lines += ["if q0m > 0.5", "let lor = cr", "else", "let hir = cr", "end",
                  "if q1m > 0.5", "let lof = cf", "else", "let hif = cf", "end"]
    lines += ['echo "FOUND $&hir $&hif"']
    return lines


def shift_control(vdd, folder, name):
    # Hold the found codes and toggle cal
    lines = ["let cr = hir", "let cf = hif"] + set_codes(vdd)
    lines += transient(vdd, os.path.join(folder, "%s_cal1.dat" % name), "CAL1")
    lines += ["alter v_cal dc = 0"]
    lines += transient(vdd, os.path.join(folder, "%s_cal0.dat" % name), "CAL0")
    return lines


def ngspice(path):
    folder = os.path.dirname(path)

    # Expand the netlist in HSPICE mode because the kit's per-instance models are slow to expand otherwise
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write("set ngbehavior=hs\n")

    # Stream the log so that each step is reported as it ends
    log = []
    with subprocess.Popen(["ngspice", "-b", path], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True, cwd=folder) as run:
        for line in run.stdout:
            log.append(line)
            words = line.split()
            if words and words[0] in ("STEP", "CAL1", "CAL0", "FOUND"):
                progress(" ".join(words))
        status = run.wait()
    text = "".join(log)
    with open(path[:-3] + ".log", "w") as f:
        f.write(text)
    if status != 0:
        fail("ngspice exited with %d on %s" % (status, path))
    for bad in ("error", "singular", "timestep too small", "simulation interrupted"):
        if bad in text.lower():
            fail("ngspice reported '%s' on %s" % (bad, path))
    if "DONE 1" not in text:
        fail("ngspice did not finish %s" % path)
    return text


def records(log, tag):
    rows = []
    for line in log.splitlines():
        words = line.split()
        if words and words[0] == tag:
            try:
                rows.append([float(word) for word in words[1:]])
            except ValueError:
                fail("garbled %s line: %s" % (tag, line.strip()))
    return rows


def decisions(wave, vdd):
    data = measure.read_wrdata(wave, PROBES)
    time = data["time"]
    counts = []
    for clock, q in (("v(xrx.ckr)", "v(xrx.q0)"), ("v(xrx.ckf)", "v(xrx.q1)")):
        rising = measure.edges(time, data[clock], vdd / 2, rising=True)
        instants = rising[(rising >= T_COUNT) & (rising + SAMPLE_DELAY <= T_STOP)] + SAMPLE_DELAY
        if instants.size < 8:
            fail("%s has only %d clock edges in the counting window" % (wave, instants.size))
        values = np.interp(instants, time, data[q])
        if np.any((values > 0.2 * vdd) & (values < 0.8 * vdd)):
            fail("%s holds q between the rails at a decision" % wave)
        counts.append((int(np.sum(values > vdd / 2)), int(instants.size)))
    return counts, data


def search(env, codes, vsel, terminated, folder, name):
    path = build(env, codes, vsel, terminated, folder, name)
    progress("running %s" % path)
    log = ngspice(path)

    # Recount every step from the slicer outputs and check the bisection's path
    steps = records(log, "STEP")
    if len(steps) != SEARCH_STEPS or any(len(row) != 5 for row in steps):
        fail("%s ran %d of %d search steps" % (name, len(steps), SEARCH_STEPS))

    # Follow the q average on a split within one decision of even, because it steered the
    # search, and count the step as a tie.
    bounds = [[0, 31], [0, 31]]
    ties = 0
    for row in steps:
        step = int(row[0])
        counts, _ = decisions(os.path.join(folder, "%s_step%d.dat" % (name, step)), env["vdd"])
        for side in range(2):
            code = int(row[1 + side])
            ones, total = counts[side]
            high = row[3 + side] > 0.5
            tie = abs(2 * ones - total) <= 2
            if not tie and high != (ones * 2 > total):
                fail("%s step %d: slicer %d made %d ones in %d decisions against a q average of %.3f"
                     % (name, step, side, ones, total, row[3 + side]))
            if code != (bounds[side][0] + bounds[side][1]) // 2:
                fail("%s step %d: slicer %d tried code %d off the bisection" % (name, step, side, code))
            bounds[side][0 if high else 1] = code
            ties += tie
            progress("%s step %d slicer %s code %d: %d of %d decisions high%s"
                     % (name, step, "rf"[side], code, ones, total, ", a tie" if tie else ""))

    found = records(log, "FOUND")
    if len(found) != 1 or [int(x) for x in found[0]] != [bounds[0][1], bounds[1][1]]:
        fail("%s search result does not match the recounted steps" % name)
    result = [bounds[0][1], bounds[1][1]]
    return result, ties, log


def shift(env, folder, name, log):
    for tag in ("CAL1", "CAL0"):
        if len(records(log, tag)) != 1:
            fail("%s run with %s did not report" % (name, tag.lower()))
    counts, on = decisions(os.path.join(folder, name + "_cal1.dat"), env["vdd"])
    _, off = decisions(os.path.join(folder, name + "_cal0.dat"), env["vdd"])

    # Compare vref on a common grid over the counting window
    grid = np.arange(T_COUNT, T_STOP, 2e-12)
    vref_on = np.interp(grid, on["time"], on["v(vref)"])
    vref_off = np.interp(grid, off["time"], off["v(vref)"])
    vref_shift = np.max(np.abs(vref_on - vref_off))
    vref_mean_shift = abs(np.mean(vref_on - vref_off))

    # Read the slicer inputs over the window and again at each sampling edge
    window = (on["time"] >= T_COUNT) & (on["time"] <= T_STOP)
    ripple = max(np.ptp(on[node][window]) for node in ("v(xrx.xsr.inp)", "v(xrx.xsf.inp)"))
    sampled = 0.0
    for clock, node in (("v(xrx.ckr)", "v(xrx.xsr.inp)"), ("v(xrx.ckf)", "v(xrx.xsf.inp)")):
        rising = measure.edges(on["time"], on[clock], env["vdd"] / 2, rising=True)
        rising = rising[(rising >= T_COUNT) & (rising <= T_STOP)]
        sampled = max(sampled, np.ptp(np.interp(rising, on["time"], on[node])))
    figures = {"vref_shift": vref_shift, "vref_mean_shift": vref_mean_shift, "ripple": ripple,
               "sampled_ripple": sampled, "vref_ripple": np.ptp(on["v(vref)"][window]),
               "vref": float(np.mean(on["v(vref)"][window]))}
    return figures, counts


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--vsel", type=int, default=20)
    args = parser.parse_args()
    if not 0 <= args.vsel < 32:
        fail("vsel %d is outside 0 to 31" % args.vsel)
    env = environment()
    codes = impedance_codes(env["SIGNOFF_CORNER"])
    folder = os.path.abspath(env["SIGNOFF_DIR"])
    os.makedirs(folder, exist_ok=True)
    progress("corner %s, vdd %g, vsel %d, codes %s" % (env["SIGNOFF_CORNER"], env["vdd"], args.vsel, codes))

    # Terminated pad and switching neighbours
    progress("trim search with the pad terminated and the neighbours switching")
    terminated, terminated_ties, log = search(env, codes, args.vsel, True, folder, "terminated")
    figures, counts = shift(env, folder, "terminated", log)

    # Isolated input
    progress("trim search with the pad off the channel and the neighbours quiet")
    isolated, isolated_ties, _ = search(env, codes, args.vsel, False, folder, "isolated")

    print("vref_v = %.5f" % figures["vref"])
    print("trim0_code = %d" % terminated[0])
    print("trim1_code = %d" % terminated[1])
    print("trim0_found_ones = %d" % counts[0][0])
    print("trim1_found_ones = %d" % counts[1][0])
    print("vref_shift_mv = %.4f" % (figures["vref_shift"] * 1e3))
    print("vref_mean_shift_mv = %.4f" % (figures["vref_mean_shift"] * 1e3))
    print("vref_ripple_mv = %.4f" % (figures["vref_ripple"] * 1e3))
    print("cal_input_ripple_mv = %.4f" % (figures["ripple"] * 1e3))
    print("cal_input_sampled_ripple_mv = %.4f" % (figures["sampled_ripple"] * 1e3))
    print("trim0_isolated = %d" % isolated[0])
    print("trim1_isolated = %d" % isolated[1])
    print("trim_match = %d" % int(terminated == isolated))
    print("search_ties = %d" % (terminated_ties + isolated_ties))

    # Refuse an end code because the flip then lies outside the trim range
    ends = [code for code in terminated + isolated if code in (0, 31)]
    if ends:
        fail("a trim search ended at an end code, so no flip was found inside the range")


if __name__ == "__main__":
    main()
