# Held output stage tests
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import stagehold  # noqa: E402

VDD = 1.8
ONE = {"ev": 1, "od": 1, "evp": 0, "odp": 0}
ZERO = {"ev": 0, "od": 0, "evp": 1, "odp": 1}


def levels(rails, spread=1e-9, drift=1e-6):
    """A point with every predriver node at its rail, either rail taken as ground."""
    point = {label: (rail or 0) * VDD for label, rail in rails.items()}
    point.update(spread=spread, drift=drift, ipad=0.02)
    return point


# clock

def test_clock_stops_high_after_the_last_rise():
    points, stop = stagehold.clock("high")
    rises = [t for (t, v), (_, w) in zip(points, points[1:]) if v == 0 and w == 1 and t > 0]
    assert len(rises) == stagehold.PERIODS + 1
    assert points[-1][1] == 1
    assert stop == pytest.approx(stagehold.START + stagehold.PERIODS * stagehold.PERIOD + stagehold.EDGE
                                 + stagehold.SETTLE)


def test_clock_stops_low_after_the_last_fall():
    points, stop = stagehold.clock("low")
    assert points[-1][1] == 0
    last_fall = stagehold.START + (stagehold.PERIODS - 0.5) * stagehold.PERIOD + stagehold.EDGE
    assert stop == pytest.approx(last_fall + stagehold.SETTLE)


def test_clock_level_must_be_high_or_low():
    with pytest.raises(ValueError):
        stagehold.clock("middle")


def test_ckb_is_the_complement():
    lines, _ = stagehold.clock_lines(VDD, "high")
    ck = lines[0].split("pwl(")[1].rstrip(")").split()
    ckb = lines[2].split("pwl(")[1].rstrip(")").split()
    assert ck[0::2] == ckb[0::2]
    assert all(float(a) + float(b) == pytest.approx(VDD) for a, b in zip(ck[1::2], ckb[1::2]))


# forced flop state

def test_flop_ic_follows_the_held_data(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt txout a\n.ends\n.subckt txout_branch a\n.ends\n")
    line = stagehold.flop_ic(str(netlist), ONE, VDD)
    assert line == ".ic v(xtx.xrod.s)=0 v(xtx.xrod.q)=1.8 v(xtx.xrodp.s)=1.8 v(xtx.xrodp.q)=0"
    line = stagehold.flop_ic(str(netlist), ZERO, VDD)
    assert line == ".ic v(xtx.xrod.s)=1.8 v(xtx.xrod.q)=0 v(xtx.xrodp.s)=0 v(xtx.xrodp.q)=1.8"


# expected rails

def test_steady_one_turns_every_pull_up_on():
    rails = stagehold.expected(ONE, 0)
    for branch in stagehold.BRANCHES:
        assert (rails[branch + ".d"], rails[branch + ".pug"], rails[branch + ".pdg"]) == (1, 0, 0)


def test_post_tap_branches_take_the_inverted_post_stream():
    rails = stagehold.expected(ONE, 0b1001)
    assert rails["xb8.d"] == 0 and rails["xb8.pug"] == 1 and rails["xb8.pdg"] == 1
    assert rails["xb1.d"] == 0
    assert rails["xb4.d"] == 1 and rails["xb2.d"] == 1 and rails["xb33.d"] == 1


def test_ck_low_selects_the_od_pair():
    data = {"ev": 1, "od": 0, "evp": 1, "odp": 0}
    assert stagehold.expected(data, 0, level="low")["xb33.d"] == 0
    assert stagehold.expected(data, 0, level="high")["xb33.d"] == 1
    assert stagehold.expected(data, 0b1000, level="low")["xb8.d"] == 0


def test_odt_and_high_impedance():
    odt = stagehold.expected(ZERO, 0, oe=0, odt=1)
    hz = stagehold.expected(ZERO, 0, oe=0, odt=0)
    for branch in stagehold.BRANCHES:
        assert (odt[branch + ".pug"], odt[branch + ".pdg"]) == (1, 1)
        assert (hz[branch + ".pug"], hz[branch + ".pdg"]) == (1, 0)


# checking a point

def test_point_on_its_rails_is_taken():
    rails = stagehold.expected(ONE, 0)
    point = levels(rails)
    assert stagehold.check(point, rails, VDD, settle="ipad") is point


def test_point_near_its_rails_is_taken_in_either_order():
    rails = stagehold.expected(ZERO, 0)
    point = levels(rails)
    point["xb33.pug"] = VDD - 0.08
    point["xb1.pdg"] = VDD - 0.08
    assert stagehold.check(point, rails, VDD, settle="ipad") is point
    reverse = dict(reversed(list(point.items())))
    assert stagehold.check(reverse, dict(reversed(list(rails.items()))), VDD, settle="ipad") is reverse


@pytest.mark.parametrize("label", ["xb33.pug", "xb1.pdg", "xb8.d"])
@pytest.mark.parametrize("volts", [0.5, 0.9, 1.2])
def test_predriver_off_its_rail_is_refused(label, volts):
    rails = stagehold.expected(ONE, 0)
    point = levels(rails)
    point[label] = volts
    with pytest.raises(ValueError, match="off its rail"):
        stagehold.check(point, rails, VDD, settle="ipad")


def test_off_rail_node_is_refused_first_or_last():
    rails = stagehold.expected(ONE, 0)
    for label in (next(iter(rails)), list(rails)[-1]):
        point = levels(rails)
        point[label] = 0.2
        with pytest.raises(ValueError):
            stagehold.check(point, rails, VDD, settle="ipad")
        with pytest.raises(ValueError):
            stagehold.check(dict(reversed(list(point.items()))), rails, VDD, settle="ipad")


def test_predriver_on_the_wrong_rail_is_refused():
    rails = stagehold.expected(ONE, 0)
    point = levels(rails)
    point["xb2.pug"] = VDD
    with pytest.raises(ValueError):
        stagehold.check(point, rails, VDD, settle="ipad")


def test_just_past_the_rail_band_is_refused():
    rails = stagehold.expected(ONE, 0)
    point = levels(rails)
    point["xb4.pdg"] = stagehold.RAIL * VDD * 1.01
    with pytest.raises(ValueError):
        stagehold.check(point, rails, VDD, settle="ipad")


def test_either_rail_when_none_is_required():
    rails = {"xb33.d": None}
    for volts in (0.0, VDD, 0.05):
        stagehold.check({"xb33.d": volts, "spread": 0.0, "drift": 0.0}, rails, VDD)
    with pytest.raises(ValueError):
        stagehold.check({"xb33.d": 0.9, "spread": 0.0, "drift": 0.0}, rails, VDD)


def test_moving_control_line_or_unsettled_point_is_refused():
    rails = stagehold.expected(ONE, 0)
    with pytest.raises(ValueError, match="control line"):
        stagehold.check(levels(rails, drift=2e-3), rails, VDD, settle="ipad")
    with pytest.raises(ValueError, match="settled"):
        stagehold.check(levels(rails, spread=1e-4), rails, VDD, settle="ipad")
    with pytest.raises(ValueError, match="settled"):
        stagehold.check(levels(rails, spread=1e-3), rails, VDD, limit=1e-4)


@pytest.mark.parametrize("label", ["xb33.pug", "xb1.d", "spread", "drift", "ipad"])
def test_point_missing_a_value_is_refused(label):
    rails = stagehold.expected(ONE, 0)
    point = levels(rails)
    del point[label]
    with pytest.raises(ValueError, match="lacks"):
        stagehold.check(point, rails, VDD, settle="ipad")


# echoed points

def echo(index, pairs, tag="pu"):
    return "hold %s %d %s" % (tag, index, " ".join("%s %s" % pair for pair in pairs))


def test_points_are_read_by_label_in_any_order():
    text = "\n".join(["Circuit: * impedance sweep",
                      echo(1, [("ipad", "-0.0181"), ("xb33.pug", "1.79999"), ("spread", "3e-08"), ("drift", "0")]),
                      echo(0, [("drift", "7.8e-07"), ("spread", "3.5E-08"), ("xb33.pug", "1E-05"), ("ipad", "0.0281")]),
                      echo(0, [("ipad", "1")], tag="pd")])
    found = stagehold.parse(text, "pu", 2, ("ipad", "xb33.pug"))
    assert found[0] == {"ipad": 0.0281, "xb33.pug": 1e-05, "spread": 3.5e-08, "drift": 7.8e-07}
    assert found[1]["ipad"] == -0.0181


@pytest.mark.parametrize("lines", [
    [echo(0, [("ipad", "0.02"), ("spread", "0"), ("drift", "0")])],
    [echo(0, [("ipad", "0.02"), ("spread", "0"), ("drift", "0")]), "hold pu 1 ipad"],
    [echo(0, [("ipad", "0.02"), ("spread", "0"), ("drift", "0")]),
     echo(1, [("ipad", "$&f0"), ("spread", "0"), ("drift", "0")])],
    [echo(0, [("ipad", "0.02"), ("spread", "0"), ("drift", "0")]),
     echo(1, [("ipad", "nan"), ("spread", "0"), ("drift", "0")])],
    [echo(0, [("ipad", "0.02"), ("spread", "0"), ("drift", "0")]),
     echo(1, [("ipad", "0.02"), ("ipad", "0.03"), ("spread", "0"), ("drift", "0")])],
    [echo(0, [("ipad", "0.02"), ("spread", "0"), ("drift", "0")]),
     echo(0, [("ipad", "0.02"), ("spread", "0"), ("drift", "0")])],
    [echo(0, [("ipad", "0.02"), ("spread", "0"), ("drift", "0")]),
     echo(2, [("ipad", "0.02"), ("spread", "0"), ("drift", "0")])],
    [echo(0, [("ipad", "0.02"), ("spread", "0"), ("drift", "0")]), echo(1, [("spread", "0"), ("drift", "0")])],
    [echo(0, [("ipad", "0.02"), ("spread", "0"), ("drift", "0")]), echo(1, [("ipad", "0.02"), ("drift", "0")])],
    ["hold pu x ipad 0.02 spread 0 drift 0", echo(1, [("ipad", "0.02"), ("spread", "0"), ("drift", "0")])],
    [],
])
def test_missing_or_garbled_points_fail(lines):
    with pytest.raises(ValueError):
        stagehold.parse("\n".join(lines) + "\n", "pu", 2, ("ipad",))


def test_readout_echoes_what_parse_reads():
    finals = {"ipad": "i(vpad)", "xb33.pug": "v(xtx.xb33.pug)"}
    lines = stagehold.readout("pu", 0, finals, "i(vpad)", ["vctlp", "xtx_gp0"], 6e-9)
    words = lines[-1].split()
    assert words[:4] == ["echo", "hold", "pu", "0"]
    assert words[4::2] == ["ipad", "xb33.pug", "spread", "drift"]
    assert "let late = time ge 5.5e-09" in lines
    assert sum("vctlp" in line for line in lines) == 1 and sum("xtx_gp0" in line for line in lines) == 1
    values = {"$&f0": "0.02", "$&f1": "0", "$&spread": "1e-9", "$&drift": "1e-6"}
    text = " ".join(values.get(word, word) for word in words[1:])
    found = stagehold.parse(text, "pu", 1, finals)
    assert found == {0: {"ipad": 0.02, "xb33.pug": 0.0, "spread": 1e-9, "drift": 1e-6}}


def test_levels_text_lists_each_branch():
    rails = stagehold.expected(ONE, 0)
    text = stagehold.levels_text(levels(rails))
    assert text.startswith("d/pug/pdg 33 1.80/0.00/0.00, 8 ")
    assert text.endswith("1 1.80/0.00/0.00")
