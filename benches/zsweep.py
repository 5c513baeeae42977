#!/usr/bin/env python3
# Driver impedance sweep
import math
import os
import subprocess
import benchenv

COARSE = range(8)
FINE = (0, 16, 32, 48, 63)
LEVELS = {"pu": (0.25, 0.375, 0.5), "pd": (0.1, 0.25, 0.5), "odt": (0.1, 0.25, 0.5)}
TARGET = 50.0
WINDOW = 6


def environment():
    env = benchenv.environment("zsweep", ("txctl", "txout", "zqdac"), ("SIGNOFF_VDD",))
    return env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["SIGNOFF_DIR"], env["vdd"]


def bits(prefix, value, count):
    return [("%s%d" % (prefix, b), (value >> b) & 1) for b in range(count)]


def deck(header, netlist, vdd, points):
    inputs = ["ev", "od", "evp", "odp", "oe", "odt"] + ["tap%d" % b for b in range(4)]
    inputs += ["zcu%d" % b for b in range(3)] + ["zcd%d" % b for b in range(3)]
    inputs += ["zpu%d" % b for b in range(6)] + ["zpd%d" % b for b in range(6)]
    lines = ["* impedance sweep", ".include %s" % header, ".include %s" % netlist]
    lines += ["vdd vdd 0 {vdd}", "vddq vddq 0 {vdd}"]

    # Hold ck high so the muxes pass ev and evp
    lines += ["vck cks 0 {vdd}", "rck cks ck 50", "vckb ckbs 0 0", "rckb ckbs ckb 50"]
    for name in inputs:
        lines += ["v%s %ss 0 0" % (name, name), "r%s %ss %s 1k" % (name, name, name)]
    lines += ["xdac zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 vctlp vctln vdd 0 zqdac"]
    lines += benchenv.output_stage("xtx", "ev od evp odp ck ckb",
                                   "tap0 tap1 tap2 tap3 zcu0 zcu1 zcu2 zcd0 zcd1 zcd2 oe odt vctlp vctln",
                                   "pad", "vddq vdd 0")
    lines += ["vpad pad 0 0"]
    lines += [".option klu", ".control", "set num_threads=1"]
    for index, (mode, coarse, fine, level) in enumerate(points):
        data = 1 if mode == "pu" else 0
        drive = {"ev": data, "od": data, "evp": data, "odp": data,
                 "oe": 0 if mode == "odt" else 1, "odt": 1 if mode == "odt" else 0}
        if mode == "pu":
            drive.update(bits("zcu", coarse, 3) + bits("zpu", fine, 6) + bits("zcd", 0, 3) + bits("zpd", 0, 6))
        else:
            drive.update(bits("zcd", coarse, 3) + bits("zpd", fine, 6) + bits("zcu", 0, 3) + bits("zpu", 0, 6))
        for name, value in sorted(drive.items()):
            lines.append("alter v%s = %g" % (name, value * vdd))
        lines.append("alter vpad = %g" % (level * vdd))
        lines += ["destroy all", "op",
                  "let vp = v(pad)", "let ip = i(vpad)", "let vcp = v(vctlp)", "let vcn = v(vctln)",
                  "echo point %d $&vp $&ip $&vcp $&vcn" % index]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_points(text, count):
    """Operating points echoed by the deck: {index: (vpad, ipad, vctlp, vctln)}."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("point "):
            continue
        fields = line.split()
        if len(fields) != 6:
            raise ValueError("garbled point line: %s" % line)
        try:
            index = int(fields[1])
            values = tuple(float(x) for x in fields[2:])
        except ValueError:
            raise ValueError("garbled point line: %s" % line) from None
        if index in found:
            raise ValueError("point %d repeated" % index)
        found[index] = values
    missing = [i for i in range(count) if i not in found]
    if missing or len(found) != count:
        raise ValueError("%d of %d operating points did not run" % (len(missing), count))
    return found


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
    path = os.path.join(workdir, "%s_%s.cir" % (tool, tag))
    with open(path, "w") as f:
        f.write(deck(header, netlist, vdd, points))
    print("%s: running %d operating points (%s)" % (tool, len(points), tag), flush=True)
    result = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True)
    with open(os.path.join(workdir, "%s_%s.log" % (tool, tag)), "w") as f:
        f.write(result.stdout + result.stderr)
    if result.returncode != 0:
        benchenv.fail(tool, "ngspice exited with %d, see %s" % (result.returncode, path))
    try:
        found = parse_points(result.stdout, len(points))
    except ValueError as error:
        benchenv.fail(tool, "%s (%s)" % (error, tag))
    table = {}
    for index, (mode, coarse, fine, level) in enumerate(points):
        vpad, ipad, vctlp, vctln = found[index]
        try:
            ohm = vi_ohm(mode, vdd, vpad, ipad)
        except ValueError as error:
            benchenv.fail(tool, "%s at code %d/%d, level %g" % (error, coarse, fine, level))
        table[(mode, coarse, fine, level)] = (ohm, vctlp, vctln)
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


def main():
    header, netlist, workdir, vdd = environment()
    os.makedirs(workdir, exist_ok=True)
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    print("zsweep: corner %s, vdd %g V" % (corner, vdd), flush=True)

    # Sweep every coarse code at five fine codes
    points = [(mode, c, f, lv) for mode in ("pu", "pd") for c in COARSE for f in FINE for lv in LEVELS[mode]]
    table = run(header, netlist, workdir, vdd, points, "grid")
    best = {}
    for mode in ("pu", "pd"):
        print("%s impedance (ohm at %s vdd), vctl in V" % (mode, "/".join("%g" % x for x in LEVELS[mode])))
        print("  code " + "".join(("fine %d" % f).ljust(24) for f in FINE))
        for c in COARSE:
            cells = []
            for f in FINE:
                rs = [table[(mode, c, f, lv)][0] for lv in LEVELS[mode]]
                vc = table[(mode, c, f, LEVELS[mode][0])][1 if mode == "pu" else 2]
                cells.append(("%s @%.3f" % ("/".join("%.1f" % r for r in rs), vc)).ljust(24))
            print("  %d    %s" % (c, "".join(cells)))

            # Interpolate every fine code, giving up to half an ohm to stay near mid-trim
            for g in range(64):
                rs = [interpolate(g, [table[(mode, c, f, lv)][0] for f in FINE]) for lv in LEVELS[mode]]
                score = abs(worst(rs) - TARGET) + 0.5 * abs(g - 32) / 32
                if mode not in best or score < best[mode][0]:
                    best[mode] = (score, c, g)
        print("%s grid choice: code %d, fine near %d" % (mode, best[mode][1], best[mode][2]), flush=True)

    # Sweep the fine codes around each choice
    points = []
    for m, mode in (("pu", "pu"), ("pd", "pd"), ("pd", "odt")):
        _, coarse, centre = best[m]
        for f in range(max(0, centre - WINDOW), min(63, centre + WINDOW) + 1):
            points += [(mode, coarse, f, lv) for lv in LEVELS[mode]]
    table = run(header, netlist, workdir, vdd, points, "fine")
    figures = {}
    for mode in ("pu", "pd", "odt"):
        _, coarse, centre = best["pu" if mode == "pu" else "pd"]
        span = [f for f in range(64) if (mode, coarse, f, LEVELS[mode][0]) in table]
        worsts = {f: worst([table[(mode, coarse, f, lv)][0] for lv in LEVELS[mode]]) for f in span}

        # Take the ODT at the pull-down codes, as calibration leaves it
        if mode == "odt":
            fine = figures["pd"][1]
        else:
            fine = min(span, key=lambda f: abs(worsts[f] - TARGET))
        levels = [table[(mode, coarse, fine, lv)][0] for lv in LEVELS[mode]]
        print("%s at code %d/%d: %s ohm" % (mode, coarse, fine, "/".join("%.2f" % r for r in levels)))
        figures[mode] = (coarse, fine, worsts[fine], step_pct(table, mode, coarse, fine, LEVELS[mode]))

    print("pullup_ohm = %.3f" % figures["pu"][2])
    print("pulldown_ohm = %.3f" % figures["pd"][2])
    print("odt_ohm = %.3f" % figures["odt"][2])
    print("zcu = %d" % figures["pu"][0])
    print("zpu = %d" % figures["pu"][1])
    print("zcd = %d" % figures["pd"][0])
    print("zpd = %d" % figures["pd"][1])
    print("pullup_step_pct = %.3f" % figures["pu"][3])
    print("pulldown_step_pct = %.3f" % figures["pd"][3])


if __name__ == "__main__":
    main()
