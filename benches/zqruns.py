# zqrep block runs
import os
import re
import subprocess
import sys

PERIOD = 100e-9
EDGE = 100e-12
FIRST_EDGE = 20e-9
STOP = 65e-9
SEARCH_SPAN = 0.8
SEARCH_STEPS = 14
RAIL_FRACTION = 0.2
OFFSET_CODES = {"zcu": 5, "zpu": 32, "zcd": 8, "zpd": 32}
WIDTHS = {"zcu": 4, "zcd": 5, "zpu": 6, "zpd": 6}
RZQ_OHM = 600.0
RZQ_PIN_F = 2e-12


class ZqError(RuntimeError):
    pass


def supply(env):
    if "vdd" in env:
        return float(env["vdd"])
    with open(env["SIGNOFF_HEADER"]) as f:
        for line in f:
            if line.lower().startswith(".param vdd="):
                return float(line.split("=", 1)[1])
    raise ZqError("no vdd in %s" % env["SIGNOFF_HEADER"])


def check_codes(codes):
    for name, width in WIDTHS.items():
        if name not in codes:
            raise ZqError("code %s is missing" % name)
        value = codes[name]
        if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < 1 << width:
            raise ZqError("code %s = %r is outside 0 to %d" % (name, value, (1 << width) - 1))


def code_lines(codes, vdd):
    lines = []
    for name, width in WIDTHS.items():
        for bit in range(width):
            level = vdd if (codes[name] >> bit) & 1 else 0
            lines += ["v%s%d %s%ds 0 %g" % (name, bit, name, bit, level),
                      "r%s%d %s%ds %s%d 1k" % (name, bit, name, bit, name, bit)]
    return lines


def alter_lines(name, value, vdd):
    return ["alter v%s%d dc = %g" % (name, bit, vdd * ((value >> bit) & 1)) for bit in range(WIDTHS[name])]


def deck(env, vdd, codes, rzq_lines, control):
    lines = ["* zqrep block run", ".include %s" % env["SIGNOFF_HEADER"], ".include %s" % env["SIGNOFF_NETLIST"], ""]
    lines += ["vdd vdd 0 {vdd}", "vddq vddq 0 {vdd}", ""]

    # drive the codes and zsel through the logic's output resistance
    lines += code_lines(codes, vdd)
    lines += ["vzsel zsels 0 0", "rzsel zsels zsel 1k", ""]

    # clock at 10 MHz with 100 ps edges behind 50 ohm
    lines += ["vzck zcks 0 pulse(0 {vdd} %g %g %g %g %g)" % (FIRST_EDGE, EDGE, EDGE, PERIOD / 2 - EDGE, PERIOD),
              "rzck zcks zck 50", ""]

    lines += ["xdac zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 vctlp vctln vdd 0 zqdac",
              "xzq vctlp vctln zcu0 zcu1 zcu2 zcu3 zcd0 zcd1 zcd2 zcd3 zcd4 zsel zck rzq zcmp vddq vdd 0 zqrep", ""]
    lines += rzq_lines

    # load zcmp with a flop input of the logic
    lines += ["xload zcmp zcmp_in vdd 0 zqrep_inv wn=0.5 wp=1", ""]
    lines += [".control", "set num_threads=1", "option klu"] + control + ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def decide(tag):
    # run one decision from the operating point and read zcmp 45 ns after the edge
    return ["tran 0.5n %g" % STOP,
            "let last = length(v(zcmp)) - 1",
            "let zc = v(zcmp)[last]",
            "let vc = v(xzq.cin)[0] - v(xzq.ref)[0]",
            "set tp = $curplot",
            "setplot const",
            "let zc = {$tp}.zc",
            "let vc = {$tp}.vc",
            "destroy $tp",
            "echo %s $&zc $&vc" % tag]


def simulate(run_dir, name, text):
    os.makedirs(run_dir, exist_ok=True)
    with open(os.path.join(run_dir, ".spiceinit"), "w") as f:
        f.write("set ngbehavior=hs\n")
    path = os.path.join(run_dir, name + ".cir")
    with open(path, "w") as f:
        f.write(text)
    print("zqrep: running %s in %s" % (name, run_dir), file=sys.stderr, flush=True)
    result = subprocess.run(["ngspice", "-b", name + ".cir"], cwd=run_dir, capture_output=True, text=True)
    with open(os.path.join(run_dir, name + ".log"), "w") as f:
        f.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ZqError("ngspice exited with %d, see %s.log" % (result.returncode, os.path.join(run_dir, name)))
    return result.stdout


def decisions(stdout, tag, count, vdd):
    """Read count decision lines of one tag: (zcmp as 0 or 1, compared node minus reference in V)."""
    found = re.findall(r"^%s\s+(\S+)\s+(\S+)\s*$" % tag, stdout, re.M)
    if len(found) != count:
        raise ZqError("%d of %d %s decisions ran" % (len(found), count, tag))
    result = []
    for zc, vc in found:
        try:
            zc, vc = float(zc), float(vc)
        except ValueError:
            raise ZqError("unreadable %s line (%s %s)" % (tag, zc, vc)) from None
        if zc > (1 - RAIL_FRACTION) * vdd:
            bit = 1
        elif zc < RAIL_FRACTION * vdd:
            bit = 0
        else:
            raise ZqError("zcmp at %.3f V has not resolved 45 ns after zck rose" % zc)
        result.append((bit, vc))
    return result


def comparator_offset(env, run_dir):
    """Input offset of the zqrep comparator at the corner, in volts.

    The compared node (rzq, zsel low) is set through 600 ohm from a swept source and
    the source is bisected for the flip. The offset is the compared node minus the
    tap at the flip (refu, since zsel is low), so zcmp is 1 above refu plus the offset.
    """
    vdd = supply(env)
    rzq = ["vbias rzqb 0 0", "rbias rzqb rzq %g" % RZQ_OHM, "cpin rzq 0 %g" % RZQ_PIN_F, ""]

    # bisect the bias source for the flip
    control = ["let lo = %g" % -SEARCH_SPAN, "let hi = %g" % SEARCH_SPAN, "let n = 0",
               "while n < %d" % SEARCH_STEPS, "let mid = (lo + hi) / 2", "alter vbias dc = $&mid"]
    control += decide("step")
    control += ["if zc > %g" % (vdd / 2), "let hi = mid", "else", "let lo = mid", "end", "let n = n + 1", "end"]
    control += ["let mid = (lo + hi) / 2", "alter vbias dc = $&mid"] + decide("flip")
    stdout = simulate(run_dir, "zq_offset", deck(env, vdd, OFFSET_CODES, rzq, control))

    steps = decisions(stdout, "step", SEARCH_STEPS, vdd)
    if all(bit == steps[0][0] for bit, _ in steps):
        raise ZqError("zcmp never flipped over +-%g V of bias" % SEARCH_SPAN)
    (_, offset), = decisions(stdout, "flip", 1, vdd)

    # check that the decisions are monotonic in the compared node
    below = [vc for bit, vc in steps if bit == 0]
    above = [vc for bit, vc in steps if bit == 1]
    if not below or not above or min(above) < max(below):
        raise ZqError("zcmp is not monotonic in the compared node")
    return offset


def neighbour(code, bit, stronger_when_one):
    """The code on the other side of the flip: one step towards what the comparator asks for."""
    if stronger_when_one:
        return code - 1 if bit else code + 1
    return code + 1 if bit else code - 1


def flip(env, run_dir, codes):
    """Comparator outputs of the replica at the chosen fine codes and their neighbours.

    Returns {"pullup": {zpu: zcmp, other: zcmp}, "pulldown": {zpd: zcmp, other: zcmp}}
    with rzq at 600 ohm, and under pullup_mv and pulldown_mv the compared node minus
    the reference at each code simulated. The neighbour is the code the comparator
    asks for next, so the chosen code sits at the flip when the two outputs differ.
    A neighbour outside 0 to 63 is left out.
    """
    check_codes(codes)
    vdd = supply(env)
    rzq = ["rrzq rzq 0 %g" % RZQ_OHM, "cpin rzq 0 %g" % RZQ_PIN_F, ""]
    cases = []
    for code in (codes["zpu"] - 1, codes["zpu"], codes["zpu"] + 1):
        if 0 <= code < 64:
            cases.append(("pullup", code))
    for code in (codes["zpd"] - 1, codes["zpd"], codes["zpd"] + 1):
        if 0 <= code < 64:
            cases.append(("pulldown", code))

    # pull-up against rzq, then pull-down against the pull-up at its chosen code
    control = []
    for side, code in cases:
        control += ["alter vzsel dc = %g" % (0 if side == "pullup" else vdd)]
        control += alter_lines("zpu" if side == "pullup" else "zpd", code, vdd)
        if side == "pulldown":
            control += alter_lines("zpu", codes["zpu"], vdd)
        control += decide("case")
    stdout = simulate(run_dir, "zq_flip", deck(env, vdd, codes, rzq, control))
    found = decisions(stdout, "case", len(cases), vdd)
    outputs = {(side, code): bit for (side, code), (bit, _) in zip(cases, found)}
    margins = {(side, code): vc for (side, code), (_, vc) in zip(cases, found)}

    result = {}
    for side, name, stronger_when_one in (("pullup", "zpu", True), ("pulldown", "zpd", False)):
        chosen = codes[name]
        bit = outputs[(side, chosen)]
        other = neighbour(chosen, bit, stronger_when_one)
        result[side] = {chosen: bit}
        if (side, other) in outputs:
            result[side][other] = outputs[(side, other)]
        result[side + "_mv"] = {code: margins[(s, code)] * 1e3 for s, code in cases if s == side}
    return result
