#!/usr/bin/env python3
# Strobe path edges of a block run
import argparse
import glob
import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import blockrun_strobe as strobe  # noqa: E402
from blockrun_deck import BlockRunError  # noqa: E402

NAMES = ("pad_rise", "ckr_rise", "ckf_rise")


def write_edges(folder, vdd, stream):
    """Print the far-end strobe and ckr and ckf edges of every dlyCC.dat in a block run folder."""
    files = sorted(glob.glob(os.path.join(folder, "dly[0-9][0-9].dat")))
    if not files:
        raise BlockRunError("%s holds no strobe delay run" % folder)
    for path in files:
        code = int(os.path.basename(path)[3:5])
        edges = strobe.strobe_edges(folder, os.path.basename(path), vdd)
        stream.write("code %d stop %.6g\n" % (code, edges["stop"]))
        for name in NAMES:
            stream.write("code %d %s%s\n" % (code, name, "".join(" %.6g" % when for when in edges[name])))


def read_edges(text):
    """Edges of each code from write_edges' output, as strobe_edges gives them."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        match = re.fullmatch(r"code (\d+) (stop|%s)((?: \S+)*)" % "|".join(NAMES), line.strip())
        if not match:
            raise ValueError("line %d is garbled: %r" % (number, line))
        code, name, values = int(match.group(1)), match.group(2), match.group(3).split()
        try:
            numbers = [float(value) for value in values]
        except ValueError:
            raise ValueError("line %d holds a value that is not a number" % number) from None
        if not all(math.isfinite(value) for value in numbers) or (name == "stop" and len(numbers) != 1):
            raise ValueError("line %d does not hold finite times" % number)
        edges = found.setdefault(code, {})
        if name in edges:
            raise ValueError("line %d repeats %s of code %d" % (number, name, code))
        edges[name] = numbers[0] if name == "stop" else np.array(numbers)
    for code, edges in found.items():
        missing = [name for name in ("stop",) + NAMES if name not in edges]
        if missing:
            raise ValueError("code %d lacks %s" % (code, ", ".join(missing)))
    if not found:
        raise ValueError("no code")
    return found


def main():
    parser = argparse.ArgumentParser(description="far-end strobe, ckr and ckf edges of a block run's delay sweep")
    parser.add_argument("folder", help="the blocks folder of a block run")
    parser.add_argument("vdd", type=float, help="supply of the run's corner (V)")
    args = parser.parse_args()
    try:
        write_edges(args.folder, args.vdd, sys.stdout)
    except BlockRunError as error:
        sys.exit("dly_edges: %s" % error)


if __name__ == "__main__":
    main()
