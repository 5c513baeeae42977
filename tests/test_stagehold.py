# Held output stage tests
import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import stagehold  # noqa: E402

VDD = 1.8
ONE = {"ev": 1, "od": 1, "evp": 0, "odp": 0}
ZERO = {"ev": 0, "od": 0, "evp": 1, "odp": 1}
NETLIST = os.path.join(ROOT, "cells", "txout.spice")

# Steady one at tap code 0 with the 8-unit branch's tap pins swapped, deemph bench at tt on the schematic
RECORDED = ("hold p11 0 pad 0.723951 core 0.794106 ev_r -2.39215E-05 od_r -8.62156E-07 evp_r 1.8 odp_r 1.8"
            " ck_g 1.80015 ckb_g -0.000393035 xb33.d 1.79975 xb33.pug -2.2556E-07 xb33.pdg -2.57651E-07"
            " xb8.d 3.74927E-05 xb8.pug 1.8 xb8.pdg 1.8 xb4.d 1.79984 xb4.pug -1.74635E-07 xb4.pdg -4.01167E-08"
            " xb2.d 1.79984 xb2.pug -4.30787E-07 xb2.pdg -2.61737E-07 xb1.d 1.79984 xb1.pug -9.88436E-07"
            " xb1.pdg -6.76498E-07 spread 8.14542E-08 drift 3.00991E-07")


def levels(rails, spread=1e-9, drift=1e-6):
    """A point with every probed net at its rail, ground where either rail will do."""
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


# forced retimer state

def test_control_nets_hold_every_finger_line():
    nets = stagehold.control_nets()
    assert nets == ["vctlp", "vctln", "xtx_gp0", "xtx_gp1", "xtx_gp2", "xtx_gp3",
                    "xtx_gn0", "xtx_gn1", "xtx_gn2", "xtx_gn3", "xtx_gn4"]
    assert stagehold.control_nets("xodt")[-1] == "xodt_gn4"


def test_flop_ic_follows_the_held_data(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt txout a\n.ends\n.subckt txout_branch a\n.ends\n")
    line = stagehold.flop_ic(str(netlist), ONE, VDD)
    assert line == (".ic v(xtx.xrod.m)=0 v(xtx.xrod.mb)=1.8 v(xtx.xrod.s)=1.8 v(xtx.xrod.q)=0"
                    " v(xtx.xrodp.m)=1.8 v(xtx.xrodp.mb)=0 v(xtx.xrodp.s)=0 v(xtx.xrodp.q)=1.8")
    line = stagehold.flop_ic(str(netlist), ZERO, VDD)
    assert line == (".ic v(xtx.xrod.m)=1.8 v(xtx.xrod.mb)=0 v(xtx.xrod.s)=0 v(xtx.xrod.q)=1.8"
                    " v(xtx.xrodp.m)=0 v(xtx.xrodp.mb)=1.8 v(xtx.xrodp.s)=1.8 v(xtx.xrodp.q)=0")


def test_retimer_ic_sets_latches_then_flops(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt txout a\n.ends\n.subckt txout_branch a\n.ends\n")
    line = stagehold.retimer_ic(str(netlist), {"ev": 1, "od": 0, "evp": 0, "odp": 1}, VDD)
    assert line == (".ic v(xtx.xrev.m)=0 v(xtx.xrev.mb)=1.8 v(xtx.xrevp.m)=1.8 v(xtx.xrevp.mb)=0"
                    " v(xtx.xrod.m)=1.8 v(xtx.xrod.mb)=0 v(xtx.xrod.s)=0 v(xtx.xrod.q)=1.8"
                    " v(xtx.xrodp.m)=0 v(xtx.xrodp.mb)=1.8 v(xtx.xrodp.s)=1.8 v(xtx.xrodp.q)=0")


def test_flat_extraction_names(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt txout a\n.ends\n")
    assert stagehold.flop_ic(str(netlist), ONE, VDD, "xs").startswith(".ic v(xs.xrod_m)=0 v(xs.xrod_mb)=1.8 v(xs.xrod_s)=1.8")
    found = stagehold.probes(str(netlist))
    assert found["xb33.d"] == "v(xtx.xb33_d)" and found["xb1.pdg"] == "v(xtx.xb1_pdg)"
    assert found["ev_r"] == "v(xtx.ev_r)" and found["ckb_g"] == "v(xtx.ckb_g)"


# probes

def test_probes_cover_the_held_nets_and_every_predriver():
    found = stagehold.probes(NETLIST)
    assert list(found)[:6] == ["ev_r", "od_r", "evp_r", "odp_r", "ck_g", "ckb_g"]
    assert found["ck_g"] == "v(xtx.ck_g)" and found["xb8.pug"] == "v(xtx.xb8.pug)"
    assert set(found) == set(stagehold.expected(ONE))


# expected rails

def test_held_streams_sit_at_the_inverse_of_the_data():
    rails = stagehold.expected(ONE)
    assert [rails[name] for name in ("ev_r", "od_r", "evp_r", "odp_r")] == [0, 0, 1, 1]
    rails = stagehold.expected({"ev": 1, "od": 0, "evp": 0, "odp": 1})
    assert [rails[name] for name in ("ev_r", "od_r", "evp_r", "odp_r")] == [0, 1, 1, 0]


def test_clock_rails_follow_the_stopped_clock_and_oe():
    assert (stagehold.expected(ONE)["ck_g"], stagehold.expected(ONE)["ckb_g"]) == (1, 0)
    low = stagehold.expected(ONE, level="low")
    assert (low["ck_g"], low["ckb_g"]) == (0, 1)
    for level in ("high", "low"):
        gated = stagehold.expected(ZERO, oe=0, level=level)
        assert (gated["ck_g"], gated["ckb_g"]) == (0, 1)


def test_predriver_nodes_may_sit_at_either_rail():
    rails = stagehold.expected(ONE)
    for branch in stagehold.BRANCHES:
        for node in stagehold.PREDRIVER:
            assert rails["%s.%s" % (branch, node)] is None
    assert len(rails) == len(stagehold.HELD) + len(stagehold.BRANCHES) * len(stagehold.PREDRIVER)


@pytest.mark.parametrize("data, level", [({"ev": 1, "od": 1, "evp": 0}, "high"),
                                         ({"ev": 1, "od": 1, "evp": 0, "odp": 2}, "high"),
                                         (ONE, "middle")])
def test_expected_of_garbled_data_or_level_fails(data, level):
    with pytest.raises(ValueError):
        stagehold.expected(data, level=level)


# checking a point

def test_point_on_its_rails_is_taken():
    rails = stagehold.expected(ONE)
    point = levels(rails)
    assert stagehold.check(point, rails, VDD, settle="ipad") is point


def test_point_near_its_rails_is_taken_in_either_order():
    rails = stagehold.expected(ZERO)
    point = levels(rails)
    point["ev_r"] = VDD - 0.08
    point["odp_r"] = 0.06
    point["xb33.pug"] = VDD - 0.08
    point["xb1.pdg"] = 0.07
    assert stagehold.check(point, rails, VDD, settle="ipad") is point
    reverse = dict(reversed(list(point.items())))
    assert stagehold.check(reverse, dict(reversed(list(rails.items()))), VDD, settle="ipad") is reverse


def test_branch_on_the_other_rail_is_taken_and_measured():
    labels = ("pad", "core") + tuple(stagehold.probes(NETLIST))
    point = stagehold.parse(RECORDED, "p11", 1, labels)[0]
    rails = stagehold.expected(ONE)
    assert stagehold.check(point, rails, VDD, limit=1e-4 * VDD) is point
    assert point["xb8.d"] < 0.1 and point["xb33.d"] > VDD - 0.1
    assert point["xb8.pug"] > VDD - 0.1 and point["xb33.pug"] < 0.1
    assert point["pad"] == pytest.approx(0.723951)


def test_recorded_point_with_a_stream_or_the_clock_moved_is_refused():
    labels = ("pad", "core") + tuple(stagehold.probes(NETLIST))
    rails = stagehold.expected(ONE)
    for label, volts in (("evp_r", 0.0), ("od_r", 1.8), ("ck_g", 0.0), ("ckb_g", 0.9)):
        point = stagehold.parse(RECORDED, "p11", 1, labels)[0]
        point[label] = volts
        with pytest.raises(ValueError, match=label):
            stagehold.check(point, rails, VDD, limit=1e-4 * VDD)
    point = stagehold.parse(RECORDED, "p11", 1, labels)[0]
    point["xb8.pdg"] = 0.9
    with pytest.raises(ValueError, match="xb8.pdg"):
        stagehold.check(point, rails, VDD, limit=1e-4 * VDD)
    with pytest.raises(ValueError, match="lacks"):
        stagehold.parse(RECORDED.replace(" ck_g 1.80015", ""), "p11", 1, labels)


@pytest.mark.parametrize("label", stagehold.HELD)
def test_held_net_on_the_wrong_rail_is_refused(label):
    for data in (ONE, ZERO):
        rails = stagehold.expected(data)
        point = levels(rails)
        point[label] = VDD - point[label]
        with pytest.raises(ValueError, match="held level: %s at" % label):
            stagehold.check(point, rails, VDD, settle="ipad")


def test_clock_not_at_its_held_level_is_refused():
    for oe, level in ((1, "high"), (1, "low"), (0, "high")):
        rails = stagehold.expected(ONE, oe=oe, level=level)
        for label in ("ck_g", "ckb_g"):
            point = levels(rails)
            point[label] = VDD / 2
            with pytest.raises(ValueError, match=label):
                stagehold.check(point, rails, VDD, settle="ipad")
    running = levels(stagehold.expected(ONE, level="high"))
    with pytest.raises(ValueError, match="ck_g"):
        stagehold.check(running, stagehold.expected(ONE, level="low"), VDD, settle="ipad")


@pytest.mark.parametrize("label", ["xb33.pug", "xb1.pdg", "xb8.d"])
@pytest.mark.parametrize("volts", [0.5, 0.9, 1.2])
def test_predriver_between_the_rails_is_refused(label, volts):
    rails = stagehold.expected(ONE)
    point = levels(rails)
    point[label] = volts
    with pytest.raises(ValueError, match="between the rails: %s" % label):
        stagehold.check(point, rails, VDD, settle="ipad")


def test_unequal_misses_are_all_named_in_either_order():
    rails = stagehold.expected(ONE)
    for first, second in (("xb33.d", "xb1.pug"), ("xb1.pug", "xb33.d")):
        point = levels(rails)
        point[first] = 0.3
        point[second] = 1.1
        for order in (point, dict(reversed(list(point.items())))):
            with pytest.raises(ValueError) as error:
                stagehold.check(order, rails, VDD, settle="ipad")
            assert first in str(error.value) and second in str(error.value)
    for first, second in (("ev_r", "ckb_g"), ("ckb_g", "ev_r")):
        point = levels(rails)
        point[first] = VDD / 2
        point[second] = VDD
        for order in (rails, dict(reversed(list(rails.items())))):
            with pytest.raises(ValueError) as error:
                stagehold.check(point, order, VDD, settle="ipad")
            assert first in str(error.value) and second in str(error.value)


def test_off_rail_node_is_refused_first_or_last():
    rails = stagehold.expected(ONE)
    for label in (next(iter(rails)), list(rails)[-1]):
        point = levels(rails)
        point[label] = 0.2 if rails[label] is None else VDD / 2
        with pytest.raises(ValueError):
            stagehold.check(point, rails, VDD, settle="ipad")
        with pytest.raises(ValueError):
            stagehold.check(dict(reversed(list(point.items()))), rails, VDD, settle="ipad")


def test_rail_band_edges():
    rails = stagehold.expected(ONE)
    for label, base in (("xb4.pdg", 0.0), ("xb4.pdg", VDD), ("ev_r", 0.0), ("ck_g", VDD)):
        sign = 1 if base == 0.0 else -1
        point = levels(rails)
        point[label] = base + sign * stagehold.RAIL * VDD * 0.99
        stagehold.check(point, rails, VDD, settle="ipad")
        point[label] = base + sign * stagehold.RAIL * VDD * 1.01
        with pytest.raises(ValueError):
            stagehold.check(point, rails, VDD, settle="ipad")


def test_not_a_number_is_refused():
    rails = stagehold.expected(ONE)
    for label in ("xb2.d", "ev_r", "drift", "spread"):
        point = levels(rails)
        point[label] = float("nan")
        with pytest.raises(ValueError):
            stagehold.check(point, rails, VDD, settle="ipad")


def test_either_rail_when_none_is_required():
    rails = {"xb33.d": None}
    for volts in (0.0, VDD, 0.05):
        stagehold.check({"xb33.d": volts, "spread": 0.0, "drift": 0.0}, rails, VDD)
    with pytest.raises(ValueError):
        stagehold.check({"xb33.d": 0.9, "spread": 0.0, "drift": 0.0}, rails, VDD)


def test_moving_control_line_or_unsettled_point_is_refused():
    rails = stagehold.expected(ONE)
    with pytest.raises(ValueError, match="control line"):
        stagehold.check(levels(rails, drift=2e-3), rails, VDD, settle="ipad")
    with pytest.raises(ValueError, match="settled"):
        stagehold.check(levels(rails, spread=1e-4), rails, VDD, settle="ipad")
    with pytest.raises(ValueError, match="settled"):
        stagehold.check(levels(rails, spread=1e-3), rails, VDD, limit=1e-4)


@pytest.mark.parametrize("label", ["ev_r", "odp_r", "ck_g", "ckb_g", "xb33.pug", "xb1.d", "spread", "drift", "ipad"])
def test_point_missing_a_value_is_refused(label):
    rails = stagehold.expected(ONE)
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
    point = levels(stagehold.expected(ONE))
    point.update({"xb33.d": VDD, "xb1.pug": VDD, "xb1.pdg": VDD})
    text = stagehold.levels_text(point)
    assert text.startswith("d/pug/pdg 33 1.80/0.00/0.00, 8 0.00/0.00/0.00, ")
    assert text.endswith("1 0.00/1.80/1.80")
    assert "ev_r" not in text


# running decks

def deck(path, lines, done=True, parts=()):
    body = ["* held point runner", "v1 a 0 pwl(0 0 1n 0.2)", "v2 b 0 pwl(0 0 1n 0.5)", "r1 a 0 1k", "r2 b 0 1k"]
    body += list(parts) + [".control", "set num_threads=1", "tran 10p 2n"] + lines
    if done:
        body.append('echo "%s"' % stagehold.DONE)
    path.write_text("\n".join(body + ["quit", ".endc", ".end"]) + "\n")
    return str(path)


def test_run_reads_each_deck_by_its_own_name(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on the path"
    print("stagehold: running two small decks")
    jobs = [((1, 0), deck(tmp_path / "one.cir", ["echo hold t 0 x 1 spread 0 drift 0"])),
            ((0, 1), deck(tmp_path / "two.cir", ["echo hold t 0 x 2 spread 0 drift 0"]))]
    logs = stagehold.run(jobs, "test", done=stagehold.DONE)
    assert sorted(logs) == [(0, 1), (1, 0)]
    assert stagehold.parse(logs[(1, 0)][0], "t", 1, ("x",))[0]["x"] == 1.0
    assert stagehold.parse(logs[(0, 1)][0], "t", 1, ("x",))[0]["x"] == 2.0
    assert all(cpu >= 0 for _, cpu in logs.values())


def test_run_refuses_a_deck_that_stops_early_or_fails(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on the path"
    print("stagehold: running decks that must fail")
    short = deck(tmp_path / "short.cir", [], done=False)
    with pytest.raises(RuntimeError, match="before the end"):
        stagehold.run([("short", short)], "test", done=stagehold.DONE)
    assert "short" in stagehold.run([("short", short)], "test", done=None)
    broken = deck(tmp_path / "broken.cir", [], parts=[".include absent.spice"])
    with pytest.raises(RuntimeError, match="exited"):
        stagehold.run([("broken", broken)], "test", done=stagehold.DONE)


def test_point_of_a_missing_vector_fails_to_parse(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on the path"
    print("stagehold: reading a point whose vector is missing")
    lines = stagehold.readout("t", 0, {"x": "v(a)", "y": "v(nothere)"}, "v(b)", ["a"], 2e-9)
    logs = stagehold.run([("missing", deck(tmp_path / "missing.cir", lines))], "test", done=stagehold.DONE)
    with pytest.raises(ValueError, match="held point"):
        stagehold.parse(logs["missing"][0], "t", 1, ("x", "y"))


def test_readout_drift_is_the_larger_move_in_either_order(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on the path"
    print("stagehold: running the readout on two moving controls")
    jobs = []
    for name, controls in (("ab", ["a", "b"]), ("ba", ["b", "a"])):
        lines = stagehold.readout(name, 0, {"x": "v(a)"}, "v(b)", controls, 2e-9)
        jobs.append((name, deck(tmp_path / ("%s.cir" % name), lines)))
    logs = stagehold.run(jobs, "test", done=stagehold.DONE)
    for name in ("ab", "ba"):
        point = stagehold.parse(logs[name][0], name, 1, ("x",))[0]
        assert point["drift"] == pytest.approx(0.5, rel=1e-3)
        assert point["x"] == pytest.approx(0.2, rel=1e-3)
        assert point["spread"] == pytest.approx(0.0, abs=1e-6)
