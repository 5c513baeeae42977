#!/usr/bin/env python3
# Strobe delay sweep
import argparse
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import benchenv  # noqa: E402

PERIOD = 1e-9
CYCLES = 4
START = 1e-9
EDGE = 150e-12
SWING = 0.9
STOP = 11.5e-9
LOADS = 15
UI_PS = 500.0


def environment():
    env = benchenv.environment("dlysweep", ("dqsamp", "dqsdly"))
    return env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["SIGNOFF_DIR"]


def strobe_pwl(invert):
    # Toggle for a fixed number of cycles, then park, so the last output edge belongs to the last input edge
    low, high = (SWING, 0.0) if invert else (0.0, SWING)
    points = [(0.0, low), (START, low)]
    for cycle in range(CYCLES):
        t = START + cycle * PERIOD
        points += [(t + EDGE, high), (t + PERIOD / 2, high),
                   (t + PERIOD / 2 + EDGE, low), (t + PERIOD, low)]
    return " ".join("%.4gp %.4g" % (t * 1e12, v) for t, v in points)


def deck(header, netlist, folder, codes, full_loads):
    lines = ["* dqsamp and dqsdly code sweep",
             ".include %s" % header,
             ".include %s" % netlist,
             "",
             "* supplies",
             "vamp vdda 0 {vdd}",
             "vline vddm 0 {vdd}",
             "vload vddl 0 {vdd}",
             "",
             "* differential strobe behind 50 ohm, ground terminated, 200 fF pads",
             "vst srct 0 pwl(%s)" % strobe_pwl(False),
             "vsc srcc 0 pwl(%s)" % strobe_pwl(True),
             "rst srct dqst 50",
             "rsc srcc dqsc 50",
             "rtt dqst 0 50",
             "rtc dqsc 0 50",
             "cpt dqst 0 200f",
             "cpc dqsc 0 200f",
             "xamp dqst dqsc dqs vdda 0 dqsamp",
             "",
             "* measured line with code sources through 1 kohm"]
    for bit in range(6):
        lines += [".param bit%d=0" % bit, "vcode%d code%d 0 {vdd*bit%d}" % (bit, bit, bit),
                  "rcode%d code%d dly%d 1k" % (bit, bit, bit)]
    lines += ["xline dqs dly0 dly1 dly2 dly3 dly4 dly5 ckr ckf vddm 0 dqsdly",
              "* two slicer clocks and the demux",
              "cckr ckr 0 30f",
              "cckf ckf 0 30f",
              "",
              "* remaining lines on the strobe spine"]
    if full_loads:
        for index in range(1, LOADS + 1):
            lines += ["xload%d dqs 0 0 0 0 0 0 ckr%d ckf%d vddl 0 dqsdly" % (index, index, index),
                      "cckr%d ckr%d 0 30f" % (index, index),
                      "cckf%d ckf%d 0 30f" % (index, index)]
    else:
        # Keep only the input buffer and the first two stages of each spare line, which set its load on dqs
        lines += [".subckt spine_load dqs vdd vss",
                  "xin dqs a0 vdd vss dqsdly_input",
                  "xs0 a0 a1 vdd vss vdd vss vdd vss dqsdly_stage",
                  "xs1 a1 a2 vdd vss vdd vss vdd vss dqsdly_stage",
                  ".ends spine_load"]
        lines += ["xload%d dqs vddl 0 spine_load" % index for index in range(1, LOADS + 1)]
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "set numdgt=16", "save v(dqst) v(dqsc) v(dqs) v(ckr) v(ckf) vamp#branch vline#branch"]
    for code in codes:
        lines += ["echo sweep code %d" % code]
        for bit in range(6):
            lines += ["alterparam bit%d=%d" % (bit, code >> bit & 1)]
        lines += ["reset", "tran 10p %gn" % (STOP * 1e9),
                  "wrdata %s v(dqst) v(dqsc) v(ckr) v(ckf) i(vamp) i(vline) v(dqs)"
                  % os.path.join(folder, "code%02d.txt" % code),
                  "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def analyse(path, vdd):
    if not os.path.isfile(path):
        raise RuntimeError("%s was not written" % os.path.basename(path))
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] < 8 or data[-1, 0] < STOP * 0.99:
        raise RuntimeError("%s is short or garbled" % os.path.basename(path))
    time, dqst, dqsc, ckr, ckf, iamp, iline, dqs = data[:, :8].T
    strobe_rise = measure.edges(time, dqst - dqsc, 0.0, True)
    ckr_rise = measure.edges(time, ckr, vdd / 2, True)
    ckr_fall = measure.edges(time, ckr, vdd / 2, False)
    ckf_rise = measure.edges(time, ckf, vdd / 2, True)
    ckf_fall = measure.edges(time, ckf, vdd / 2, False)
    dqs_rise = measure.edges(time, dqs, vdd / 2, True)
    dqs_fall = measure.edges(time, dqs, vdd / 2, False)
    if len(strobe_rise) != CYCLES:
        raise RuntimeError("%s: %d strobe edges, %d sent" % (path, len(strobe_rise), CYCLES))
    if len(dqs_rise) != CYCLES or len(dqs_fall) != CYCLES:
        raise RuntimeError("%s: dqs has %d rising edges for %d strobe edges"
                           % (os.path.basename(path), len(dqs_rise), CYCLES))
    if len(ckr_rise) != CYCLES or len(ckr_fall) != CYCLES:
        raise RuntimeError("%s: %d ckr rising edges for %d strobe edges"
                           % (os.path.basename(path), len(ckr_rise), CYCLES))

    # Pair the last edges, which the parked strobe makes unambiguous
    delay = ckr_rise[-1] - strobe_rise[-1]
    high = ckr_fall[-1] - ckr_rise[-1]
    period = ckr_rise[-1] - ckr_rise[-2]
    skew_rise = ckf_fall[np.argmin(abs(ckf_fall - ckr_rise[-1]))] - ckr_rise[-1]
    skew_fall = ckf_rise[np.argmin(abs(ckf_rise - ckr_fall[-1]))] - ckr_fall[-1]

    # Average supply currents over whole cycles while the strobe runs
    window = (time >= START + 2 * PERIOD) & (time <= START + CYCLES * PERIOD)
    span = time[window]
    amp_current = -np.trapezoid(iamp[window], span) / (span[-1] - span[0])
    line_current = -np.trapezoid(iline[window], span) / (span[-1] - span[0])
    amp_delay = dqs_rise[-1] - strobe_rise[-1]
    amp_duty = (dqs_fall[-2] - dqs_rise[-2]) / (dqs_rise[-1] - dqs_rise[-2])
    return dict(amp_delay=amp_delay, amp_duty=amp_duty, delay=delay, duty=high / period,
                skew_rise=skew_rise, skew_fall=skew_fall,
                amp_current=amp_current, line_current=line_current)


def main():
    parser = argparse.ArgumentParser(description="dqsdly code sweep behind dqsamp")
    parser.add_argument("--codes", help="comma-separated subset of codes, for design work")
    parser.add_argument("--full-loads", action="store_true",
                        help="hang 15 whole dqsdly cells on dqs instead of their input sections (slow)")
    args = parser.parse_args()
    header, netlist, folder = environment()
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not np.isfinite(vdd):
        sys.exit("dlysweep: SIGNOFF_VDD not set")
    codes = list(range(64)) if not args.codes else [int(c) for c in args.codes.split(",")]

    # Write and run the deck
    work = os.path.join(folder, "dlysweep")
    os.makedirs(work, exist_ok=True)
    for name in os.listdir(work):
        if name.startswith("code") and name.endswith(".txt"):
            os.remove(os.path.join(work, name))
    path = os.path.join(work, "dlysweep.cir")
    with open(path, "w") as f:
        f.write(deck(header, netlist, work, codes, args.full_loads))
    print("dlysweep: %d codes at %s, spare lines %s" % (
        len(codes), os.environ.get("SIGNOFF_CORNER", "?"),
        "whole" if args.full_loads else "as input sections"), flush=True)
    with open(os.path.join(work, "ngspice.log"), "w") as log:
        run = subprocess.Popen(["ngspice", "-b", path], stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True, cwd=work)
        for line in run.stdout:
            log.write(line)
            if line.startswith("sweep code"):
                print("dlysweep: " + line.strip(), flush=True)
        if run.wait() != 0:
            sys.exit("dlysweep: ngspice failed, see %s" % log.name)

    # Measure every code
    results = []
    try:
        for code in codes:
            result = analyse(os.path.join(work, "code%02d.txt" % code), vdd)
            results.append(result)
            print("code %2d: delay %.1f ps, ckr duty %.1f %%, ckf skew %+.1f/%+.1f ps" % (
                code, result["delay"] * 1e12, result["duty"] * 100,
                result["skew_rise"] * 1e12, result["skew_fall"] * 1e12), flush=True)
    except RuntimeError as error:
        sys.exit("dlysweep: %s" % error)

    # Print the figures
    delays_ps = [r["delay"] * 1e12 for r in results]
    duties = [r["duty"] * 100 for r in results]
    skews = [max(abs(r["skew_rise"]), abs(r["skew_fall"])) * 1e12 for r in results]

    print("min_delay_ps = %.2f" % min(delays_ps))
    print("max_delay_ps = %.2f" % max(delays_ps))
    worst = int(np.argmax(np.abs(np.array(duties) - 50)))
    print("duty_ckr_pct = %.2f" % duties[worst])
    print("skew_ckf_ps = %.2f" % max(skews))
    print("amp_delay_ps = %.2f" % (np.mean([r["amp_delay"] for r in results]) * 1e12))
    print("duty_dqs_pct = %.2f" % (np.mean([r["amp_duty"] for r in results]) * 100))
    print("amp_current_ma = %.4f" % (np.mean([r["amp_current"] for r in results]) * 1e3))
    print("line_current_ma = %.4f" % (max(r["line_current"] for r in results) * 1e3))
    if codes != list(range(codes[0], codes[-1] + 1)) or len(codes) < 2:
        print("dlysweep: codes not consecutive, line figures skipped")
        return
    figures = measure.delay_line(codes, delays_ps)
    print("range_ps = %.2f" % figures["range_ps"])
    print("range_ui = %.3f" % (figures["range_ps"] / UI_PS))
    print("max_step_ps = %.2f" % figures["max_step_ps"])
    print("min_step_ps = %.2f" % figures["min_step_ps"])
    print("monotonic = %d" % figures["monotonic"])


if __name__ == "__main__":
    main()
