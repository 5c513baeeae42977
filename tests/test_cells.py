# Cell netlist tests
import os
import subprocess
import sys
import re

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PAIRS = [("txout", "txout_unit", "zqrep", "zqrep_unit"),
         ("txctl", "txctl_zpsw", "zqrep", "zqrep_zpsw"),
         ("txctl", "txctl_znsw", "zqrep", "zqrep_znsw"),
         ("txctl", "txctl_inv", "zqrep", "zqrep_inv"),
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
    # The replica runs on its own DAC and codes, so the model reads its legs at the zq_ codes
    assert re.findall(r"r_zq_pu\((\w+), (\w+)\) / (\d+)\)?;", model) and \
        set(re.findall(r"r_zq_pu\((\w+), (\w+)\) / (\d+)\)?;", model)) == {("zq_zcu", "zq_zpu", "2")}
    assert re.findall(r"r_zq_pd\((\w+), (\w+)\) / (\d+)\)?;", model) and \
        set(re.findall(r"r_zq_pd\((\w+), (\w+)\) / (\d+)\)?;", model)) == {("zq_zcd", "zq_zpd", "4")}
    assert "zcmp <= node > vdd * (zsel ? ZQ_NULL_PD : 1.0 / 3) + p(K_ZQOFF, 0);" in model
    assert "localparam real ZQ_NULL_PD = %s;" % blockrun_tx.ZQ_NULL_PD in model


def test_divider_with_a_leg_missing_fails(tmp_path):
    with open(os.path.join(ROOT, "cells", "zqrep.spice")) as f:
        text = f.read()
    with pytest.raises(ValueError):
        divider_taps(tmp_path, re.sub(r"^xrmid .*$", "", text, flags=re.M))


# Output stage and its control leaf

def ports(cell, subckt=None):
    # Port names of a subcircuit, the cell's own unless named
    subckt = subckt or cell
    with open(os.path.join(ROOT, "cells", cell + ".spice")) as f:
        match = re.search(r"^\.subckt %s\s+(.*)$" % subckt, f.read(), re.M)
    if match is None:
        raise ValueError("cells/%s.spice has no subckt %s" % (cell, subckt))
    return [word for word in match.group(1).split() if "=" not in word]


def instances(lines):
    # Element lines as word lists, with continuation lines joined
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += line[1:].split()
        elif line.strip() and not line.startswith(("*", ".")):
            joined.append(line.split())
    return joined


def stages(lines):
    # Pair every txout with the one txctl that drives all of its shared ports
    words = instances(lines)
    control_ports, stage_ports = ports("txctl"), ports("txout")
    shared = set(control_ports) & set(stage_ports)
    controls = [dict(zip(control_ports, line[1:-1])) for line in words if line[-1] == "txctl"]
    drivers = [dict(zip(stage_ports, line[1:-1])) for line in words if line[-1] == "txout"]
    for line in words:
        if line[-1] in ("txctl", "txout"):
            assert len(line) - 2 == len(ports(line[-1])), "%s has %d pins" % (line[0], len(line) - 2)
    for driver in drivers:
        found = [control for control in controls if all(control[net] == driver[net] for net in shared)]
        assert len(found) == 1, "txout on pad %s has %d control leaves" % (driver["pad"], len(found))
    assert len(controls) == len(drivers)
    return len(drivers)


def test_split_ports():
    print("checking the port lists of txctl and txout")
    assert ports("txctl") == ("tap0 tap1 tap2 tap3 zcu0 zcu1 zcu2 zcu3 zcd0 zcd1 zcd2 zcd3 zcd4 oe odt vctlp vctln "
                              "tap0_t tap0_b tap1_t tap1_b tap2_t tap2_b tap3_t tap3_b oe_t hz gp0 gp1 gp2 gp3 "
                              "gn0 gn1 gn2 gn3 gn4 vddq vdd vss").split()
    assert ports("txout") == ("ev od evp odp ck ckb tap0_t tap0_b tap1_t tap1_b tap2_t tap2_b tap3_t tap3_b oe_t hz "
                              "gp0 gp1 gp2 gp3 vctlp gn0 gn1 gn2 gn3 gn4 vctln pad vddq vdd vss").split()


def test_replica_ports():
    print("checking the port lists of zqrep and of both unit pairs")
    assert ports("zqrep") == ("vctlp vctln zcu0 zcu1 zcu2 zcu3 zcd0 zcd1 zcd2 zcd3 zcd4 zsel zck rzq zcmp "
                              "vddq vdd vss").split()
    unit = "pad pug pdg gp0 gp1 gp2 gp3 vctlp gn0 gn1 gn2 gn3 gn4 vctln vddq vss".split()
    assert ports("txout", "txout_unit") == unit
    assert ports("zqrep", "zqrep_unit") == unit
    with pytest.raises(ValueError):
        ports("zqrep", "zqrep_nothing")


@pytest.mark.parametrize("path, count", [("slice/txslice.spice", 1), ("slice/rxslice.spice", 1),
                                         ("slice/strobe.spice", 2)])
def test_slices_join_each_stage_to_its_control(path, count):
    print("pairing the output stages of %s" % path)
    with open(os.path.join(ROOT, path)) as f:
        assert stages(f.read().splitlines()) == count


def test_benches_join_each_stage_to_its_control(tmp_path):
    sys.path.insert(0, os.path.join(ROOT, "benches"))
    import blockrun_tx
    import blockrun_strobe
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt txout_branch a\n.ends txout_branch\n")
    env = {"vdd": 1.8, "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": str(netlist)}
    codes = {"zcu": 4, "zpu": 32, "zcd": 4, "zpd": 32}
    print("pairing the output stages of the block-run decks")
    assert stages(blockrun_tx.pulse_deck(env, str(tmp_path), codes, "main")[0].lines) == 2
    assert stages(blockrun_tx.dram_deck(env, str(tmp_path), codes)[0].lines) == 1
    assert stages(blockrun_strobe.launch_deck(env, str(tmp_path), codes)[0].lines) == 1


def test_no_bench_places_a_stage_subcircuit():
    # The extracted txout is flat, so only txout itself may be placed
    # benches/supply.py meters the schematic's own subcircuits by name and refuses a flat stage.
    # The strap bench's txout_metal is txout itself, renamed inside its strap wrapper.
    for name in sorted(os.listdir(os.path.join(ROOT, "benches"))):
        if name.endswith(".py") and name != "supply.py":
            with open(os.path.join(ROOT, "benches", name)) as f:
                assert not re.search(r"\btxout_(?!metal\b)\w+(\s+\w+=|\")", f.read()), name


def test_probes_follow_the_netlist(tmp_path):
    sys.path.insert(0, os.path.join(ROOT, "benches"))
    import benchenv
    import txdj
    flat = tmp_path / "flat.spice"
    flat.write_text("* txout\n.subckt txout ev od pad vdd vss\nxm1 pad ev vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
                    ".ends txout\n")
    schematic = os.path.join(ROOT, "cells", "txout.spice")
    print("naming the probes on the schematic and on a flat netlist")
    assert benchenv.stage_net(schematic, "xb33.d") == "xb33.d"
    assert benchenv.stage_net(str(flat), "xb33.d") == "xb33_d"
    assert benchenv.stage_net(str(flat), "ck_g") == "ck_g"
    nodes = txdj.driver_nodes(str(flat))
    assert nodes["xb1_pdg"] == "xtx.xdrv.xb1_pdg" and nodes["ev_r"] == "xtx.xdrv.ev_r"
    assert txdj.driver_nodes(schematic)["xb33_pu1"] == "xtx.xdrv.xb33.pu1"
    assert txdj.driver_nodes(schematic)["odp_r"] == "xtx.xdrv.odp_r"
    assert len(nodes) == len(txdj.NODES)
