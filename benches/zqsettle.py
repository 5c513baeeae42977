#!/usr/bin/env python3
# Replica control line settling
import math
import os
import re
import resource
import sys

import zqruns

HERE = os.path.dirname(os.path.abspath(__file__))
CONTROL = os.path.join(os.path.dirname(HERE), "rtl", "jdq_ctrl.sv")
CORE_PERIOD = 8e-9
START = 1e-6
SPACING = 8e-6
STEP = 2e-9
FINE_STEP = 16

# Each event changes one code from those the last one left: (name, line, set at the window's start, code, value)
START_CODES = {"zcu": 5, "zpu": 24, "zcd": 8, "zpd": 24}
EVENTS = (("pullup fine +16", "vctlp", {}, "zpu", 24 + FINE_STEP),
          ("pullup coarse bit 3 on", "vctlp", {}, "zcu", 13),
          ("pulldown fine +16", "vctln", {"zsel": 1}, "zpd", 24 + FINE_STEP),
          ("pulldown coarse bit 4 on", "vctln", {"zsel": 1}, "zcd", 24))


class SettleError(RuntimeError):
    pass


def settle_cycles(path=CONTROL):
    """Core cycles that calibration waits from a code change to the comparator's clock."""
    try:
        with open(path) as f:
            text = f.read()
    except OSError as error:
        raise SettleError("cannot read %s (%s)" % (path, error)) from None
    found = re.findall(r"parameter\s+int\s+ZQ_SETTLE\s*=\s*(\d+)", text)
    if len(found) != 1:
        raise SettleError("%s gives ZQ_SETTLE %d times, not once" % (path, len(found)))
    return int(found[0])


def deck(env, vdd, loads=0, spacing=SPACING):
    """zqdac and zqrep with rzq, each event a code step from the last one's codes, zck held low.

    loads adds that many txctl on the same control lines and codes, as when one DAC pair served
    the byte lane. Their finger gate lines carry the MIM capacitors but not txout's gates.
    """
    lines = ["* replica control line settling", ".include %s" % env["SIGNOFF_HEADER"],
             ".include %s" % env["SIGNOFF_NETLIST"], "", "vdd vdd 0 {vdd}", "vddq vddq 0 {vdd}", ""]

    # step each code bit through the logic's output resistance
    for name, width in zqruns.WIDTHS.items():
        for bit in range(width):
            lines += ["v%s%d %s%ds 0 %s" % (name, bit, name, bit, pwl(name, bit, vdd, spacing)),
                      "r%s%d %s%ds %s%d 1k" % (name, bit, name, bit, name, bit)]
    lines += ["vzsel zsels 0 %s" % pwl("zsel", 0, vdd, spacing), "rzsel zsels zsel 1k", "vzck zck 0 0", ""]

    lines += ["xdac zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 vctlp vctln vdd 0 zqdac",
              "xzq vctlp vctln zcu0 zcu1 zcu2 zcu3 zcd0 zcd1 zcd2 zcd3 zcd4 zsel zck rzq zcmp vddq vdd 0 zqrep",
              "rrzq rzq 0 %g" % zqruns.RZQ_OHM, "cpin rzq 0 %g" % zqruns.RZQ_PIN_F,
              "xload zcmp zcmp_in vdd 0 zqrep_inv wn=0.5 wp=1", ""]
    for index in range(loads):
        lines.append("xctl%d 0 0 0 0 zcu0 zcu1 zcu2 zcu3 zcd0 zcd1 zcd2 zcd3 zcd4 vdd 0 vctlp vctln"
                     " t0t%d t0b%d t1t%d t1b%d t2t%d t2b%d t3t%d t3b%d oet%d hz%d"
                     " gp0_%d gp1_%d gp2_%d gp3_%d gn0_%d gn1_%d gn2_%d gn3_%d gn4_%d vddq vdd 0 txctl"
                     % ((index,) * 20))
    stop = spacing * len(EVENTS)
    lines += [".save v(vctlp) v(vctln)", ".option klu", ".control", "set num_threads=1",
              "tran %g %g" % (STEP, stop), "option numdgt=12",
              "wrdata %s v(vctlp) v(vctln)" % os.path.join(env["SIGNOFF_DIR"], "zqsettle.dat"),
              'echo "zqsettle done"', "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pwl(name, bit, vdd, spacing=SPACING):
    """A piecewise-linear source for one code bit, each event changing the codes that the last one left."""
    codes = dict(START_CODES, zsel=0)
    points = [(0, vdd * ((codes[name] >> bit) & 1))]
    for index, (_, _, setup, changed, after) in enumerate(EVENTS):
        window = index * spacing
        for key, value in setup.items():
            points += [(window + 1e-9, vdd * ((codes[name] >> bit) & 1))]
            codes[key] = value
            points += [(window + 1.1e-9, vdd * ((codes[name] >> bit) & 1))]
        points += [(window + START, vdd * ((codes[name] >> bit) & 1))]
        codes[changed] = after
        points += [(window + START + 0.1e-9, vdd * ((codes[name] >> bit) & 1))]
    return "pwl(%s)" % " ".join("%.12g %.12g" % point for point in points)


def read_waves(path):
    times, lines = [], {"vctlp": [], "vctln": []}
    try:
        with open(path) as f:
            for row in f:
                fields = row.split()
                if not fields:
                    continue
                if len(fields) != 4:
                    raise SettleError("garbled line in %s: %s" % (path, row.strip()))
                times.append(float(fields[0]))
                lines["vctlp"].append(float(fields[1]))
                lines["vctln"].append(float(fields[3]))
    except OSError as error:
        raise SettleError("cannot read %s (%s)" % (path, error)) from None
    except ValueError:
        raise SettleError("unreadable number in %s" % path) from None
    if len(times) < 100:
        raise SettleError("%s holds %d points" % (path, len(times)))
    return times, lines


def sample(times, values, at):
    """Linear interpolation of a wave at one time."""
    if not times[0] <= at <= times[-1]:
        raise SettleError("no wave at %.4g s" % at)
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= at:
            low = middle
        else:
            high = middle
    if times[high] == times[low]:
        return values[low]
    return values[low] + (values[high] - values[low]) * (at - times[low]) / (times[high] - times[low])


def response(times, values, change, end, wait):
    """Step, largest deviation, residual at the wait and the time constant of one event's settling.

    The final value is taken at the end of the event's window, and the time constant is the
    time from the change until the deviation last exceeds 1/e of its largest value.
    """
    before = sample(times, values, change - 1e-9)
    final = sample(times, values, end)
    chosen = [(t, v) for t, v in zip(times, values) if change <= t <= end]
    if len(chosen) < 10:
        raise SettleError("too few points after the change at %.4g s" % change)
    peak = max(abs(v - final) for _, v in chosen)
    if peak <= 0:
        raise SettleError("the line does not move at %.4g s" % change)
    last = max(t for t, v in chosen if abs(v - final) > peak / math.e)
    residual = sample(times, values, change + wait) - final
    return final - before, peak, residual, last - change


def half_fine_step(vdd, line):
    """Half of one fine DAC step: vctlp spans 0.28 vdd over 63 codes and vctln 0.25 vdd."""
    return 0.5 * vdd * (0.28 if line == "vctlp" else 0.25) / 63


def run(env, run_dir, loads=0):
    """Every event's figures: name -> (step V, peak deviation V, residual at the zck edge V, tau s, line)."""
    vdd = zqruns.supply(env)
    wait = settle_cycles() * CORE_PERIOD
    local = dict(env, SIGNOFF_DIR=run_dir)
    spacing = SPACING * (1 + loads)
    stdout = zqruns.simulate(run_dir, "zq_settle", deck(local, vdd, loads, spacing))
    if "zqsettle done" not in stdout:
        raise SettleError("the settling run did not finish, see %s" % os.path.join(run_dir, "zq_settle.log"))
    times, lines = read_waves(os.path.join(run_dir, "zqsettle.dat"))
    figures = {}
    for index, (name, line, _, _, _) in enumerate(EVENTS):
        change = index * spacing + START
        figures[name] = response(times, lines[line], change, (index + 1) * spacing - 10e-9, wait) + (line,)
    return figures, wait, vdd


def time_constant(env, run_dir):
    """The slowest settling time constant of the replica's control lines, in seconds."""
    try:
        figures, _, _ = run(env, run_dir)
    except zqruns.ZqError as error:
        raise SettleError(str(error)) from None
    return max(figure[3] for figure in figures.values())


def main():
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if key not in os.environ:
            sys.exit("zqsettle: %s is not set" % key)
    env = dict(os.environ)
    run_dir = env["SIGNOFF_DIR"]
    loads = 0
    if sys.argv[1:2] == ["--loads"]:
        try:
            loads = int(sys.argv[2])
        except (IndexError, ValueError):
            sys.exit("zqsettle: --loads takes a count of txctl")
    os.makedirs(run_dir, exist_ok=True)
    print("zqsettle: corner %s, %d txctl on the lines" % (env.get("SIGNOFF_CORNER", "?"), loads), flush=True)
    try:
        figures, wait, vdd = run(env, run_dir, loads)
    except (SettleError, zqruns.ZqError) as error:
        sys.exit("zqsettle: %s" % error)
    print("zqsettle: the comparator is clocked %.0f ns after each code change (ZQ_SETTLE %d core cycles)"
          % (wait * 1e9, round(wait / CORE_PERIOD)))
    worst = 0.0
    for name, (step, peak, residual, tau, line) in figures.items():
        half = half_fine_step(vdd, line)
        verdict = "inside" if abs(residual) <= half else "OUTSIDE"
        print("zqsettle: %-26s %s step %+7.1f mV, largest deviation %6.1f mV, tau %5.0f ns, residual %+6.2f mV "
              "against half a fine step of %.2f mV, %s" % (name, line, step * 1e3, peak * 1e3, tau * 1e9,
                                                          residual * 1e3, half * 1e3, verdict))
        worst = max(worst, abs(residual) / half)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("zqsettle: %.1f CPU s of ngspice" % (usage.ru_utime + usage.ru_stime))
    print("settle_tau_ns = %.1f" % (max(f[3] for f in figures.values()) * 1e9))
    print("settle_residual_half_steps = %.3f" % worst)


if __name__ == "__main__":
    main()
