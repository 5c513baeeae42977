#!/usr/bin/env python3
# ser8 pair on the reset spine
import argparse
import os
import re
import subprocess

import numpy as np
import benchenv
import measure

PERIOD = 1e-9
WORD = 4e-9
STEP = 10e-12
FIRST_RELEASE = 2.0e-9
RUN_AFTER = 9.5e-9
RSTN_EDGE = 80e-12
TXCLK_PORTS = "ck0 ck90 ck180 ck270 rstn ck ckb cq cqb rst vdd vss"
SER8_PORTS = "d0 d1 d2 d3 d4 d5 d6 d7 ck ckb rst ev od evp odp ck250 vdd vss"

# Spine estimate: 1.2 mm of 0.6 um M3 past sixteen slices, 0.2 fF/um, in eight segments
SPINE_UM = 1200.0
SPINE_WIDTH_UM = 0.6
SPINE_FF_PER_UM = 0.2
SEGMENTS = 8

# Inputs of each of the fourteen slices between the ends: gates and local wire
RST_INPUT_FF = 18.0
PHASE_INPUT_FF = 10.0
PHASES = ("ck0", "ck90", "ck180", "ck270")

NODES = ("ck", "ckb", "rst", "rstn", "ck_far", "rst_far", "ck250_near", "ck250_far")


def fail(message):
    benchenv.fail("ser8pair", message)


def ports(text, cell):
    match = re.search(r"^\.subckt\s+%s\s+([^\n]*)" % cell, text, re.M | re.I)
    if not match:
        fail("no subckt %s in the cells" % cell)
    return " ".join(match.group(1).split())


def cells(folder):
    """Netlist text to include: $SIGNOFF_NETLIST, or txclk and ser8 from a folder of trial cells."""
    if folder is None:
        paths = [os.environ["SIGNOFF_NETLIST"]]
    else:
        paths = [os.path.join(folder, name) for name in ("txclk.spice", "ser8.spice")]
    for path in paths:
        if not os.path.isfile(path):
            fail("cell file %s is missing" % path)
    text = "".join(open(path).read() + "\n" for path in paths)
    for cell, expected in (("txclk", TXCLK_PORTS), ("ser8", SER8_PORTS)):
        if ports(text, cell) != expected:
            fail("%s has ports '%s', this bench needs '%s'" % (cell, ports(text, cell), expected))
    return [os.path.abspath(path) for path in paths]


def spine(name, near, far, loads_ff):
    # RC ladder of kit M3, a wire capacitor at each end of each segment
    length = SPINE_UM / SEGMENTS
    half = SPINE_FF_PER_UM * length / 2
    nodes = [near] + ["%s_s%d" % (name, k) for k in range(1, SEGMENTS)] + [far]
    lines = []
    for k in range(SEGMENTS):
        lines.append("rw_%s%d %s %s sky130_fd_pr__res_generic_m3 w=%g l=%g"
                     % (name, k, nodes[k], nodes[k + 1], SPINE_WIDTH_UM, length))
    for k, node in enumerate(nodes):
        wire = half * (1 if k in (0, SEGMENTS) else 2)
        lines.append("cw_%s%d %s 0 %gf" % (name, k, node, wire + (loads_ff if 0 < k < SEGMENTS else 0)))
    return lines


def deck(header, netlist, releases, stop, tables, vdd):
    lines = ["* ser8 pair testbench", ".include %s" % header]
    lines += [".include %s" % path for path in netlist]
    lines.append("")

    # feed each block from its own supply
    lines += ["vclk vdd_clk 0 {vdd}", "vser vdd_ser 0 {vdd}", ""]

    # drive bench phases through 50 ohm
    lines += benchenv.clock_phases(PERIOD)
    lines.append("")

    # release rstn like a standard cell
    lines.append("vsrc_rstn src_rstn 0 %s" % rstn_pwl(releases[0], vdd, "pwl(%s)"))
    lines.append("rsrc_rstn src_rstn rstn 1k")
    lines.append("")

    # run the bench phases and rst along the spine
    # Each slice has its own clock receivers, as in the transmitting slice, and only the
    # first slice's retimer drives rst. rst carries the fourteen slices between the ends.
    for phase in PHASES:
        lines += spine(phase, phase, phase + "_far", 14 * PHASE_INPUT_FF / (SEGMENTS - 1))
    lines += spine("rst", "rst", "rst_far", 14 * RST_INPUT_FF / (SEGMENTS - 1))
    lines.append("")

    # clock both ends, retime at the near end
    lines.append("xclk_near ck0 ck90 ck180 ck270 rstn ck ckb cq cqb rst vdd_clk 0 txclk")
    lines.append("xclk_far ck0_far ck90_far ck180_far ck270_far vdd_clk ck_far ckb_far cq_far cqb_far "
                 "rst_idle vdd_clk 0 txclk")
    lines.append("")

    # load both ends with their next stages
    for end, suffix in (("near", ""), ("far", "_far")):
        lines.append("x%s 0 0 0 0 0 0 0 0 ck%s ckb%s rst%s ev_%s od_%s evp_%s odp_%s ck250_%s vdd_ser 0 ser8"
                     % (end, suffix, suffix, suffix, end, end, end, end, end))
        lines += ["cmux_%s_%s %s%s 0 30f" % (pin, end, pin, suffix) for pin in ("ck", "ckb", "cq", "cqb")]
        lines += ["cmux_%s_%s %s_%s 0 10f" % (pin, end, pin, end) for pin in ("ev", "od", "evp", "odp")]
        lines.append("clogic_ck250_%s ck250_%s 0 20f" % (end, end))
    lines.append("")

    # move the release between transients
    # The circuit is parsed once. Each run's rstn edge is checked against its release,
    # so an alter that did not take fails the run.
    vectors = " ".join("v(%s)" % node for node in NODES)
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=9", "option klu"]
    for release, table in zip(releases, tables):
        lines += ["alter @vsrc_rstn[pwl] = %s" % rstn_pwl(release, vdd, "[ %s ]"),
                  "tran 2p %g 0 20p" % stop,
                  "wrdata %s %s" % (table, vectors),
                  "echo done %s" % os.path.basename(table),
                  "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def rstn_pwl(release, vdd, form):
    points = (0, 0, release - RSTN_EDGE / 2, 0, release + RSTN_EDGE / 2, vdd)
    return form % " ".join("%.6g" % value for value in points)


def pair_phase(near, far, release, period=PERIOD, word=WORD):
    """First ck250 rising edges of both ends after a release.

    Returns (near first edge, far first edge, skew far minus near). Fails when an end has
    fewer than two edges, runs at another period, or when the ends are not within a
    quarter of a ck period of each other.
    """
    near = np.asarray(near, dtype=float)
    far = np.asarray(far, dtype=float)
    near = near[near > release]
    far = far[far > release]
    if near.size < 2 or far.size < 2:
        raise ValueError("ck250 gives fewer than two rising edges after the release")
    for label, edges in (("near", near), ("far", far)):
        if abs(edges[1] - edges[0] - word) > period / 20:
            raise ValueError("%s ck250 period is %.4g s" % (label, edges[1] - edges[0]))
    skew = far[0] - near[0]
    if abs(skew) > period / 4:
        raise ValueError("ck250 ends are %.4g s apart" % skew)
    return near[0], far[0], skew


def reset_margins(time, ck, rst, vdd):
    """Time from the rst release to the next falling ck, and from the previous falling ck to it."""
    release = measure.edges(time, rst, vdd / 2, False)
    if release.size != 1:
        raise ValueError("rst falls %d times" % release.size)
    if np.any(measure.edges(time, rst, vdd / 2, True) > release[0]):
        raise ValueError("rst rises again after its release")
    falls = measure.edges(time, ck, vdd / 2, False)
    before = falls[falls < release[0]]
    after = falls[falls > release[0]]
    if before.size == 0 or after.size == 0:
        raise ValueError("no falling ck around the rst release")
    return after[0] - release[0], release[0] - before[-1], release[0]


def run(work, header, netlist, releases, stop, vdd):
    with open(os.path.join(work, ".spiceinit"), "w") as f:
        f.write("set ngbehavior=hs\n")
    tables = [os.path.join(work, "release%03d.dat" % index) for index in range(len(releases))]
    for table in tables:
        if os.path.exists(table):
            os.remove(table)
    path = os.path.join(work, "ser8pair.cir")
    with open(path, "w") as f:
        f.write(deck(header, netlist, releases, stop, tables, vdd))
    log = os.path.join(work, "ser8pair.log")
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", path], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   text=True, cwd=work)
        for line in process.stdout:
            handle.write(line)
            if line.startswith("done release"):
                print("ser8pair: " + line.strip(), flush=True)
        if process.wait() != 0:
            fail("ngspice failed, see %s" % log)
    waves = []
    for table in tables:
        if not os.path.exists(table):
            fail("ngspice wrote no %s, see %s" % (os.path.basename(table), log))
        wave = benchenv.waves("ser8pair", table, NODES)
        if wave["time"][-1] < stop * 0.999:
            fail("%s stopped at %g s" % (os.path.basename(table), wave["time"][-1]))
        waves.append(wave)
    return waves


def main():
    parser = argparse.ArgumentParser(description="two ser8s at the ends of the reset spine")
    parser.add_argument("--cells", help="folder with trial txclk.spice and ser8.spice instead of $SIGNOFF_NETLIST")
    parser.add_argument("--step-ps", type=float, default=STEP * 1e12, help="release step")
    parser.add_argument("--steps", type=int, help="number of releases, one ck period's worth unless given")
    parser.add_argument("--first-ns", type=float, default=FIRST_RELEASE * 1e9, help="first release")
    args = parser.parse_args()
    first = args.first_ns * 1e-9
    if not FIRST_RELEASE <= first <= FIRST_RELEASE + 2 * PERIOD:
        fail("first release must lie within two ck periods after %.1f ns" % (FIRST_RELEASE * 1e9))
    step = args.step_ps * 1e-12
    if not 0 < step <= PERIOD:
        fail("release step must lie between 0 and one ck period")
    if args.steps is None:
        args.steps = round(PERIOD / step)
    env = benchenv.environment("ser8pair", extra=("SIGNOFF_VDD",))
    netlist = cells(args.cells)
    vdd = env["vdd"]
    work = os.path.join(env["SIGNOFF_DIR"], "ser8pair")
    os.makedirs(work, exist_ok=True)
    print("ser8pair: %d releases from %.2f ns in %.0f ps steps at %s, cells %s"
          % (args.steps, first * 1e9, step * 1e12, os.environ.get("SIGNOFF_CORNER", "?"),
             args.cells or "of the netlist"), flush=True)

    # sweep the release across one ck period
    releases = [first + index * step for index in range(args.steps)]
    waves = run(work, env["SIGNOFF_HEADER"], netlist, releases, releases[-1] + RUN_AFTER, vdd)
    skews, setups, holds, phases, errors = [], [], [], [], 0
    offsets = []
    for index, (release, wave) in enumerate(zip(releases, waves)):
        time = wave["time"]
        rstn_rise = measure.edges(time, wave["rstn"], vdd / 2, True)
        if rstn_rise.size != 1 or abs(rstn_rise[0] - release) > 50e-12:
            fail("release %d: rstn does not rise once near %.3f ns" % (index, release * 1e9))
        offsets.append(rstn_rise[0] - release)
        if max(offsets) - min(offsets) > 3e-12:
            fail("release %d: rstn did not move with the release" % index)
        try:
            margins = [reset_margins(time, wave[ck], wave[rst], vdd)
                       for ck, rst in (("ck", "rst"), ("ck_far", "rst_far"))]
            near = measure.edges(time, wave["ck250_near"], vdd / 2, True)
            far = measure.edges(time, wave["ck250_far"], vdd / 2, True)
            capture, _, skew = pair_phase(near, far, rstn_rise[0])
        except ValueError as error:
            errors += 1
            print("ser8pair: release %d at %.3f ns failed: %s" % (index, release * 1e9, error), flush=True)
            continue
        setups.append(min(m[0] for m in margins))
        holds.append(min(m[1] for m in margins))
        skews.append(abs(skew))
        phases.append(round(((capture - FIRST_RELEASE) % WORD) / PERIOD) % 4)
        print("ser8pair: release %d at %.3f ns, rst at %.3f ns, ck250 at %.3f ns, skew %.1f ps, "
              "rst to falling ck %.1f ps" % (index, release * 1e9, margins[0][2] * 1e9, capture * 1e9,
                                              skew * 1e12, min(m[0] for m in margins) * 1e12), flush=True)

    # report the sweep
    print("releases = %d" % args.steps)
    print("release_step_ps = %g" % (step * 1e12))
    print("phase_errors = %d" % errors)
    if skews:
        print("ck250_skew_max_ps = %.1f" % (max(skews) * 1e12))
        print("rst_setup_min_ps = %.1f" % (min(setups) * 1e12))
        print("rst_hold_min_ps = %.1f" % (min(holds) * 1e12))
        print("ck250_phases = %d" % len(set(phases)))
    if errors:
        fail("%d of %d releases left the two ck250 outputs out of phase" % (errors, args.steps))


if __name__ == "__main__":
    main()
