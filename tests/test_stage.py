# Output stage bench tests
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import stage  # noqa: E402
import txdj  # noqa: E402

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


def test_bench_stops_on_a_netlist_without_txctl(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* empty\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt txout a\n.ends\n.subckt zqdac a\n.ends\n.subckt pad a\n.ends\n")
    env = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(tmp_path),
               SIGNOFF_CORNER="ss_hot", SIGNOFF_VDD="1.71")
    run = bench(env)
    print(run.stderr)
    assert run.returncode != 0
    assert "txctl" in run.stderr
