# Output stage supply split tests
import os
import sys

import numpy
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import supply  # noqa: E402

VDD = 1.8

NETLIST = """* small stage
.subckt txout ck ckb d pad vdd vss
xenl en en_l ck ckb vdd vss txout_latch
xbck ck_n ck_g vdd vss txout_inv wn=13.5 wp=22.5
xbckb ck_i ckb_g vdd vss txout_inv wn=12.5 wp=33
xrev d ev_r ck_g ckb_g vdd vss txout_retime_latch
xspare a b vdd vss txout_inv wn=1 wp=2
xb33 ev_r ck_g ckb_g pad vdd vss txout_branch units=33
cw_ck_g ck_g vss 40f
.ends txout
.subckt txout_branch ev_r ck_g ckb_g pad vdd vss units=1
xmux ev_r ck_g ckb_g d vdd vss txout_cmux wn={10*front} wp={24*front}
xpu3 pu2 pug vdd vss txout_inv wn=40 wp=129
xpd3 pd2 pdg vdd vss txout_inv wn=21.7 wp=80
.ends txout_branch
"""


def lines_of(text, cell):
    body = text.split(".subckt %s " % cell)[1]
    return body.split(".ends")[0].splitlines()


# netlist split

def test_split_meters_each_group_and_line():
    text, ammeters = supply.split(NETLIST)
    top = lines_of(text, "txout")
    assert "xbck ck_n ck_g_drv vdd_clock_gate vss txout_inv wn=13.5 wp=22.5" in top
    assert "xrev d ev_r ck_g ckb_g vdd_retimers vss txout_retime_latch" in top
    assert "vsup_clock_gate vdd vdd_clock_gate 0" in top
    assert "vline_ck_g ck_g_drv ck_g 0" in top
    assert "vline_ckb_g ckb_g_drv ckb_g 0" in top
    branch = lines_of(text, "txout_branch")
    assert "xpu3 pu2 pug_drv vdd_last_stages vss txout_inv wn=40 wp=129" in branch
    assert "xmux ev_r ck_g ckb_g d vdd_muxes vss txout_cmux wn={10*front} wp={24*front}" in branch
    assert ("txout_branch", "vline_pdg", "gate_lines", "line") in ammeters
    assert ("txout", "vsup_retimers", "retimers", "supply") in ammeters


def test_split_sends_unnamed_instances_to_rest_and_leaves_the_branch_to_its_own_meters():
    text, ammeters = supply.split(NETLIST)
    top = lines_of(text, "txout")
    assert "xspare a b vdd_rest vss txout_inv wn=1 wp=2" in top
    assert "xb33 ev_r ck_g ckb_g pad vdd vss txout_branch units=33" in top
    assert ("txout", "vsup_rest", "rest", "supply") in ammeters


def test_split_without_a_line_driver_fails():
    with pytest.raises(ValueError):
        supply.split(NETLIST.replace("xbck ck_n ck_g vdd", "xbck ck_n ck_x vdd"))


def test_split_without_the_branch_fails():
    text = NETLIST.split(".subckt txout_branch")[0]
    with pytest.raises(ValueError):
        supply.split(text)


def test_vectors_name_every_instance():
    text = NETLIST.replace("xb33 ev_r", "xb8 ev_r ck_g ckb_g pad vdd vss txout_branch units=8\nxb33 ev_r")
    _, ammeters = supply.split(text)
    paths = supply.instances(text, "xtx")
    assert paths["txout_branch"] == ["xtx.xb8", "xtx.xb33"]
    found = supply.vectors(ammeters, paths)
    names = [name for name, _, _ in found]
    assert "i(v.xtx.vsup_clock_gate)" in names
    assert "i(v.xtx.xb8.vline_pug)" in names and "i(v.xtx.xb33.vsup_muxes)" in names
    assert len(names) == len(set(names))


def test_instances_of_a_flat_stage_fail():
    flat = ".subckt txout ev pad vdd vss\nxm1 pad ev vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends txout\n"
    with pytest.raises(ValueError):
        supply.instances(flat, "xtx")


# powers

def ramps():
    time = numpy.linspace(0.0, 10e-9, 10001)
    return time


def test_powers_of_known_currents():
    time = ramps()
    clock = numpy.full(time.shape, 1e-3)
    muxes = numpy.full(time.shape, 0.5e-3)
    currents = [("clock_gate", "supply", clock), ("muxes", "supply", muxes)]
    groups, whole = supply.powers(time, currents, clock + muxes, VDD, (1e-9, 9e-9))
    assert groups["clock_gate"] == pytest.approx(1.8e-3)
    assert groups["muxes"] == pytest.approx(0.9e-3)
    assert whole == pytest.approx(2.7e-3)


def test_a_line_takes_its_rising_charge_out_of_its_driver():
    time = ramps()
    driver = numpy.full(time.shape, 2e-3)
    line = 1e-3 * numpy.sin(2 * numpy.pi * 1e9 * time)
    currents = [("last_stages", "supply", driver), ("gate_lines", "line", line)]
    groups, whole = supply.powers(time, currents, driver, VDD, (1e-9, 9e-9))
    charge = 1e-3 / (numpy.pi * 1e9)
    assert groups["gate_lines"] == pytest.approx(charge * 1e9 * VDD, rel=1e-3)
    assert groups["last_stages"] == pytest.approx(3.6e-3 - charge * 1e9 * VDD, rel=1e-3)
    assert sum(groups.values()) == pytest.approx(whole)


def test_a_line_with_the_sign_swapped_is_not_the_same():
    time = ramps()
    line = numpy.where(numpy.sin(2 * numpy.pi * 1e9 * time) > 0, 2e-3, -1e-3)
    driver = numpy.full(time.shape, 2e-3)
    forward, _ = supply.powers(time, [("last_stages", "supply", driver), ("gate_lines", "line", line)],
                               driver, VDD, (1e-9, 9e-9))
    backward, _ = supply.powers(time, [("last_stages", "supply", driver), ("gate_lines", "line", -line)],
                                driver, VDD, (1e-9, 9e-9))
    assert forward["gate_lines"] == pytest.approx(2 * backward["gate_lines"], rel=1e-2)


def test_a_line_without_its_driver_fails():
    time = ramps()
    with pytest.raises(ValueError):
        supply.powers(time, [("gate_lines", "line", numpy.ones(time.shape))], numpy.ones(time.shape), VDD,
                      (1e-9, 9e-9))


@pytest.mark.parametrize("bad", ["nan", "short", "kind"])
def test_garbled_currents_fail(bad):
    time = ramps()
    samples = numpy.full(time.shape, 1e-3)
    kind = "supply"
    if bad == "nan":
        samples[5] = numpy.nan
    elif bad == "short":
        samples = samples[:-1]
    else:
        kind = "charge"
    with pytest.raises(ValueError):
        supply.powers(time, [("muxes", kind, samples)], numpy.full(time.shape, 1e-3), VDD, (1e-9, 9e-9))


def test_an_empty_span_or_a_garbled_total_fails():
    time = ramps()
    samples = numpy.full(time.shape, 1e-3)
    with pytest.raises(ValueError):
        supply.powers(time, [("muxes", "supply", samples)], samples, VDD, (5e-9, 5e-9))
    with pytest.raises(ValueError):
        supply.powers(time, [("muxes", "supply", samples)], samples[:-2], VDD, (1e-9, 9e-9))


# sum check

def test_groups_within_two_percent_of_the_total_pass():
    assert supply.check({"muxes": 1.0e-3, "fronts": 1.01e-3}, 2.0e-3) == pytest.approx(2.01e-3)
    assert supply.check({"muxes": 1.0e-3, "fronts": 0.99e-3}, 2.0e-3) == pytest.approx(1.99e-3)


def test_groups_off_the_total_fail_either_way():
    with pytest.raises(ValueError):
        supply.check({"muxes": 1.0e-3, "fronts": 1.1e-3}, 2.0e-3)
    with pytest.raises(ValueError):
        supply.check({"muxes": 1.0e-3, "fronts": 0.9e-3}, 2.0e-3)
    with pytest.raises(ValueError):
        supply.check({"muxes": 0.0}, 0.0)
