# Cell netlist tests
import os
import subprocess
import sys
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


# Impedance calibration null

def divider_taps(tmp_path, cell_text):
    # Simulate zqrep's dividers alone at tt and return both taps as fractions of vddq
    sys.path.insert(0, os.path.join(ROOT, "benches"))
    import simenv
    legs = [line for line in cell_text.splitlines() if re.match(r"xr(top|mid|bot|dtop|dbot)\s", line)]
    if len(legs) != 5:
        raise ValueError("zqrep has %d divider legs, not 5" % len(legs))
    deck = tmp_path / "taps.cir"
    deck.write_text("* zqrep divider taps\n" + simenv.header(simenv.corners()["tt"], 0) +
                    "vq vddq 0 1.8\n" + "\n".join(leg.replace(" vss", " 0") for leg in legs) +
                    "\n.control\nop\necho \"TAPS $&v(third) $&v(pdtap)\"\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    match = re.search(r"^TAPS (\S+) (\S+)$", result.stdout, re.M)
    if result.returncode != 0 or match is None:
        raise RuntimeError("the divider run failed: %s" % (result.stdout + result.stderr)[-500:])
    return float(match.group(1)) / 1.8, float(match.group(2)) / 1.8


def replica_units(cell_text):
    # Units of each replica instance, by instance name
    return {m.group(1): int(m.group(2)) for m in re.finditer(r"^(xrep\w*) .* zqrep_unit units=(\d+)$",
                                                            cell_text, re.M)}


def test_null_matches_the_model_and_the_block_runs(tmp_path):
    sys.path.insert(0, os.path.join(ROOT, "benches"))
    import blockrun_tx
    with open(os.path.join(ROOT, "cells", "zqrep.spice")) as f:
        text = f.read()
    pull_up, pull_down = divider_taps(tmp_path, text)
    print("zqrep taps at tt: %.5f and %.5f of vddq" % (pull_up, pull_down))
    assert pull_up == pytest.approx(blockrun_tx.ZQ_NULL_PU, abs=5e-4)
    assert pull_down == pytest.approx(blockrun_tx.ZQ_NULL_PD, abs=5e-4)

    # Pull-up against rzq, then pull-down against the pull-up, each with the model's unit counts
    assert replica_units(text) == {"xrepa": 2, "xrepbu": 2, "xrepbd": 4}
    with open(os.path.join(ROOT, "model", "jdq_byte_model.sv")) as f:
        model = f.read()
    assert "r_up = r_zq_pu(zcu, zpu) / 2;" in model
    assert "r_down = r_zq_pd(zcd, zpd) / 4;" in model
    assert "zcmp <= node > vdd * (zsel ? ZQ_NULL_PD : 1.0 / 3) + p(K_ZQOFF, 0);" in model
    assert "localparam real ZQ_NULL_PD = %s;" % blockrun_tx.ZQ_NULL_PD in model


def test_divider_with_a_leg_missing_fails(tmp_path):
    with open(os.path.join(ROOT, "cells", "zqrep.spice")) as f:
        text = f.read()
    with pytest.raises(ValueError):
        divider_taps(tmp_path, re.sub(r"^xrmid .*$", "", text, flags=re.M))
