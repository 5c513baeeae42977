# Output stage bench tests
import os
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import benchenv  # noqa: E402
import stage  # noqa: E402
import stage_sources  # noqa: E402
import txdj  # noqa: E402
import zqdac_rout  # noqa: E402

PATTERN = [1, 0, 0, 1, 1, 1, 0, 0]


# Split a known pattern
def test_streams_split_even_and_odd_bits():
    found = stage.streams(PATTERN)
    print("stage: streams of %s are %s" % (PATTERN, found))
    assert found["ev"] == [1, 0, 1, 0]
    assert found["od"] == [0, 1, 1, 0]


def test_streams_carry_the_previous_bit_inverted():
    found = stage.streams(PATTERN)
    assert found["evp"] == [0, 1, 0, 0]
    assert found["odp"] == [0, 1, 0, 1]


def test_streams_follow_the_pattern_in_either_order():
    for pattern in (PATTERN, PATTERN[::-1], [1 - bit for bit in PATTERN]):
        found = stage.streams(pattern)
        line = [bit for pair in zip(found["ev"], found["od"]) for bit in pair]
        assert line == pattern
        before = [pattern[0]] + pattern[:-1]
        post = [bit for pair in zip(found["evp"], found["odp"]) for bit in pair]
        assert post == [1 - bit for bit in before]


def test_streams_start_idle_at_the_first_bit():
    assert stage.streams([0, 1, 1, 0])["evp"][0] == 1
    assert stage.streams([1, 0, 0, 1])["evp"][0] == 0


def test_streams_hold_a_steady_one_and_a_rising_step_as_ser8_does():
    steady = stage.streams([1, 1, 1, 1])
    assert [steady[net][1] for net in ("ev", "od", "evp", "odp")] == [1, 1, 0, 0]
    even_step = stage.streams([0, 0, 1, 1])
    assert (even_step["ev"][1], even_step["evp"][1]) == (1, 1)
    odd_step = stage.streams([0, 1, 1, 1])
    assert (odd_step["od"][0], odd_step["odp"][0]) == (1, 1)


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


def test_changes_delay_each_direction_by_its_own_launch():
    found = stage.changes([1, 0, 0, 1], 1e-9, 0, rise_at=300e-12, fall_at=380e-12)
    assert found == [(0.0, 0), (pytest.approx(1.3e-9), 1), (pytest.approx(1.38e-9 + stage.PERIOD), 0),
                     (pytest.approx(1.3e-9 + 3 * stage.PERIOD), 1)]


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


# Launch every stream on the ck rise a period ahead
def source_centres(lines, net):
    line = [line for line in lines if line.startswith("v_%s " % net)][0]
    times = [float(value) for value in re.search(r"pwl\((.*)\)", line).group(1).split()[0::2]]
    return [(start + end) / 2 for start, end in zip(times[1::2], times[2::2])], line


def test_inputs_launch_every_stream_a_period_ahead_of_its_selection():
    deck = stage.Deck("* t", dict(SIGNOFF_HEADER="h", SIGNOFF_NETLIST="n", vdd=1.71))
    edges = stage.drivers("ss_hot")
    bits = PATTERN * 2
    stage.drive_inputs(deck, edges, bits, 1.71)
    for net, levels in stage.streams(bits).items():
        centres, line = source_centres(deck.lines, net)
        periods = [period for period in range(1, len(levels)) if levels[period] != levels[period - 1]]
        print("stage: %s changes in periods %s" % (net, periods))
        launches = [edges["%s_%s_at_ps" % (net, "rise" if levels[period] else "fall")] * 1e-12 for period in periods]
        assert centres == pytest.approx([stage.FIRST_RISE + (period - 1) * stage.PERIOD + launch
                                         for period, launch in zip(periods, launches)])
        assert float(line.split("pwl(")[1].split()[1]) == levels[0] * 1.71


def test_inputs_give_each_stream_its_own_ramps():
    deck = stage.Deck("* t", dict(SIGNOFF_HEADER="h", SIGNOFF_NETLIST="n", vdd=1.71))
    edges = dict(stage.drivers("ss_hot"), od_rise_ps=60.0, od_fall_ps=120.0)
    stage.drive_inputs(deck, edges, PATTERN * 2, 1.71)
    line = [line for line in deck.lines if line.startswith("v_od ")][0]
    points = [float(value) for value in re.search(r"pwl\((.*)\)", line).group(1).split()]
    lengths = {round(points[index + 3]): points[index + 2] - points[index] for index in range(2, len(points) - 2, 4)}
    assert lengths[2] == pytest.approx(100e-12) and lengths[0] == pytest.approx(200e-12)


def test_inputs_place_each_clock_edge_after_its_ck_rise():
    deck = stage.Deck("* t", dict(SIGNOFF_HEADER="h", SIGNOFF_NETLIST="n", vdd=1.71))
    edges = dict(stage.drivers("ss_cold"), ck_fall_at_ps=490.0, ckb_rise_at_ps=503.0, ckb_fall_at_ps=992.0)
    stage.drive_inputs(deck, edges, PATTERN * 2, 1.71)
    ck, _ = source_centres(deck.lines, "ck")
    ckb, line = source_centres(deck.lines, "ckb")
    rises = [stage.FIRST_RISE + period * stage.PERIOD for period in range(len(ck) // 2)]
    assert ck[0::2] == pytest.approx(rises) and ck[1::2] == pytest.approx([when + 490e-12 for when in rises])
    assert ckb[0::2] == pytest.approx([when - 8e-12 for when in rises])
    assert ckb[1::2] == pytest.approx([when + 503e-12 for when in rises])
    assert float(line.split("pwl(")[1].split()[1]) == 1.71


# Judge nothing before the retimers fill
@pytest.mark.parametrize("settle, refused", [("0", True), ("3", True), ("4", False), ("20", False)])
def test_options_refuse_a_settling_time_shorter_than_two_periods(monkeypatch, settle, refused):
    monkeypatch.setattr(sys, "argv", ["stage.py", "--settle-ui", settle])
    if refused:
        with pytest.raises(SystemExit):
            stage.options()
    else:
        assert stage.options().settle_ui == int(settle)


# Name the corners and probes
def test_drivers_cover_the_row_corners_and_refuse_others():
    for corner in ("ss_hot", "ss_cold", "ff_cold"):
        edges = stage.drivers(corner)
        assert set(edges) == set(stage_sources.FORMS)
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
    assert stage.probes(str(nested))["ck_g"] == "v(xdrv.ck_g)"
    assert stage.probes(str(flat))["odp_r"] == "v(xdrv.odp_r)"
    assert len(stage.probes(str(flat))) == 6 + 5 * 7


# Print every figure or none
RESULT = dict(dj_ui=0.08, dj_s=40e-12, even_ui_s=501e-12, odd_ui_s=499e-12, rise_offset_s=1e-12,
              fall_offset_s=-1e-12, crossings=71)


TIMING = [("xb33_lead", 212e-12), ("xb1_lead", 208e-12), ("data_lead", 208e-12), ("latch_delay", 731e-12),
          ("flop_cq", 262e-12)]


def test_figures_name_every_figure():
    lines = txdj.figures(RESULT, {"ev_r": 76e-12, "xb33_d": 80e-12}, TIMING)
    print("\n".join(lines))
    assert lines[0] == "dj_pct = 8.000"
    assert "pad_skew_ps = 2.00" in lines
    assert "crossings = 71" in lines
    assert "xb1_lead_ps = 208.0" in lines and "data_lead_ps = 208.0" in lines
    assert "latch_delay_ps = 731.0" in lines and "flop_cq_ps = 262.0" in lines
    assert "ev_r_tau_ps = 76.0" in lines
    assert lines[-1] == "max_tau_ps = 80.0"


def test_figures_leave_out_timing_for_the_stage_bench():
    lines = txdj.figures(RESULT, {"ev_r": 76e-12})
    assert not [line for line in lines if "lead" in line or "delay" in line]


@pytest.mark.parametrize("skew, lead, verdict", [(2e-12, 208e-12, "met"), (-6e-12, 208e-12, "NOT MET"),
                                                 (2e-12, 95e-12, "NOT MET")])
def test_limit_lines_hold_each_figure_to_its_limit(skew, lead, verdict):
    result = dict(RESULT, rise_offset_s=skew / 2, fall_offset_s=-skew / 2)
    timing = [(name, lead if name == "data_lead" else value) for name, value in TIMING]
    checks = txdj.limit_lines(txdj.figures(result, {"xb1_d": 99e-12}, timing))
    print("\n".join(checks))
    assert len(checks) == len(txdj.LIMITS)
    assert ("NOT MET" in "".join(checks)) == (verdict == "NOT MET")
    assert [line for line in checks if "max_tau_ps is 99.0" in line][0].endswith(", met")


def test_limit_lines_refuse_a_missing_figure():
    with pytest.raises(KeyError):
        txdj.limit_lines(txdj.figures(RESULT, {"xb1_d": 99e-12}))


@pytest.mark.parametrize("change", [{"dj_ui": float("nan")}, {"odd_ui_s": float("inf")}])
def test_figures_refuse_a_value_that_is_not_finite(change):
    with pytest.raises(ValueError):
        txdj.figures(dict(RESULT, **change), {"ev_r": 76e-12})


def test_figures_refuse_a_missing_value():
    result = dict(RESULT)
    del result["fall_offset_s"]
    with pytest.raises(KeyError):
        txdj.figures(result, {"ev_r": 76e-12})
    with pytest.raises(ValueError):
        txdj.figures(RESULT, {})
    with pytest.raises(ValueError):
        txdj.figures(RESULT, {"ev_r": 76e-12}, [("data_lead", float("nan"))])


# Pick each branch's streams and time them
@pytest.mark.parametrize("tap, post", [(0, []), (1, ["xb1"]), (8, ["xb8"]), (15, ["xb8", "xb4", "xb2", "xb1"])])
def test_mux_streams_follow_the_tap_bits(tap, post):
    for branch in txdj.BRANCHES:
        found = txdj.mux_streams(branch, tap)
        assert found == (("evp_r", "odp_r") if branch in post else ("ev_r", "od_r")), (branch, tap)


def test_probed_nodes_and_tap_bits_match_the_schematic():
    with open(os.path.join(ROOT, "cells", "txout.spice")) as f:
        text = f.read()
    print("txdj: finding every probed node among the nets of txout and txout_branch")
    for subckt in ("txout", "txout_branch"):
        body = re.search(r"^\.subckt\s+%s\s.*?^\.ends" % subckt, text, re.M | re.S).group(0)
        nets = {net for line in body.splitlines() if not line.startswith("*") for net in line.split()[1:]}
        names = [node.split(".")[-1] for node in txdj.NODES if (subckt == "txout") != ("." in node)]
        assert names and not [name for name in names if name not in nets], subckt

    # Check each branch's tap pins against its bit
    branches = dict(re.findall(r"^(xb\d+) ev_r od_r evp_r odp_r ck_g ckb_g (\S+ \S+) ", text, re.M))
    assert list(branches) == list(txdj.BRANCHES)
    for branch, bit in txdj.BRANCHES.items():
        assert branches[branch] == ("vss vdd" if bit is None else "tap%d_t tap%d_b" % (bit, bit)), branch


def edges_wave(time, changes, first):
    # Linear 40 ps edges centred on each change, sampled on the time grid
    points = [(0.0, first)]
    for when, level in changes:
        points += [(when - 20e-12, points[-1][1]), (when + 20e-12, level)]
    points.append((time[-1], points[-1][1]))
    where, value = (np.array(column) for column in zip(*points))
    return 1.8 * np.interp(time, where, value)


def retimed_waves(delays):
    # ck rises each ns, ck_g follows 60 ps later, and each stream changes its delay after its own edge
    time = np.arange(0, 24e-9, 1e-12)
    clock = [(k * 1e-9 + offset, level) for k in range(1, 23) for offset, level in ((0.0, 1), (0.5e-9, 0))]
    waves = {"v(ck)": edges_wave(time, clock, 0),
             "v(ck_g)": edges_wave(time, [(when + 60e-12, level) for when, level in clock], 0),
             "v(ckb_g)": edges_wave(time, [(when + 60e-12, 1 - level) for when, level in clock], 1)}
    bits = [int(bit) for bit in "0110100011010110010011"]
    for name, (start, delay) in delays.items():
        changes = [(k * 1e-9 + start + delay, bits[k]) for k in range(1, len(bits)) if bits[k] != bits[k - 1]]
        waves["v(%s)" % name] = edges_wave(time, changes, bits[0])
    return time, waves


DELAYS = {"ev_r": (0.56e-9, 250e-12), "evp_r": (0.56e-9, 350e-12), "od_r": (60e-12, 200e-12),
          "odp_r": (60e-12, 150e-12)}


@pytest.mark.parametrize("tap, xb1_lead", [(0, 250e-12), (1, 150e-12)])
def test_retiming_times_each_branch_and_retimer(tap, xb1_lead):
    time, waves = retimed_waves(DELAYS)
    nodes = {name: name for name in ("ck_g", "ckb_g", "ev_r", "od_r", "evp_r", "odp_r")}
    found = dict(txdj.retiming(time, waves, nodes, waves["v(ck)"], 1.8, 2e-9, 21e-9, tap))
    print(", ".join("%s %.1f ps" % (name, value * 1e12) for name, value in found.items()))
    assert list(found)[:5] == ["%s_lead" % branch for branch in txdj.BRANCHES]
    assert found["xb33_lead"] == pytest.approx(250e-12, abs=1e-14)
    assert found["xb1_lead"] == pytest.approx(xb1_lead, abs=1e-14)
    assert found["data_lead"] == pytest.approx(xb1_lead, abs=1e-14)
    assert found["latch_delay"] == pytest.approx(0.56e-9 + 350e-12, abs=1e-14)
    assert found["flop_cq"] == pytest.approx(200e-12, abs=1e-14)


def test_retiming_refuses_a_stream_that_never_switches():
    time, waves = retimed_waves(DELAYS)
    waves["v(od_r)"] = np.zeros(time.size)
    nodes = {name: name for name in ("ck_g", "ckb_g", "ev_r", "od_r", "evp_r", "odp_r")}
    with pytest.raises(ValueError):
        txdj.retiming(time, waves, nodes, waves["v(ck)"], 1.8, 2e-9, 21e-9)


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
    for corner in ("ss_hot", "ss_cold", "ff_cold"):
        found = stage.zqdac_sources(corner, txdj.corner_codes(corner))
        assert 0 < found["vctlp_v"] < found["vctln_v"] <= 1.89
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
    levels = stage.control_levels(dict(zcu=9, zcd=18), oe=1, odt=0)
    assert [levels["gp%d" % bit] for bit in range(4)] == ["vctlp", 1, 1, "vctlp"]
    assert [levels["gn%d" % bit] for bit in range(5)] == [0, "vctln", 0, 0, "vctln"]
    assert "gp4" not in levels and "gn5" not in levels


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


@pytest.mark.parametrize("corner", ["ss_hot", "ss_cold", "ff_cold"])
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
    zcu = txdj.corner_codes("ss_cold")["zcu"]
    for bit in range(4):
        level = "%.6g" % found["vctlp_v"] if zcu >> bit & 1 else "{vdd}"
        assert "v_xdrv_gp%d xdrv_gp%d_src 0 dc %s" % (bit, bit, level) in lines


def test_output_stage_without_its_control():
    controls = "t0 t1 t2 t3 u0 u1 u2 d0 d1 d2 oe odt vp vn"
    both = stage.benchenv.output_stage("xa", "ev od evp odp ck ckb", controls, "core", "vq vd 0")
    alone = stage.benchenv.output_stage("xa", "ev od evp odp ck ckb", controls, "core", "vq vd 0", control=False)
    assert [line.split()[-1] for line in both] == ["txctl", "txout"]
    assert alone == both[1:]

# Read a saved run of the source generator
STREAMS = dict(ev=(150.5, 110.0, 300.2, 380.9), od=(125.0, 130.4, 257.6, 318.5), evp=(120.0, 100.3, 303.1, 260.2),
               odp=(103.4, 85.5, 380.7, 310.6))
KNOWN = {corner: dict({"%s_%s" % (net, name): round(value + shift, 1) for net, values in STREAMS.items()
                       for name, value in zip(stage_sources.STREAM_FIGURES, values)}, **figures)
         for corner, shift, figures in (
             ("ss_hot", 0.0, dict(data_up_ohm=4530, data_down_ohm=4202, clock_rise_ps=80.1, clock_fall_ps=60.3,
                                  ck_fall_at_ps=496.2, ckb_rise_at_ps=502.4, ckb_fall_at_ps=995.0, clock_up_ohm=875,
                                  clock_down_ohm=730)),
             ("ss_cold", 7.3, dict(data_up_ohm=5509, data_down_ohm=3297, clock_rise_ps=90.0, clock_fall_ps=50.2,
                                   ck_fall_at_ps=509.5, ckb_rise_at_ps=500.3, ckb_fall_at_ps=1009.1, clock_up_ohm=1058,
                                   clock_down_ohm=598)))}
CASE = os.path.join(ROOT, "tests", "cases", "stage_sources.txt")


def saved_run(table, corners=("ss_hot", "ss_cold"), reverse=False):
    lines = ["# Generated by make stage-sources"]
    for corner in corners:
        lines += ["stage_sources: corner %s, vdd 1.710 V" % corner, "stage_sources: blocks transient took 97 CPU s"]
        figures = stage_sources.figure_lines(corner, table[corner])
        lines += figures[:1] + (figures[:0:-1] if reverse else figures[1:])
    return "\n".join(lines) + "\n"


def test_saved_run_gives_back_the_known_figures():
    text = saved_run(KNOWN)
    print(text)
    found = stage_sources.read_figures(text)
    assert found == KNOWN
    assert stage_sources.compare(KNOWN, found) == []


def test_saved_run_reads_the_same_in_either_order():
    forward = stage_sources.read_figures(saved_run(KNOWN))
    backward = stage_sources.read_figures(saved_run(KNOWN, corners=("ss_cold", "ss_hot"), reverse=True))
    assert forward == backward
    assert stage_sources.compare(KNOWN, backward) == []


@pytest.mark.parametrize("scale, flagged", [(1.025, True), (0.975, True), (1.015, False), (0.985, False)])
def test_compare_flags_a_figure_off_by_more_than_the_tolerance(scale, flagged):
    changed = {corner: dict(figures) for corner, figures in KNOWN.items()}
    changed["ss_cold"]["clock_fall_ps"] *= scale
    found = stage_sources.read_figures(saved_run(changed))
    for problems in (stage_sources.compare(KNOWN, found), stage_sources.compare(found, KNOWN)):
        print("stage_sources: scale %g gives %s" % (scale, problems))
        assert bool(problems) == flagged
        assert all("ss_cold clock_fall_ps" in problem for problem in problems)


@pytest.mark.parametrize("name", ["odp_fall_at_ps", "clock_down_ohm"])
def test_compare_flags_a_missing_figure_on_either_side(name):
    shorter = {corner: dict(figures) for corner, figures in KNOWN.items()}
    del shorter["ss_hot"][name]
    found = stage_sources.read_figures(saved_run(KNOWN).replace("\n%s = " % name, "\n# %s = " % name, 1))
    assert found == shorter
    assert stage_sources.compare(KNOWN, found) == ["ss_hot %s is missing from the run" % name]
    assert stage_sources.compare(found, KNOWN) == ["ss_hot %s is not in the table" % name]


def test_compare_flags_a_missing_corner_on_either_side():
    found = stage_sources.read_figures(saved_run(KNOWN, corners=("ss_hot",)))
    assert stage_sources.compare(KNOWN, found) == ["ss_cold has no figures in the run"]
    assert stage_sources.compare(found, KNOWN) == ["ss_cold has figures in the run but no row in the table"]


@pytest.mark.parametrize("change", [("ev_rise_ps = 150.5", "ev_rise_ps = 15O.5"),
                                    ("ev_rise_ps = 150.5", "ev_rise_ps = nan"),
                                    ("ev_rise_ps = 150.5", "ev_rise_ps: 150.5"),
                                    ("ev_rise_ps = 150.5", "ev_rise_ps = 150.5 ps"),
                                    ("ev_rise_ps = 150.5", "ev_rise_ps = 150.5\nev_rise_ps = 150.5"),
                                    ("ev_rise_ps = 150.5", "ev_ris_ps = 150.5"),
                                    ("ev_rise_ps = 150.5", "data_rise_ps = 150.5"),
                                    ("[ss_hot]", "[ss_hot"),
                                    ("[ss_cold]", "[ss_hot]"),
                                    ("# Generated by make stage-sources", "data_up_ohm = 4530"),
                                    ("stage_sources: corner ss_hot", "stage sources: corner ss_hot")])
def test_saved_run_refuses_garbled_text(change):
    text = saved_run(KNOWN)
    assert change[0] in text
    with pytest.raises(ValueError):
        stage_sources.read_figures(text.replace(change[0], change[1], 1))


def test_saved_run_refuses_text_without_figures():
    for text in ("", "# Generated by make stage-sources\n", "stage_sources: corner ss_hot\n"):
        with pytest.raises(ValueError):
            stage_sources.read_figures(text)


# Hold the committed table to the generator's committed output
def test_committed_output_is_marked_as_generated():
    with open(CASE) as f:
        first = f.readline()
    assert first.startswith("# Generated by `make stage-sources")


def test_committed_table_matches_the_committed_output():
    with open(CASE) as f:
        found = stage_sources.read_figures(f.read())
    print("stage_sources: %s holds %s" % (os.path.relpath(CASE, ROOT), ", ".join(found)))
    assert set(found) == {"ss_hot", "ss_cold", "ff_cold"}
    assert all(set(figures) == set(stage_sources.FORMS) for figures in found.values())
    assert stage_sources.compare(stage.DRIVERS, found) == []


def generator(*args):
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "stage_sources.py")] + list(args),
                          capture_output=True, text=True, cwd=ROOT)


def test_generator_prints_and_checks_a_saved_run(tmp_path):
    run = generator("--check", CASE)
    print(run.stdout, run.stderr)
    assert run.returncode == 0
    assert "[ss_hot]" in run.stdout and "[ss_cold]" in run.stdout and "[ff_cold]" in run.stdout
    assert len([line for line in run.stdout.splitlines() if " = " in line]) == 3 * len(stage_sources.FORMS)

    # Stop on a changed, missing or garbled figure
    with open(CASE) as f:
        text = f.read()
    value = stage.DRIVERS["ss_cold"]["data_up_ohm"]
    line = "data_up_ohm = %.0f" % value
    assert line in text
    for change in ("data_up_ohm = %.0f" % (value * 1.03), "", "data_up_ohm = lots"):
        path = tmp_path / "changed.txt"
        path.write_text(text.replace(line, change))
        run = generator("--check", str(path))
        print(run.stderr)
        assert run.returncode != 0
        assert "stage_sources:" in run.stderr


# Average the output resistance over half the swing
def test_equivalent_ohm_of_a_resistor():
    volts = np.linspace(0, 1.71, 201)
    assert stage_sources.equivalent_ohm(volts, -(1.71 - volts) / 4500.0, 1.71, True) == pytest.approx(4500.0)
    assert stage_sources.equivalent_ohm(volts, volts / 4200.0, 1.71, False) == pytest.approx(4200.0)


def test_equivalent_ohm_weighs_the_whole_half_swing():
    # A pull-up whose current is constant gives V/I averaged from vdd to vdd/2
    volts = np.linspace(0, 1.8, 181)
    found = stage_sources.equivalent_ohm(volts, np.full(volts.size, -1e-4), 1.8, True)
    assert found == pytest.approx((1.8 + 0.9) / 2 / 1e-4)


def test_equivalent_ohm_refuses_a_side_that_does_not_drive():
    volts = np.linspace(0, 1.71, 201)
    with pytest.raises(ValueError):
        stage_sources.equivalent_ohm(volts, volts / 4200.0, 1.71, True)
    with pytest.raises(ValueError):
        stage_sources.equivalent_ohm(volts[:50], volts[:50] / 4200.0, 1.71, False)


# Find the output inverters in the schematics
def test_output_inverters_of_the_project_blocks(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(open(os.path.join(ROOT, "cells", "%s.spice" % cell)).read()
                               for cell in ("txclk", "ser8", "txout")))
    found = stage_sources.output_inverters(str(netlist))
    print("stage_sources: %s" % found)
    assert set(found) == {"ev", "od", "evp", "odp", "ck", "ckb"}
    assert all(found[net][0] == "ser8_inv" for net in ("ev", "od", "evp", "odp"))
    assert found["ck"] == ("txclk_inv", {"wn": "5", "wp": "10"})


NETLIST = """.subckt blk a y vdd vss
xf a m vdd vss blk_flop
xo m y vdd vss blk_inv wn=3
cw_y y vss 5f
.ends blk
.subckt blk_flop d q vdd vss
xd d q vdd vss blk_inv wp=4
.ends blk_flop
.subckt blk_inv a y vdd vss wn=1 wp=2
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15
.ends blk_inv
"""


def test_inverters_follow_the_net_into_subcircuits():
    cells = stage_sources.subckts(NETLIST)
    assert stage_sources.inverters_on(cells, "blk", "y") == [("blk_inv", {"wn": "3", "wp": "2"})]
    assert stage_sources.inverters_on(cells, "blk", "m") == [("blk_inv", {"wn": "1", "wp": "4"})]
    assert stage_sources.inverters_on(cells, "blk", "a") == []


def test_output_inverters_refuse_a_net_with_two_drivers(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ser8 ev od evp odp vdd vss\nxa a ev vdd vss ser8_inv\nxb b ev vdd vss ser8_inv\n"
                       ".ends ser8\n.subckt ser8_inv a y vdd vss wn=1 wp=2\n.ends ser8_inv\n")
    with pytest.raises(ValueError):
        stage_sources.output_inverters(str(netlist))


# Time edges and launch at the pins
def ramp_wave(time, changes, length, first=0, high=1.8, fall=None):
    points = [(0.0, first * high)]
    for when, level in changes:
        span = length if level or fall is None else fall
        points += [(when - span / 2, points[-1][1]), (when + span / 2, level * high)]
    points.append((time[-1], points[-1][1]))
    where, value = (np.array(column) for column in zip(*points))
    return np.interp(time, where, value)


LAUNCHES = dict(ev=(280e-12, 360e-12), od=(300e-12, 250e-12), evp=(320e-12, 400e-12), odp=(340e-12, 270e-12))


def pin_waves():
    # ck rises each ns, and every stream toggles with a rise and a fall launch of its own
    time = np.arange(0, 12e-9, 0.5e-12)
    clock = ramp_wave(time, [(k * 1e-9 + offset, level) for k in range(1, 11)
                             for offset, level in ((0.0, 1), (0.49e-9, 0))], 100e-12)
    bar = ramp_wave(time, [(k * 1e-9 + offset, level) for k in range(1, 11)
                           for offset, level in ((-8e-12, 0), (0.503e-9, 1))], 100e-12, first=1)
    waves = {"ck": clock, "ckb": bar}
    for net, (rise_at, fall_at) in LAUNCHES.items():
        changes = [(k * 1e-9 + (rise_at if k % 2 else fall_at), k % 2) for k in range(1, 11)]
        waves[net] = ramp_wave(time, changes, 200e-12, fall=100e-12)
    return time, waves


def test_pins_give_known_edges_and_launches():
    time, waves = pin_waves()
    figures, found = stage_sources.pins(time, waves, 1.8, 1.5e-9)
    print("stage_sources: %s" % figures)
    for net, (rise_at, fall_at) in LAUNCHES.items():
        assert figures["%s_rise_ps" % net] == pytest.approx(120.0, abs=0.1)
        assert figures["%s_fall_ps" % net] == pytest.approx(60.0, abs=0.1)
        assert figures["%s_rise_at_ps" % net] == pytest.approx(rise_at * 1e12, abs=0.1)
        assert figures["%s_fall_at_ps" % net] == pytest.approx(fall_at * 1e12, abs=0.1)
    assert np.allclose(found["evp"]["fall at"], 400.0, atol=0.1)
    assert figures["clock_rise_ps"] == pytest.approx(60.0, abs=0.1)
    assert figures["ck_fall_at_ps"] == pytest.approx(490.0, abs=0.1)
    assert figures["ckb_rise_at_ps"] == pytest.approx(503.0, abs=0.1)
    assert figures["ckb_fall_at_ps"] == pytest.approx(992.0, abs=0.1)


def test_launch_delays_split_rises_from_falls():
    time, waves = pin_waves()
    found = stage_sources.launch_delays(time, waves["od"], waves["ck"], 1.8, 1.5e-9)
    assert np.allclose(found["rise at"], 300.0e-12, atol=0.1e-12)
    assert np.allclose(found["fall at"], 250.0e-12, atol=0.1e-12)
    assert found["rise at"].size + found["fall at"].size == 9


def test_pins_refuse_a_stream_whose_launches_spread():
    # Launch one rise of ev 15 ps late
    time, waves = pin_waves()
    changes = [(k * 1e-9 + (280e-12 if k % 2 else 360e-12), k % 2) for k in range(1, 11)]
    changes[4] = (changes[4][0] + 15e-12, 1)
    waves["ev"] = ramp_wave(time, changes, 200e-12, fall=100e-12)
    with pytest.raises(ValueError, match="spread"):
        stage_sources.pins(time, waves, 1.8, 1.5e-9)


def test_pins_refuse_a_stream_that_stops():
    time, waves = pin_waves()
    waves["odp"] = np.zeros(time.size)
    with pytest.raises(ValueError):
        stage_sources.pins(time, waves, 1.8, 1.5e-9)


# Fit the bench sources
def test_next_trial_reaches_a_linear_pin_in_two_steps():
    target = dict(clock_rise_ps=70.0, clock_fall_ps=60.0, ck_fall_at_ps=500.0, ckb_rise_at_ps=502.0,
                  ckb_fall_at_ps=990.0)
    for net, (rise, fall, rise_at, fall_at) in STREAMS.items():
        target.update({"%s_rise_ps" % net: rise, "%s_fall_ps" % net: fall, "%s_rise_at_ps" % net: rise_at,
                       "%s_fall_at_ps" % net: fall_at})

    def pin(settings):
        measured = {name: 0.5 * settings[name] + 20.0 for name in stage_sources.EDGES}
        measured.update({name: settings[name] - 9.0 for name in stage_sources.SHIFTS})
        measured["od_fall_at_ps"] = settings["od_fall_at_ps"] + 15.0
        return measured

    trials = []
    settings = dict(target)
    for _ in range(3):
        measured = pin(settings)
        if stage_sources.fitted(target, measured):
            break
        trials.append((dict(settings), measured))
        settings = stage_sources.next_trial(target, trials)
    print("stage_sources: fitted after %d trials to %s" % (len(trials), settings))
    assert len(trials) == 2
    assert settings["ev_rise_ps"] == pytest.approx(2 * 150.5 - 40.0)
    assert settings["clock_fall_ps"] == pytest.approx(80.0)
    assert settings["od_fall_at_ps"] == pytest.approx(318.5 - 15.0)
    assert settings["odp_rise_at_ps"] == pytest.approx(380.7 + 9.0)
    assert settings["ckb_fall_at_ps"] == pytest.approx(999.0)


def test_fitted_holds_each_figure_to_its_own_bound():
    target = {name: 200.0 for name in stage_sources.EDGES + stage_sources.SHIFTS}
    assert stage_sources.fitted(target, dict(target))
    for name, off, fits in (("ev_rise_ps", 0.9, True), ("ev_rise_ps", 1.1, False), ("odp_fall_at_ps", 0.4, True),
                            ("odp_fall_at_ps", -0.6, False)):
        assert stage_sources.fitted(target, dict(target, **{name: 200.0 + off})) == fits, (name, off)
    del target["evp_fall_at_ps"]
    with pytest.raises(KeyError):
        stage_sources.fitted(target, target)
