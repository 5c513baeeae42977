#!/usr/bin/env python3
# zqdac output resistance
import math
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import benchenv  # noqa: E402
import txdj  # noqa: E402
from lane import Deck, run  # noqa: E402

OUTPUTS = ("vctlp", "vctln")
TEST_AMP = 1e-7
LINE = re.compile(r"^point\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


def fail(message):
    benchenv.fail("zqdac_rout", message)


def build(env, codes):
    deck = Deck("* zqdac output resistance", env)
    deck.add(".option num_threads=1 klu")
    deck.add("vdd vdd 0 {vdd}")
    deck.code("zpu", codes["zpu"], 6)
    deck.code("zpd", codes["zpd"], 6)
    deck.add("xdac zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 vctlp vctln vdd 0 zqdac")

    # Push a small current into each output in turn, both ways
    for net in OUTPUTS:
        deck.add("i_%s 0 %s dc 0" % (net, net))
    deck.add(".control", "set num_threads=1")
    for net in OUTPUTS:
        for amp in (0.0, TEST_AMP, -TEST_AMP):
            deck.add("alter i_%s dc = %g" % (net, amp), "op",
                     "let found = v(%s)" % net, "echo point %s %g $&found" % (net, amp))
        deck.add("alter i_%s dc = 0" % net)
    deck.add("rusage all", "quit", ".endc")
    return deck


def parse_points(text):
    """Output voltages echoed by the deck, keyed by (net, injected current)."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("point"):
            continue
        match = LINE.match(line)
        if not match:
            raise ValueError("garbled point line: %r" % line)
        net = match.group(1)
        try:
            amp, volts = float(match.group(2)), float(match.group(3))
        except ValueError:
            raise ValueError("garbled point line: %r" % line) from None
        if not (math.isfinite(amp) and math.isfinite(volts)):
            raise ValueError("point line holds a value that is not finite: %r" % line)
        if (net, amp) in found:
            raise ValueError("point %s at %g A repeated" % (net, amp))
        found[(net, amp)] = volts
    return found


def thevenin(points, net, amp=TEST_AMP):
    """Open-circuit level and output resistance of one output from its three points.

    A current pushed into the node raises it by the current times the output resistance.
    """
    missing = [current for current in (0.0, amp, -amp) if (net, current) not in points]
    if missing:
        raise ValueError("%s has no point at %s A" % (net, ", ".join("%g" % current for current in missing)))
    level = points[(net, 0.0)]
    ohm = (points[(net, amp)] - points[(net, -amp)]) / (2 * amp)
    if not ohm > 0:
        raise ValueError("%s falls when current is pushed in (%g ohm)" % (net, ohm))
    bend = abs(points[(net, amp)] + points[(net, -amp)] - 2 * level)
    if bend > 0.05 * ohm * amp:
        raise ValueError("%s is not linear over +-%g A (%g V from the mean)" % (net, amp, bend / 2))
    return level, ohm


def main():
    env = benchenv.environment("zqdac_rout", ("zqdac",), ("SIGNOFF_CORNER", "SIGNOFF_VDD"))
    corner = env["SIGNOFF_CORNER"]
    run_dir = env["SIGNOFF_DIR"]
    os.makedirs(run_dir, exist_ok=True)
    codes = txdj.corner_codes(corner)
    print("zqdac_rout: corner %s, codes zpu %d zpd %d, +-%g uA into each output"
          % (corner, codes["zpu"], codes["zpd"], TEST_AMP * 1e6), flush=True)

    # Run the operating points
    log = os.path.join(run_dir, "zqdac_rout.log")
    cpu = run(build(env, codes), os.path.join(run_dir, "zqdac_rout.sp"), log)
    print("zqdac_rout: operating points took %.1f CPU s" % cpu, flush=True)

    # Print the level and resistance of each output
    with open(log) as f:
        text = f.read()
    try:
        points = parse_points(text)
        for net in OUTPUTS:
            level, ohm = thevenin(points, net)
            print("%s_v = %.4f" % (net, level))
            print("%s_ohm = %.0f" % (net, ohm))
    except ValueError as error:
        fail(str(error))


if __name__ == "__main__":
    main()
