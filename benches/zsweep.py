#!/usr/bin/env python3
# Driver impedance sweep
import math
import os
import resource
import sys

import benchenv
import stagehold
import zqruns

COARSE = {"pu": range(1 << zqruns.WIDTHS["zcu"]), "pd": range(1 << zqruns.WIDTHS["zcd"]),
          "odt": range(1 << zqruns.WIDTHS["zcd"])}
FINE = (0, 16, 32, 48, 63)
ENDS = (0, 63)
LEVELS = {"pu": (0.25, 0.375, 0.5), "pd": (0.1, 0.25, 0.5), "odt": (0.1, 0.25, 0.5)}
MIDDLE = {"pu": 0.375, "pd": 0.25}
TARGET = 50.0
WINDOW = 5

# Held data of each mode, with the post streams inverted as ser8 sends them
DATA = {"pu": {"ev": 1, "od": 1, "evp": 0, "odp": 0},
        "pd": {"ev": 0, "od": 0, "evp": 1, "odp": 1},
        "odt": {"ev": 0, "od": 0, "evp": 1, "odp": 1}}
LABELS = ("vpad", "ipad", "vctlp", "vctln")
MODES = {"pu": (1, 0), "pd": (1, 0), "odt": (0, 1)}
INPUTS = (["oe", "odt"] + ["tap%d" % b for b in range(4)] + ["zcu%d" % b for b in range(4)]
          + ["zcd%d" % b for b in range(5)] + ["zpu%d" % b for b in range(6)] + ["zpd%d" % b for b in range(6)])


def environment():
    env = benchenv.environment("zsweep", ("txctl", "txout", "zqdac", "pad"), ("SIGNOFF_VDD",))
    return env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["SIGNOFF_DIR"], env["vdd"]


def bits(prefix, value, count):
    return [("%s%d" % (prefix, b), (value >> b) & 1) for b in range(count)]


def drive(mode, coarse, fine):
    oe, odt = MODES[mode]
    levels = {"oe": oe, "odt": odt}
    levels.update(bits("tap", 0, 4))
    if mode == "pu":
        levels.update(bits("zcu", coarse, 4) + bits("zpu", fine, 6) + bits("zcd", 0, 5) + bits("zpd", 0, 6))
    else:
        levels.update(bits("zcd", coarse, 5) + bits("zpd", fine, 6) + bits("zcu", 0, 4) + bits("zpu", 0, 6))
    return levels


def deck(header, netlist, vdd, mode, points):
    """One mode's points, each a clocked run from its own operating point with the pad held at its level.

    Each level gets its own run because a pad step kicks the control lines by a few
    millivolts (about half a fine code), and the DAC takes microseconds to restore them.
    """
    data = DATA[mode]
    lines = ["* impedance sweep, %s" % mode, ".include %s" % header, ".include %s" % netlist]
    lines += ["vdd vdd 0 {vdd}", "vddq vddq 0 {vdd}"]

    # clock the stage, then hold ck high on the ev pair
    clock, stop = stagehold.clock_lines(vdd, "high")
    lines += clock
    for name in stagehold.STREAMS:
        lines += ["v%s %ss 0 %g" % (name, name, data[name] * vdd), "r%s %ss %s 1k" % (name, name, name)]
    for name in INPUTS:
        lines += ["v%s %ss 0 0" % (name, name), "r%s %ss %s 1k" % (name, name, name)]
    lines += ["xdac zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 vctlp vctln vdd 0 zqdac"]
    lines += benchenv.output_stage("xtx", "ev od evp odp ck ckb",
                                   "tap0 tap1 tap2 tap3 zcu0 zcu1 zcu2 zcu3 zcd0 zcd1 zcd2 zcd3 zcd4 oe odt vctlp vctln",
                                   "pad", "vddq vdd 0")

    # hold the bond pad, with the pad cell and the stage's output wire on it as in the slices
    lines += ["xpad pad rx vdd 0 pad", "cw_out pad 0 15f"]
    lines += ["vpad pad 0 0", stagehold.flop_ic(netlist, data, vdd)]

    # run every point
    finals = dict(zip(LABELS, ("v(pad)", "i(vpad)", "v(vctlp)", "v(vctln)")))
    finals.update(stagehold.probes(netlist))
    # Gear integration: on the island drawing's extraction, trapezoidal integration rang from one
    # time point to the next on the held pad current, and three corners of four failed the
    # settling check that stagehold makes.
    lines += [".option klu method=gear", ".control", "set num_threads=1"]
    for index, (_, coarse, fine, level) in enumerate(points):
        for name, value in sorted(drive(mode, coarse, fine).items()):
            lines.append("alter v%s dc = %g" % (name, value * vdd))
        lines += ["alter vpad dc = %g" % (level * vdd), "tran 20p %g 0 200p" % stop]
        lines += stagehold.readout(mode, index, finals, "i(vpad)", stagehold.control_nets(), stop)
        lines.append("destroy all")
    lines += ['echo "%s"' % stagehold.DONE, "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def vi_ohm(mode, vdd, vpad, ipad):
    """Large-signal V/I of a pull-up (current into the pad source) or a pull-down."""
    if mode == "pu":
        if not ipad > 0:
            raise ValueError("pull-up sinks current (%g A)" % ipad)
        return (vdd - vpad) / ipad
    if not ipad < 0:
        raise ValueError("%s sources current (%g A)" % (mode, ipad))
    return vpad / -ipad


def run(header, netlist, workdir, vdd, points, tag, tool="zsweep"):
    """V/I of (mode, coarse, fine, level) points: point -> (ohm, vctlp, vctln), one deck a mode."""
    modes = sorted({point[0] for point in points})
    jobs = []
    for mode in modes:
        path = os.path.join(workdir, "%s_%s_%s.cir" % (tool, tag, mode))
        chosen = [point for point in points if point[0] == mode]
        with open(path, "w") as f:
            f.write(deck(header, netlist, vdd, mode, chosen))
        jobs.append((mode, path))
    print("%s: %d held points (%s)" % (tool, len(points), tag), flush=True)
    try:
        logs = stagehold.run(jobs, tool, done=stagehold.DONE)
    except RuntimeError as error:
        benchenv.fail(tool, str(error))

    table = {}
    for mode in modes:
        chosen = [point for point in points if point[0] == mode]
        try:
            found = stagehold.parse(logs[mode][0], mode, len(chosen), LABELS + tuple(stagehold.probes(netlist)))
        except ValueError as error:
            benchenv.fail(tool, "%s (%s, %s)" % (error, tag, mode))
        rails = stagehold.expected(DATA[mode], oe=MODES[mode][0])
        for index, point in enumerate(chosen):
            _, coarse, fine, level = point
            values = found[index]
            where = "%s code %d/%d at %g vdd" % (mode, coarse, fine, level)
            try:
                stagehold.check(values, rails, vdd, settle="ipad")
                ohm = vi_ohm(mode, vdd, values["vpad"], values["ipad"])
            except ValueError as error:
                benchenv.fail(tool, "%s, %s" % (error, where))
            print("%s: %s: %.3f ohm, vctlp %.4f vctln %.4f, %s" % (tool, where, ohm, values["vctlp"], values["vctln"],
                                                                  stagehold.levels_text(values)))
            table[point] = (ohm, values["vctlp"], values["vctln"])
    return table


def interpolate(code, values):
    for (f0, v0), (f1, v1) in zip(zip(FINE, values), zip(FINE[1:], values[1:])):
        if f0 <= code <= f1:
            return v0 + (v1 - v0) * (code - f0) / (f1 - f0)
    raise ValueError("fine code %d outside the grid" % code)


def worst(values, target=TARGET):
    """The impedance farthest from the target; every value must be a positive number."""
    values = list(values)
    if not values:
        raise ValueError("no impedance to judge")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                or value <= 0:
            raise ValueError("impedance %r is not a positive number" % (value,))
    return max(values, key=lambda r: abs(r - target))


def step_pct(table, mode, coarse, fine, levels):
    """Largest change of the V/I, in percent, from the fine code to either neighbour at any level."""
    steps = []
    for other in (fine - 1, fine + 1):
        for level in levels:
            if (mode, coarse, other, level) in table:
                base = table[(mode, coarse, fine, level)][0]
                steps.append(abs(table[(mode, coarse, other, level)][0] - base) / base * 100.0)
    if not steps:
        raise ValueError("no neighbour of fine code %d was measured" % fine)
    return max(steps)


def reaches(table, mode, coarse, levels, target=TARGET):
    """Whether the fine range takes the V/I through the target at every one of levels (fine 0 weakest).

    The sweep judges a spare code at the middle level alone, near the replica's null.
    The pull-down's V/I rises by about 8% from VDD/10 to VDD/2 at tt, so at the
    strongest fine code the VDD/2 level often stays above 50 ohm.
    """
    for level in levels:
        weak = table.get((mode, coarse, ENDS[0], level))
        strong = table.get((mode, coarse, ENDS[1], level))
        if weak is None or strong is None:
            raise ValueError("code %d lacks a fine end at %g vdd" % (coarse, level))
        if not strong[0] <= target <= weak[0]:
            return False
    return True


def candidates(ends, count=3):
    """Coarse codes worth the full grid, from the fine ends at one level: {code: (weak ohm, strong ohm)}.

    Codes whose fine range holds the target rank by how near mid-trim a straight line
    between the ends crosses it, and the others after them by how far they miss.
    """
    def rank(code):
        weak, strong = ends[code]
        if strong <= TARGET <= weak and weak > strong:
            return abs(63 * (weak - TARGET) / (weak - strong) - 32)
        return 100 + min(abs(weak - TARGET), abs(strong - TARGET))
    return sorted(sorted(ends, key=rank)[:count])


def range_steps(ends):
    """Fine range over coarse step at each code with a stronger neighbour: {code: ratio}.

    ends holds {code: (ohm at the weakest fine code, ohm at the strongest)} at one level,
    and the step is the larger of the two ends' differences to the next code up.
    """
    ratios = {}
    for code in sorted(ends):
        if code + 1 not in ends:
            continue
        weak, strong = ends[code]
        step = max(weak - ends[code + 1][0], strong - ends[code + 1][1])
        if not weak > strong or not step > 0:
            raise ValueError("code %d is not weaker than code %d over the fine range" % (code, code + 1))
        ratios[code] = (weak - strong) / step
    if not ratios:
        raise ValueError("no coarse code has a neighbour")
    return ratios


def spare(table, mode, coarse, levels):
    """The coarse codes below and above the chosen one that also reach the target, -1 where none does."""
    low = coarse - 1 if coarse > min(COARSE[mode]) and reaches(table, mode, coarse - 1, levels) else -1
    high = coarse + 1 if coarse < max(COARSE[mode]) and reaches(table, mode, coarse + 1, levels) else -1
    return low, high


def main():
    ends_only = "--ends" in sys.argv[1:]
    header, netlist, workdir, vdd = environment()
    os.makedirs(workdir, exist_ok=True)
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    print("zsweep: corner %s, vdd %g V" % (corner, vdd), flush=True)

    # Find the coarse codes near the target from the fine ends at the middle level
    points = [(mode, c, f, MIDDLE[mode]) for mode in ("pu", "pd") for c in COARSE[mode] for f in ENDS]
    table = run(header, netlist, workdir, vdd, points, "ends")
    picked, fewest = {}, {}
    for mode in ("pu", "pd"):
        ends = {c: tuple(table[(mode, c, f, MIDDLE[mode])][0] for f in ENDS) for c in COARSE[mode]}
        try:
            ratios = range_steps(ends)
        except ValueError as error:
            benchenv.fail("zsweep", "%s: %s" % (mode, error))
        fewest[mode] = min(ratios.values())
        print("zsweep: %s ohm at %g vdd, fine %d to %d, and the fine range in coarse steps"
              % (mode, MIDDLE[mode], ENDS[0], ENDS[1]))
        for c in COARSE[mode]:
            reach = "reaches %g" % TARGET if reaches(table, mode, c, (MIDDLE[mode],)) else ""
            steps = "%6.2f" % ratios[c] if c in ratios else "      "
            print("zsweep:   code %2d  %8.2f  %8.2f  %s  %s" % (c, ends[c][0], ends[c][1], steps, reach))
        picked[mode] = candidates(ends)
        print("zsweep: %s coarse codes for the full grid: %s" % (mode, " ".join(str(c) for c in picked[mode])))

    # Stop at the ends when only the coarse codes' spans are wanted
    if ends_only:
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        print("zsweep: %d held points, %.1f CPU s of ngspice" % (len(table), usage.ru_utime + usage.ru_stime))
        print("pullup_range_steps_min = %.3f" % fewest["pu"])
        print("pulldown_range_steps_min = %.3f" % fewest["pd"])
        return

    # Sweep those codes at five fine codes and three levels
    points = [(mode, c, f, lv) for mode in ("pu", "pd") for c in picked[mode] for f in FINE for lv in LEVELS[mode]
              if (mode, c, f, lv) not in table]
    table.update(run(header, netlist, workdir, vdd, points, "grid"))
    best = {}
    for mode in ("pu", "pd"):
        print("zsweep: %s impedance (ohm at %s vdd), vctl in V" % (mode, "/".join("%g" % x for x in LEVELS[mode])))
        print("zsweep:   code " + "".join(("fine %d" % f).ljust(24) for f in FINE))
        for c in picked[mode]:
            cells = []
            for f in FINE:
                rs = [table[(mode, c, f, lv)][0] for lv in LEVELS[mode]]
                vc = table[(mode, c, f, LEVELS[mode][0])][1 if mode == "pu" else 2]
                cells.append(("%s @%.3f" % ("/".join("%.1f" % r for r in rs), vc)).ljust(24))
            print("zsweep:   %-4d %s" % (c, "".join(cells)))

            # Interpolate every fine code, giving up to half an ohm to stay near mid-trim
            for g in range(64):
                rs = [interpolate(g, [table[(mode, c, f, lv)][0] for f in FINE]) for lv in LEVELS[mode]]
                score = abs(worst(rs) - TARGET) + 0.5 * abs(g - 32) / 32
                if mode not in best or score < best[mode][0]:
                    best[mode] = (score, c, g)
        print("zsweep: %s grid choice: code %d, fine near %d" % (mode, best[mode][1], best[mode][2]), flush=True)

    # Sweep the fine codes around each choice
    points = []
    for mode in ("pu", "pd"):
        _, coarse, centre = best[mode]
        for f in range(max(0, centre - WINDOW), min(63, centre + WINDOW) + 1):
            points += [(mode, coarse, f, lv) for lv in LEVELS[mode] if (mode, coarse, f, lv) not in table]
    table.update(run(header, netlist, workdir, vdd, points, "fine"))
    figures = {}
    for mode in ("pu", "pd"):
        _, coarse, centre = best[mode]
        span = [f for f in range(max(0, centre - WINDOW), min(63, centre + WINDOW) + 1)]
        worsts = {f: worst([table[(mode, coarse, f, lv)][0] for lv in LEVELS[mode]]) for f in span}
        fine = min(span, key=lambda f: abs(worsts[f] - TARGET))
        levels = [table[(mode, coarse, fine, lv)][0] for lv in LEVELS[mode]]
        print("zsweep: %s at code %d/%d: %s ohm" % (mode, coarse, fine, "/".join("%.2f" % r for r in levels)))
        if fine in (span[0], span[-1]) and fine not in (0, 63):
            print("zsweep: %s best fine code %d sits at the edge of the window" % (mode, fine))
        low, high = spare(table, mode, coarse, (MIDDLE[mode],))
        figures[mode] = (coarse, fine, worsts[fine], step_pct(table, mode, coarse, fine, LEVELS[mode]), low, high)

    # Take the ODT at the pull-down codes, as calibration leaves it
    coarse, fine = figures["pd"][:2]
    points = [("odt", coarse, fine, lv) for lv in LEVELS["odt"]]
    table.update(run(header, netlist, workdir, vdd, points, "odt"))
    levels = [table[point][0] for point in points]
    print("zsweep: odt at code %d/%d: %s ohm" % (coarse, fine, "/".join("%.2f" % r for r in levels)))

    for mode, name in (("pu", "pull-up"), ("pd", "pull-down")):
        low, high = figures[mode][4:]
        print("zsweep: %s spare coarse code below: %s, above: %s"
              % (name, low if low >= 0 else "none", high if high >= 0 else "none"))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("zsweep: %d held points, %.1f CPU s of ngspice" % (len(table), usage.ru_utime + usage.ru_stime))
    print("pullup_ohm = %.3f" % figures["pu"][2])
    print("pulldown_ohm = %.3f" % figures["pd"][2])
    print("odt_ohm = %.3f" % worst(levels))
    print("zcu = %d" % figures["pu"][0])
    print("zpu = %d" % figures["pu"][1])
    print("zcd = %d" % figures["pd"][0])
    print("zpd = %d" % figures["pd"][1])
    print("zcu_spare_low = %d" % figures["pu"][4])
    print("zcu_spare_high = %d" % figures["pu"][5])
    print("zcd_spare_low = %d" % figures["pd"][4])
    print("zcd_spare_high = %d" % figures["pd"][5])
    print("pullup_range_steps_min = %.3f" % fewest["pu"])
    print("pulldown_range_steps_min = %.3f" % fewest["pd"])
    print("pullup_step_pct = %.3f" % figures["pu"][3])
    print("pulldown_step_pct = %.3f" % figures["pd"][3])


if __name__ == "__main__":
    main()
