# Cell netlist tests
import os
import re

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PAIRS = [("txout", "txout_unit", "zqrep", "zqrep_unit"),
         ("txout", "txout_zpsw", "zqrep", "zqrep_zpsw"),
         ("txout", "txout_znsw", "zqrep", "zqrep_znsw"),
         ("txout", "txout_inv", "zqrep", "zqrep_inv")]


def devices(cell, subckt):
    # Return the device lines of one subcircuit, with the cell prefix of subcircuit names removed
    with open(os.path.join(ROOT, "cells", cell + ".spice")) as f:
        text = f.read()
    match = re.search(r"^\.subckt %s\s(.*?)^\.ends %s\s*$" % (subckt, subckt), text, re.S | re.M)
    if match is None:
        raise ValueError("cells/%s.spice has no subckt %s" % (cell, subckt))
    lines = [line.split() for line in match.group(1).splitlines()[1:] if line.strip() and not line.startswith("*")]
    return [[re.sub(r"^%s_" % cell, "", word) for word in line] for line in lines]


@pytest.mark.parametrize("cell, subckt, replica, copy", PAIRS)
def test_replica_matches_the_output_stage(cell, subckt, replica, copy):
    print("comparing %s in %s with %s in %s" % (copy, replica, subckt, cell))
    original = devices(cell, subckt)
    assert original, "no devices in %s" % subckt
    assert devices(replica, copy) == original


def test_missing_subckt_fails():
    with pytest.raises(ValueError):
        devices("zqrep", "zqrep_nothing")
