#!/usr/bin/env python3
# txclk duty cycle and skew
import os
import subprocess

import numpy as np
import benchenv
import measure

PERIOD = 1e-9
STOP = 16e-9
SETTLE = 4e-9
OUTPUTS = ("ck", "ckb", "cq", "cqb")
NODES = ("ck0", "ck90", "ck180", "ck270") + OUTPUTS
CURRENTS = ("i(vclk)", "i(vser)")
PHASES = {"ck": ("ck0", 0.0), "ckb": ("ck180", 0.5), "cq": ("ck90", 0.25), "cqb": ("ck270", 0.75)}


def fail(message):
    benchenv.fail("txclk", message)


def environment():
    env = benchenv.environment("txclk", ("txclk", "ser8"))
    return env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["SIGNOFF_DIR"]


def deck(header, netlist, table):
    lines = ["* txclk testbench", ".include %s" % header, ".include %s" % netlist, ""]

    # feed each block from its own supply
    lines += ["vclk vdd_clk 0 {vdd}", "vser vdd_ser 0 {vdd}", ""]

    # drive bench phases through 50 ohm
    lines += benchenv.clock_phases(PERIOD)
    lines.append("")

    # load clocks with ser8 and mux inputs
    lines.append("vsrc_rstn src_rstn 0 pwl(0 0 1.96n 0 2.04n {vdd})")
    lines.append("rsrc_rstn src_rstn rstn 1k")
    lines.append("xclk ck0 ck90 ck180 ck270 rstn ck ckb cq cqb rst vdd_clk 0 txclk")
    lines.append("xser 0 0 0 0 0 0 0 0 ck ckb rst ev od evp odp ck250 vdd_ser 0 ser8")
    for name in OUTPUTS:
        lines.append("cmux_%s %s 0 30f" % (name, name))
    for name in ("ev", "od", "evp", "odp"):
        lines.append("cmux_%s %s 0 10f" % (name, name))
    lines.append("cclk250 ck250 0 20f")
    lines.append("")

    # save pins and supply currents
    vectors = " ".join("v(%s)" % node for node in NODES)
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "set numdgt=16",
              "tran 1p %g 0 2p" % STOP,
              "wrdata %s %s %s" % (table, vectors, " ".join(CURRENTS)),
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def after(times, start):
    return times[times > start]


def main():
    header, netlist, folder = environment()
    work = os.path.join(os.path.abspath(folder), "txclk")
    os.makedirs(work, exist_ok=True)
    table = os.path.join(work, "txclk.dat")
    path = os.path.join(work, "txclk.cir")
    with open(path, "w") as f:
        f.write(deck(header, netlist, table))
    if os.path.exists(table):
        os.remove(table)

    # run the deck
    print("txclk: running %s" % path, flush=True)
    run = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=work)
    with open(os.path.join(work, "txclk.log"), "w") as f:
        f.write(run.stdout + run.stderr)
    if run.returncode != 0 or not os.path.exists(table):
        fail("ngspice failed, see %s" % os.path.join(work, "txclk.log"))
    wave = benchenv.waves("txclk", table, NODES, CURRENTS)
    time = wave["time"]
    if time[-1] < STOP * 0.999:
        fail("transient stopped at %g s" % time[-1])
    vdd = float(np.max(wave["ck0"][time > SETTLE]))
    if not 1.6 < vdd < 2.0:
        fail("supply level %g V is not a corner supply" % vdd)
    level = vdd / 2

    # find edges at half supply
    edges = {}
    for name in NODES:
        rise = after(measure.edges(time, wave[name], level, True), SETTLE)
        fall = after(measure.edges(time, wave[name], level, False), SETTLE)
        if len(rise) < 8 or len(fall) < 8:
            fail("%s has too few edges" % name)
        edges[name] = (rise, fall)

    # measure duty and delay of every output
    worst_duty = 0.0
    delays = {}
    for name in OUTPUTS:
        rise, fall = edges[name]
        fall = fall[fall > rise[0]]
        count = min(len(rise) - 1, len(fall))
        high = fall[:count] - rise[:count]
        period = rise[1:count + 1] - rise[:count]
        duty = 100.0 * np.mean(high / period)
        worst_duty = max(worst_duty, abs(duty - 50.0))
        pin = PHASES[name][0]
        pin_rise, pin_fall = edges[pin]
        delay_rise = np.mean([r - pin_rise[pin_rise < r][-1] for r in rise if np.any(pin_rise < r)])
        delay_fall = np.mean([f - pin_fall[pin_fall < f][-1] for f in fall if np.any(pin_fall < f)])
        delays[name] = (delay_rise + delay_fall) / 2
        print("%s_duty_pct = %.3f" % (name, duty))
        print("%s_delay_rise_ps = %.2f" % (name, delay_rise * 1e12))
        print("%s_delay_fall_ps = %.2f" % (name, delay_fall * 1e12))

    # compare complementary crossings
    def pair_skew(first, second):
        rise, fall = edges[first]
        other_rise, other_fall = edges[second]
        worst = 0.0
        for mine, theirs in ((rise, other_fall), (fall, other_rise)):
            offsets = [abs(t - theirs[np.argmin(abs(theirs - t))]) for t in mine]
            worst = max(worst, float(np.mean(offsets)))
        return worst

    ck_pair = pair_skew("ck", "ckb")
    cq_pair = pair_skew("cq", "cqb")
    spread = max(delays.values()) - min(delays.values())
    quadrature = np.mean([r - edges["ck"][0][edges["ck"][0] < r][-1] for r in edges["cq"][0]])
    print("ck_ckb_skew_ps = %.2f" % (ck_pair * 1e12))
    print("cq_cqb_skew_ps = %.2f" % (cq_pair * 1e12))
    print("delay_spread_ps = %.2f" % (spread * 1e12))
    print("ck_to_cq_ps = %.2f" % (quadrature * 1e12))

    # average supply current
    window = time > SETTLE
    for source, label in (("i(vclk)", "txclk"), ("i(vser)", "ser8_idle")):
        current = -np.trapezoid(wave[source][window], time[window]) / (time[window][-1] - time[window][0])
        print("%s_supply_ua = %.1f" % (label, current * 1e6))
    print("duty_error_pct = %.3f" % worst_duty)
    print("skew_ps = %.2f" % (max(ck_pair, cq_pair, spread) * 1e12))


if __name__ == "__main__":
    main()
