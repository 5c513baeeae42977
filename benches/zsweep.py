#!/usr/bin/env python3
# Driver impedance sweep
import os
import re
import subprocess
import benchenv

COARSE = range(8)
FINE = (0, 16, 32, 48, 63)
LEVELS = {"pu": (0.25, 0.375, 0.5), "pd": (0.1, 0.25, 0.5), "odt": (0.1, 0.25, 0.5)}
TARGET = 50.0
WINDOW = 6


def fail(message):
    benchenv.fail("zsweep", message)


def environment():
    env = benchenv.environment("zsweep", ("txout", "zqdac"), ("SIGNOFF_VDD",))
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
    lines += ["xtx ev od evp odp ck ckb tap0 tap1 tap2 tap3 zcu0 zcu1 zcu2 zcd0 zcd1 zcd2 oe odt "
              "vctlp vctln pad vddq vdd 0 txout"]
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


def run(header, netlist, workdir, vdd, points, tag):
    path = os.path.join(workdir, "zsweep_%s.cir" % tag)
    with open(path, "w") as f:
        f.write(deck(header, netlist, vdd, points))
    print("zsweep: running %d operating points (%s)" % (len(points), tag), flush=True)
    result = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True)
    with open(os.path.join(workdir, "zsweep_%s.log" % tag), "w") as f:
        f.write(result.stdout + result.stderr)
    if result.returncode != 0:
        fail("ngspice exited with %d, see %s" % (result.returncode, path))
    found = {}
    for m in re.finditer(r"^point (\d+) (\S+) (\S+) (\S+) (\S+)\s*$", result.stdout, re.M):
        found[int(m.group(1))] = tuple(float(x) for x in m.group(2, 3, 4, 5))
    if len(found) != len(points):
        fail("%d of %d operating points did not run (%s)" % (len(points) - len(found), len(points), tag))
    table = {}
    for index, (mode, coarse, fine, level) in enumerate(points):
        vpad, ipad, vctlp, vctln = found[index]
        if mode == "pu":
            if ipad <= 0:
                fail("pull-up sinks current at code %d/%d, level %g" % (coarse, fine, level))
            ohm = (vdd - vpad) / ipad
        else:
            if ipad >= 0:
                fail("%s sources current at code %d/%d, level %g" % (mode, coarse, fine, level))
            ohm = vpad / -ipad
        table[(mode, coarse, fine, level)] = (ohm, vctlp, vctln)
    return table


def interpolate(code, values):
    for (f0, v0), (f1, v1) in zip(zip(FINE, values), zip(FINE[1:], values[1:])):
        if f0 <= code <= f1:
            return v0 + (v1 - v0) * (code - f0) / (f1 - f0)
    raise ValueError("fine code %d outside the grid" % code)


def worst(values):
    return max(values, key=lambda r: abs(r - TARGET))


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
        steps = []
        for g in (fine - 1, fine + 1):
            if g in worsts:
                for lv in LEVELS[mode]:
                    a = table[(mode, coarse, fine, lv)][0]
                    b = table[(mode, coarse, g, lv)][0]
                    steps.append(abs(b - a) / a * 100.0)
        levels = [table[(mode, coarse, fine, lv)][0] for lv in LEVELS[mode]]
        print("%s at code %d/%d: %s ohm" % (mode, coarse, fine, "/".join("%.2f" % r for r in levels)))
        figures[mode] = (coarse, fine, worsts[fine], max(steps))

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
