# Output stage bench tests
import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import benchenv  # noqa: E402
import stage  # noqa: E402
import txdj  # noqa: E402
import zqdac_rout  # noqa: E402

PATTERN = [1, 0, 0, 1, 1, 1, 0, 0]


# Split a known pattern
def test_streams_split_even_and_odd_bits():
    found = stage.streams(PATTERN)
    print("stage: streams of %s are %s" % (PATTERN, found))
    assert found["ev"] == [1, 0, 1, 0]
    assert found["od"] == [0, 1, 1, 0]


def test_streams_carry_the_previous_bit_true():
    found = stage.streams(PATTERN)
    assert found["evp"] == [1, 0, 1, 1]
    assert found["odp"] == [1, 0, 1, 0]


def test_streams_follow_the_pattern_in_either_order():
    for pattern in (PATTERN, PATTERN[::-1], [1 - bit for bit in PATTERN]):
        found = stage.streams(pattern)
        line = [bit for pair in zip(found["ev"], found["od"]) for bit in pair]
        assert line == pattern
        before = [pattern[0]] + pattern[:-1]
        post = [bit for pair in zip(found["evp"], found["odp"]) for bit in pair]
        assert post == before


def test_streams_start_idle_at_the_first_bit():
    assert stage.streams([0, 1, 1, 0])["evp"][0] == 0
    assert stage.streams([1, 0, 0, 1])["evp"][0] == 1


# Refuse garbled or missing bits
@pytest.mark.parametrize("bits", [None, [], [1, 0, 1], [1, 0, 2, 1], "1001", [1, 0, 0.5, 1], [True, 0, 1, 0]])
def test_streams_refuse_garbled_bits(bits):
    with pytest.raises(ValueError):
        stage.streams(bits)


# Time the changes
def test_changes_skip_repeated_levels():
    found = stage.changes([1, 1, 0, 0, 1], 2e-9, 1)
    assert found == [(0.0, 1), (2e-9 + 2 * stage.PERIOD, 0), (2e-9 + 4 * stage.PERIOD, 1)]


def test_changes_start_from_the_initial_level():
    assert stage.changes([0, 1], 1e-9, 1) == [(0.0, 1), (1e-9, 0), (1e-9 + stage.PERIOD, 1)]


def test_clocks_are_complementary():
    ck = stage.clock_changes(1e-9, 3)
    ckb = stage.clock_changes(1e-9, 3, inverted=True)
    assert [when for when, _ in ck] == [when for when, _ in ckb]
    assert all(a + b == 1 for (_, a), (_, b) in zip(ck, ckb))
    assert ck[1] == (1e-9, 1) and ck[2] == (1e-9 + stage.UI, 0)


# Shape the edges
def test_ramps_centre_each_edge_with_its_own_time():
    points = stage.ramps([(0.0, 0), (1e-9, 1), (2e-9, 0)], 60e-12, 30e-12, 1.8)
    assert points[0] == (0.0, 0.0)
    assert points[1][0] == pytest.approx(1e-9 - 50e-12)
    assert points[2] == (pytest.approx(1e-9 + 50e-12), 1.8)
    assert points[3][0] == pytest.approx(2e-9 - 25e-12)
    assert points[4] == (pytest.approx(2e-9 + 25e-12), 0.0)


def test_ramps_refuse_overlapping_edges():
    with pytest.raises(ValueError):
        stage.ramps([(0.0, 0), (1e-9, 1), (1.01e-9, 0)], 60e-12, 60e-12, 1.8)
    with pytest.raises(ValueError):
        stage.ramps([(0.0, 0), (1e-9, 1)], 0.0, 60e-12, 1.8)


# Pick the source resistance by the edge's direction
def test_source_charges_through_the_pull_up_and_discharges_through_the_pull_down():
    deck = stage.Deck("* t", dict(SIGNOFF_HEADER="h", SIGNOFF_NETLIST="n", vdd=1.71))
    stage.source(deck, "ev", [(0.0, 0.0), (1e-9, 1.71)], 4530, 4201)
    line = deck.lines[-1]
    print(line)
    match = re.match(r"b_ev ev_src ev i=\((.+)\)/\((.+)>0 \? (\S+) : (\S+)\)$", line)
    assert match and match.group(1) == match.group(2) == "v(ev_src)-v(ev)"
    assert (float(match.group(3)), float(match.group(4))) == (4530, 4201)


# Name the corners and probes
def test_drivers_cover_the_row_corners_and_refuse_others():
    for corner in ("ss_hot", "ss_cold"):
        edges = stage.drivers(corner)
        assert all(value > 0 for value in edges.values())
    with pytest.raises(SystemExit):
        stage.drivers("ss_lukewarm")


def test_probes_follow_a_nested_or_flat_stage(tmp_path):
    nested = tmp_path / "nested.spice"
    nested.write_text(".subckt txout a b\n.ends txout\n.subckt txout_branch a b\n.ends txout_branch\n")
    flat = tmp_path / "flat.spice"
    flat.write_text(".subckt txout a b\n.ends txout\n")
    assert stage.probes(str(nested))["xb33_pu1"] == "v(xdrv.xb33.pu1)"
    assert stage.probes(str(flat))["xb33_pu1"] == "v(xdrv.xb33_pu1)"
    assert stage.probes(str(flat))["xn_b"] == "v(xdrv.xn_b)"
    assert len(stage.probes(str(flat))) == 17


# Print every figure or none
RESULT = dict(dj_ui=0.08, dj_s=40e-12, even_ui_s=501e-12, odd_ui_s=499e-12, rise_offset_s=1e-12,
              fall_offset_s=-1e-12, crossings=71)


def test_figures_name_every_figure():
    lines = txdj.figures(RESULT, {"xn_b": 76e-12, "xb33_d": 80e-12})
    print("\n".join(lines))
    assert lines[0] == "dj_pct = 8.000"
    assert "pad_skew_ps = 2.00" in lines
    assert "crossings = 71" in lines
    assert lines[-1] == "max_tau_ps = 80.0"


@pytest.mark.parametrize("change", [{"dj_ui": float("nan")}, {"odd_ui_s": float("inf")}])
def test_figures_refuse_a_value_that_is_not_finite(change):
    with pytest.raises(ValueError):
        txdj.figures(dict(RESULT, **change), {"xn_b": 76e-12})


def test_figures_refuse_a_missing_value():
    result = dict(RESULT)
    del result["fall_offset_s"]
    with pytest.raises(KeyError):
        txdj.figures(result, {"xn_b": 76e-12})
    with pytest.raises(ValueError):
        txdj.figures(RESULT, {})


# Stop before simulating when the environment is incomplete
def bench(env):
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "stage.py")], env=env,
                          capture_output=True, text=True, cwd=ROOT)


def test_bench_stops_without_its_environment():
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    run = bench(env)
    print(run.stderr)
    assert run.returncode != 0
    assert "SIGNOFF_HEADER" in run.stderr


def test_bench_stops_on_a_netlist_without_txout(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* empty\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt txctl a\n.ends\n.subckt zqdac a\n.ends\n.subckt pad a\n.ends\n")
    env = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(tmp_path),
               SIGNOFF_CORNER="ss_hot", SIGNOFF_VDD="1.71")
    run = bench(env)
    print(run.stderr)
    assert run.returncode != 0
    assert "txout" in run.stderr


# Read the zqdac's output level and resistance
def points_text(level, ohm, amp=zqdac_rout.TEST_AMP, net="vctlp"):
    return "\n".join(["noise line", "point %s 0 %.9g" % (net, level),
                      "point %s %g %.9g" % (net, amp, level + ohm * amp),
                      "point %s %g %.9g" % (net, -amp, level - ohm * amp)])


def test_thevenin_finds_a_known_resistance():
    text = points_text(0.2171, 66345.0) + "\n" + points_text(1.5101, 43650.0, net="vctln")
    points = zqdac_rout.parse_points(text)
    level, ohm = zqdac_rout.thevenin(points, "vctlp")
    print("zqdac_rout: vctlp %.4f V, %.0f ohm" % (level, ohm))
    assert level == pytest.approx(0.2171)
    assert ohm == pytest.approx(66345.0, rel=1e-6)
    assert zqdac_rout.thevenin(points, "vctln")[1] == pytest.approx(43650.0, rel=1e-6)


def test_thevenin_refuses_a_swapped_sign():
    points = zqdac_rout.parse_points(points_text(0.2, -50000.0))
    with pytest.raises(ValueError):
        zqdac_rout.thevenin(points, "vctlp")


def test_thevenin_refuses_a_bent_output():
    amp = zqdac_rout.TEST_AMP
    text = "point vctlp 0 0.2\npoint vctlp %g 0.206\npoint vctlp %g 0.2" % (amp, -amp)
    with pytest.raises(ValueError):
        zqdac_rout.thevenin(zqdac_rout.parse_points(text), "vctlp")


def test_thevenin_refuses_a_missing_point():
    text = "\n".join(points_text(0.2, 50000.0).splitlines()[:-1])
    with pytest.raises(ValueError):
        zqdac_rout.thevenin(zqdac_rout.parse_points(text), "vctlp")
    with pytest.raises(ValueError):
        zqdac_rout.thevenin(zqdac_rout.parse_points(points_text(0.2, 50000.0)), "vctln")


@pytest.mark.parametrize("line", ["point vctlp 0", "point vctlp 0 nan", "point vctlp 0 0.2 extra",
                                  "point vctlp zero 0.2", "point vctlp 0 0.2\npoint vctlp 0 0.3"])
def test_points_refuse_garbled_lines(line):
    with pytest.raises(ValueError):
        zqdac_rout.parse_points(line)


# Keep the bench's zqdac figures on the stage's codes
def test_zqdac_table_matches_the_corner_codes():
    for corner in ("ss_hot", "ss_cold"):
        found = stage.zqdac_sources(corner, txdj.corner_codes(corner))
        assert 0 < found["vctlp_v"] < found["vctln_v"] < 1.71
        assert all(found[key] > 1000 for key in ("vctlp_ohm", "vctln_ohm"))


def test_zqdac_table_refuses_other_codes_and_corners():
    codes = dict(txdj.corner_codes("ss_hot"), zpu=35)
    with pytest.raises(SystemExit):
        stage.zqdac_sources("ss_hot", codes)
    with pytest.raises(SystemExit):
        stage.zqdac_sources("ss_lukewarm", txdj.corner_codes("ss_hot"))


# Set the txctl outputs from the codes
def test_control_levels_follow_the_coarse_codes():
    levels = stage.control_levels(dict(zcu=5, zcd=2), oe=1, odt=0)
    assert [levels["gp%d" % bit] for bit in range(3)] == ["vctlp", 1, "vctlp"]
    assert [levels["gn%d" % bit] for bit in range(3)] == [0, "vctln", 0]
    levels = stage.control_levels(dict(zcu=2, zcd=5), oe=1, odt=0)
    assert [levels["gp%d" % bit] for bit in range(3)] == [1, "vctlp", 1]
    assert [levels["gn%d" % bit] for bit in range(3)] == ["vctln", 0, "vctln"]


def test_control_levels_park_or_drive():
    driving = stage.control_levels(dict(zcu=7, zcd=7), oe=1, odt=0)
    parked = stage.control_levels(dict(zcu=7, zcd=7), oe=0, odt=1)
    off = stage.control_levels(dict(zcu=7, zcd=7), oe=0, odt=0)
    assert (driving["oe_t"], driving["hz"]) == (1, 0)
    assert (parked["oe_t"], parked["hz"]) == (0, 0)
    assert (off["oe_t"], off["hz"]) == (0, 1)
    assert all(driving["tap%d_t" % tap] == 0 and driving["tap%d_b" % tap] == 1 for tap in range(4))
    assert len(driving) == len(benchenv.STAGE_LINKS)


# Read the hold capacitors from a schematic
CAPS = """.subckt blk a b vddq vss
xn a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xca a vddq sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xcb b vss sky130_fd_pr__cap_mim_m3_1 w=30 l=20
.ends blk
.subckt other a vss
xco a vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends other
"""


def test_hold_caps_read_their_own_subckt(tmp_path):
    path = tmp_path / "blk.spice"
    path.write_text(CAPS)
    found = stage.hold_caps(str(path), "blk")
    print("stage: hold capacitors %s" % found)
    assert found == {"a": [("vddq", 40.0, 40.0)], "b": [("vss", 30.0, 20.0)]}
    assert stage.hold_caps(str(path), "other") == {"a": [("vss", 5.0, 5.0)]}


@pytest.mark.parametrize("change", [("w=30 l=20", "w=30"), ("w=30 l=20", "w=30 l=x"), ("w=30 l=20", "w=30 l=-2"),
                                    ("w=30 l=20", "w=30 l=20 m=2"), ("xca a vddq", "xca a")])
def test_hold_caps_refuse_garbled_lines(tmp_path, change):
    path = tmp_path / "blk.spice"
    path.write_text(CAPS.replace(*change))
    with pytest.raises(ValueError):
        stage.hold_caps(str(path), "blk")


def test_hold_caps_refuse_a_missing_subckt_or_file(tmp_path):
    path = tmp_path / "blk.spice"
    path.write_text(CAPS)
    with pytest.raises(ValueError):
        stage.hold_caps(str(path), "txctl")
    with pytest.raises(ValueError):
        stage.hold_caps(str(tmp_path / "none.spice"), "blk")
    path.write_text(CAPS.replace("sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__res_high_po"))
    with pytest.raises(ValueError):
        stage.hold_caps(str(path), "blk")


def test_hold_caps_of_the_project_blocks():
    txctl = stage.hold_caps(os.path.join(ROOT, "cells", "txctl.spice"), "txctl")
    zqdac = stage.hold_caps(os.path.join(ROOT, "cells", "zqdac.spice"), "zqdac")
    for pin in ("gp0", "gp1", "gp2", "vctlp"):
        assert txctl[pin][0][0] == "vddq"
    for pin in ("gn0", "gn1", "gn2", "vctln"):
        assert txctl[pin][0][0] == "vss"
    assert set(zqdac) == {"vctlp", "vctln"}


# Build the deck on txout alone
def deck_lines(tmp_path, corner):
    header = tmp_path / "header.spice"
    header.write_text("* empty\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt txout a\n.ends txout\n")
    env = dict(SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), vdd=1.71)
    codes = txdj.corner_codes(corner)
    deck, _, _ = stage.build(env, codes, stage.drivers(corner), stage.zqdac_sources(corner, codes), PATTERN * 2,
                             10e-12, str(tmp_path / "stage.dat"), stage.probes(str(netlist)))
    return deck.lines


@pytest.mark.parametrize("corner", ["ss_hot", "ss_cold"])
def test_deck_holds_txout_alone_with_every_control_driven(tmp_path, corner):
    lines = deck_lines(tmp_path, corner)
    cells = [line.split()[-1] for line in lines if line[:1].lower() == "x"]
    assert cells.count("txout") == 2
    assert "txctl" not in cells and "zqdac" not in cells
    for stage_name in ("xdrv", "xodt"):
        for pin in benchenv.STAGE_LINKS:
            net = "%s_%s" % (stage_name, pin)
            driven = [line for line in lines if line.split()[0] == "r_%s" % net]
            assert len(driven) == 1 and driven[0].split()[2] == net


def test_deck_puts_the_zqdac_level_behind_its_resistance(tmp_path):
    lines = deck_lines(tmp_path, "ss_cold")
    found = stage.ZQDAC["ss_cold"]
    assert "v_vctlp vctlp_src 0 dc %.6g" % found["vctlp_v"] in lines
    assert "r_vctlp vctlp_src vctlp %.6g" % found["vctlp_ohm"] in lines
    assert "r_vctln vctln_src vctln %.6g" % found["vctln_ohm"] in lines
    assert "v_xdrv_gp1 xdrv_gp1_src 0 dc {vdd}" in lines
    assert "v_xdrv_gp0 xdrv_gp0_src 0 dc %.6g" % found["vctlp_v"] in lines


def test_output_stage_without_its_control():
    controls = "t0 t1 t2 t3 u0 u1 u2 d0 d1 d2 oe odt vp vn"
    both = stage.benchenv.output_stage("xa", "ev od evp odp ck ckb", controls, "core", "vq vd 0")
    alone = stage.benchenv.output_stage("xa", "ev od evp odp ck ckb", controls, "core", "vq vd 0", control=False)
    assert [line.split()[-1] for line in both] == ["txctl", "txout"]
    assert alone == both[1:]