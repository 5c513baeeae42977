#!/usr/bin/env python3
# Pad capacitance bench
import argparse
import math
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PYTHON = sys.executable
FREQ = 1e9

DECK = """* pad capacitance
.include {header}
.include {netlist}

vdd vdd 0 {{vdd}}

* capacitance at VDD/4, core open
vpad pad 0 dc {{vdd/4}} ac 1
xpad pad core vdd 0 pad

* series resistance, 10 mV across it
vpadr padr 0 dc {{vdd/4}}
vcorer corer 0 dc {{vdd/4-0.01}}
xpadr padr corer vdd 0 pad

.control
set num_threads=1
set wr_singlescale
set numdgt=16
op
let ipad = i(vcorer)
wrdata op.txt ipad
ac lin 1 {freq} {freq}
let ypad = -i(vpad)
wrdata ac.txt ypad
.endc
.end
"""


def fail(message):
    print("pad: %s" % message)
    sys.exit(1)


def environment(corner):
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    if all(os.environ.get(name) for name in names) and corner is None:
        return {name: os.environ[name] for name in names}
    corner = corner or os.environ.get("SIGNOFF_CORNER") or "tt"
    folder = os.path.join(ROOT, "build", "work", "channel", "pad", corner)
    print("writing %s header and pad netlist" % corner)
    run = subprocess.run([PYTHON, os.path.join(ROOT, "benches", "simenv.py"), folder, corner,
                          "--cells", "pad"], capture_output=True, text=True)
    if run.returncode != 0:
        fail("simenv failed (%s)" % " ".join(run.stderr.strip().splitlines()[-1:]))
    exports = dict(line[len("export "):].split("=", 1) for line in run.stdout.splitlines()
                   if line.startswith("export "))
    return {name: exports[name] for name in names}


def value(path, columns):
    if not os.path.isfile(path):
        fail("simulation wrote no %s" % os.path.basename(path))
    with open(path) as handle:
        rows = [line.split() for line in handle if line.strip()]
    try:
        numbers = [float(item) for item in rows[-1]]
    except (IndexError, ValueError):
        fail("%s is garbled" % os.path.basename(path))
    if len(numbers) != columns:
        fail("%s has %d columns, expected %d" % (os.path.basename(path), len(numbers), columns))
    return numbers


def main():
    parser = argparse.ArgumentParser(description="Measure the pad capacitance and series resistance")
    parser.add_argument("--corner", help="corner name, when not run under signoff")
    args = parser.parse_args()

    # Write the deck
    env = environment(args.corner)
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(env[name]):
            fail("%s %s is missing" % (name, env[name]))
    folder = os.path.join(env["SIGNOFF_DIR"], "pad")
    os.makedirs(folder, exist_ok=True)
    for name in ("op.txt", "ac.txt"):
        if os.path.exists(os.path.join(folder, name)):
            os.remove(os.path.join(folder, name))
    with open(os.path.join(folder, "pad.cir"), "w") as handle:
        handle.write(DECK.format(header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"], freq=FREQ))

    # Run operating point and ac
    print("running ngspice in %s" % folder)
    run = subprocess.run(["ngspice", "-b", "pad.cir"], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "pad.log"), "w") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0:
        print("\n".join((run.stdout + run.stderr).strip().splitlines()[-10:]))
        fail("ngspice exited with status %d" % run.returncode)

    # Reduce to capacitance and resistance
    current = value(os.path.join(folder, "op.txt"), 2)[-1]
    frequency, real, imag = value(os.path.join(folder, "ac.txt"), 3)
    if abs(frequency - FREQ) > 1 or current <= 0 or imag <= 0:
        fail("ac or operating point result is not physical")
    print("cpad_ff = %.2f" % (imag / (2 * math.pi * FREQ) * 1e15))
    print("rpad_ohm = %.3f" % (0.01 / current))


if __name__ == "__main__":
    main()
