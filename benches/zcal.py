#!/usr/bin/env python3
# Impedance calibration bench
import argparse
import os
import resource
import sys
import tomllib

import benchenv
import zqruns
import zsweep

HERE = os.path.dirname(os.path.abspath(__file__))
TABLE = os.path.join(HERE, "zcodes.toml")
WINDOW = (45.0, 55.0)


def progress(text):
    print("zcal: " + text, flush=True)


def fail(text):
    benchenv.fail("zcal", text)


def table_codes(path, corner):
    """Codes of one corner from the stand-in table that the zsweep bench wrote."""
    try:
        with open(path, "rb") as f:
            table = tomllib.load(f)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError("cannot read %s (%s)" % (path, error)) from None
    if corner not in table:
        raise ValueError("%s has no codes for corner %s" % (path, corner))
    codes = dict(table[corner])
    try:
        zqruns.check_codes(codes)
    except zqruns.ZqError as error:
        raise ValueError("%s [%s]: %s" % (path, corner, error)) from None
    return codes


def trained_codes(env, run_dir):
    sys.path.insert(0, HERE)
    try:
        import chain
    except ImportError as error:
        fail("the chain cannot be imported (%s)" % error)
    try:
        # A crossed corner has no parameter file of its own, so the typical one stands in for the
        # keys that calibration does not read.
        params = chain.block_runs(env, run_dir, parts=("zq",), stand_in="tt")
        codes, _ = chain.train(env, params, run_dir, steps="cal")
    except Exception as error:
        fail("the chain failed: %s" % error)
    return codes


def measure(env, run_dir, codes, spans=False):
    """V/I at the three pad levels at the chosen codes and their fine neighbours, each from a held stage.

    With spans, the neighbouring coarse codes are also held at the fine ends and at the chosen
    fine code, at the middle level, to show how far the fine range overlaps a coarse step.
    """
    vdd = env["vdd"]
    points = []
    for mode, coarse, fine in (("pu", codes["zcu"], codes["zpu"]), ("pd", codes["zcd"], codes["zpd"])):
        for code in (fine - 1, fine, fine + 1):
            if 0 <= code < 64:
                points += [(mode, coarse, code, level) for level in zsweep.LEVELS[mode]]
        if spans:
            for other in neighbours(mode, coarse):
                points += [(mode, other, code, zsweep.MIDDLE[mode]) for code in (zsweep.ENDS[0], fine, zsweep.ENDS[1])]
    points = sorted(set(points))
    table = zsweep.run(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], run_dir, vdd, points, "vi", tool="zcal")

    figures = {}
    for mode, name, coarse, fine in (("pu", "pullup", codes["zcu"], codes["zpu"]),
                                     ("pd", "pulldown", codes["zcd"], codes["zpd"])):
        levels = [table[(mode, coarse, fine, level)][0] for level in zsweep.LEVELS[mode]]
        progress("%s at code %d/%d: %s ohm at %s vdd, spread %.2f ohm" % (
            name, coarse, fine, "/".join("%.2f" % r for r in levels),
            "/".join("%g" % x for x in zsweep.LEVELS[mode]), max(levels) - min(levels)))
        figures[name + "_ohm"] = zsweep.worst(levels)
        figures[name + "_spread_ohm"] = max(levels) - min(levels)
        figures[name + "_margin_ohm"] = min(min(r - WINDOW[0], WINDOW[1] - r) for r in levels)
        figures[name + "_step_pct"] = zsweep.step_pct(table, mode, coarse, fine, zsweep.LEVELS[mode])
        if spans:
            figures[name + "_range_steps"] = span_lines(table, mode, name, coarse, fine)
    figures["fine_rail_margin"] = min(min(codes[n], 63 - codes[n]) for n in ("zpu", "zpd"))
    return figures


def neighbours(mode, coarse):
    """The chosen coarse code and those either side of it that exist."""
    codes = zsweep.COARSE[mode]
    return [code for code in (coarse - 1, coarse, coarse + 1) if code in codes]


def span_lines(table, mode, name, coarse, fine):
    """Print each neighbouring code's span over the fine range; return the chosen code's range in coarse steps."""
    middle = zsweep.MIDDLE[mode]
    at = {code: [table[(mode, code, f, middle)][0] for f in (zsweep.ENDS[0], fine, zsweep.ENDS[1])]
          for code in neighbours(mode, coarse)}
    for code, (weak, chosen, strong) in sorted(at.items()):
        progress("%s code %d spans %.2f to %.2f ohm over the fine range at %g vdd, %.2f ohm at fine %d"
                 % (name, code, weak, strong, middle, chosen, fine))
    steps = [abs(at[code][1] - at[coarse][1]) for code in at if code != coarse]
    if not steps or not max(steps) > 0:
        raise ValueError("%s code %d has no neighbour one coarse step away" % (name, coarse))
    ratio = (at[coarse][0] - at[coarse][2]) / max(steps)
    progress("%s fine range at code %d spans %.2f coarse steps of %s ohm" % (
        name, coarse, ratio, " and ".join("%.2f" % step for step in steps)))
    return ratio


def flip_figure(outputs, chosen):
    """1 when zcmp differs between the chosen code and the neighbour it asks for, else 0."""
    if chosen not in outputs:
        raise ValueError("no comparator output at the chosen code %d" % chosen)
    others = [code for code in outputs if code != chosen]
    if len(others) > 1:
        raise ValueError("more than one neighbour of code %d" % chosen)
    if not others:
        return 0
    return 1 if outputs[others[0]] != outputs[chosen] else 0


def main():
    parser = argparse.ArgumentParser(description="impedance calibration bench")
    parser.add_argument("--spans", action="store_true",
                        help="also hold the neighbouring coarse codes at the fine ends and print their spans")
    parser.add_argument("--development-codes", nargs="?", const=TABLE, metavar="TOML",
                        help="take the corner's codes from a table (benches/zcodes.toml when no file is "
                             "given) instead of the logic on the model")
    args = parser.parse_args()

    env = benchenv.environment("zcal", ("txctl", "txout", "zqdac", "zqrep", "pad"), ("SIGNOFF_VDD", "SIGNOFF_CORNER"))
    run_dir = env["SIGNOFF_DIR"]
    os.makedirs(run_dir, exist_ok=True)
    corner = env["SIGNOFF_CORNER"]
    progress("corner %s, vdd %g V" % (corner, env["vdd"]))

    # get the codes
    if args.development_codes:
        progress("development codes from %s, not the logic's" % args.development_codes)
        try:
            codes = table_codes(args.development_codes, corner)
        except ValueError as error:
            fail(str(error))
    else:
        codes = trained_codes(env, run_dir)
        try:
            zqruns.check_codes(codes)
        except zqruns.ZqError as error:
            fail("the chain returned bad codes: %s" % error)
    progress("codes zcu %d zpu %d zcd %d zpd %d" % (codes["zcu"], codes["zpu"], codes["zcd"], codes["zpd"]))

    # measure the V/I
    try:
        figures = measure(env, run_dir, codes, spans=args.spans)
    except ValueError as error:
        fail(str(error))

    # check the flip on the replica
    progress("comparator at the chosen fine codes and their neighbours")
    try:
        outputs = zqruns.flip(env, os.path.join(run_dir, "flip"), codes)
    except zqruns.ZqError as error:
        fail(str(error))
    for side, name in (("pullup", "zpu"), ("pulldown", "zpd")):
        found = ", ".join("%s %d: zcmp %d" % (name, code, bit) for code, bit in sorted(outputs[side].items()))
        margin = ", ".join("%d: %+.2f mV" % kv for kv in sorted(outputs[side + "_mv"].items()))
        progress("%s %s (compared node minus reference %s)" % (side, found, margin))
        figures["flip_" + side] = flip_figure(outputs[side], codes[name])

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    progress("%.1f CPU s of ngspice and the logic" % (usage.ru_utime + usage.ru_stime))
    print("pullup_ohm = %.3f" % figures["pullup_ohm"])
    print("pulldown_ohm = %.3f" % figures["pulldown_ohm"])
    for name in ("zcu", "zpu", "zcd", "zpd"):
        print("%s = %d" % (name, codes[name]))
    for name in ("pullup", "pulldown"):
        for figure in ("spread_ohm", "margin_ohm", "range_steps"):
            if name + "_" + figure in figures:
                print("%s_%s = %.3f" % (name, figure, figures[name + "_" + figure]))
    print("fine_rail_margin = %d" % figures["fine_rail_margin"])
    print("pullup_step_pct = %.3f" % figures["pullup_step_pct"])
    print("pulldown_step_pct = %.3f" % figures["pulldown_step_pct"])
    print("flip_pullup = %d" % figures["flip_pullup"])
    print("flip_pulldown = %d" % figures["flip_pulldown"])


if __name__ == "__main__":
    main()
