# Strobe edges of the transmit pair, from the run to the model
import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import blockrun_strobe as strobe  # noqa: E402
import chain  # noqa: E402
import measure  # noqa: E402
import synthetic  # noqa: E402
from blockrun_deck import BlockRunError  # noqa: E402

VDD = 1.8
T50 = 1.0e-9
PROBES = ["v(ck)", "v(stf)", "v(scf)"]
FIGURE = re.compile(r"^model\.(\w+) = (\S+)$", re.M)

# Far-end offsets of the recorded ss_hot run with the slow pull-up predriver, 11 cycles: the
# first three launch edges reach no far-end crossing, and the rest settle towards 213 ps
SETTLING = [None, None, None, 94.1e-12, 164.3e-12, 193.2e-12, 205.6e-12, 210.6e-12, 212.5e-12, 213.1e-12,
            213.1e-12]


def write_pair(path, offsets, vectors=PROBES, ck_edges=None):
    """Transmit-pair waves: ck rising at 1.15 + k ns, and one far-end strobe pulse a launch edge.

    The strobe of launch edge k crosses zero rising at its ck edge plus T50 and offsets[k], and a
    launch edge whose offset is None sends nothing to the far end.
    """
    cycles = len(offsets)
    time = np.arange(0.0, 1e-9 * cycles + 3e-9, 1e-12)
    ck_edges = [1.15e-9 + k * 1e-9 for k in range(cycles)] if ck_edges is None else ck_edges
    ck = np.zeros_like(time)
    for edge in ck_edges:
        ck += 0.5 * (np.tanh((time - edge) / 10e-12) - np.tanh((time - edge - 0.5e-9) / 10e-12))
    pad = np.full_like(time, -0.4)
    for edge, offset in zip(ck_edges, offsets):
        if offset is not None:
            rise = edge + T50 + offset
            pad += 0.4 * (np.tanh((time - rise) / 20e-12) - np.tanh((time - rise - 0.5e-9) / 20e-12))
    columns = {"v(ck)": VDD * ck, "v(stf)": 0.84 + pad / 2, "v(scf)": 0.84 - pad / 2}
    table = np.column_stack([time] + [columns[name] for name in vectors])
    np.savetxt(path, table, header=" ".join(["time"] + list(vectors)), comments="", fmt="%.12g")


def measured(tmp_path, offsets, first=strobe.LAUNCH_FIRST, **kwargs):
    write_pair(str(tmp_path / "launch.dat"), offsets, **kwargs)
    print("test_strobe_edges: launch figures of %d cycles from edge %d" % (len(offsets), first), flush=True)
    return strobe.launch_figures(str(tmp_path), PROBES, VDD, T50, "launch", len(offsets), first)


# Launch edges

def test_every_edge_kept_known_answer(tmp_path):
    # Start-up edges before the window may fall anywhere, as after a park
    offsets = [None, -20e-12, 610e-12, 185e-12, 188e-12, 187e-12, 186e-12]
    launch, counted, kept = measured(tmp_path, offsets)
    assert (counted, kept) == (4, 4)
    assert launch == pytest.approx(186.5e-12, abs=0.05e-12)


def test_recorded_settling_strobe_loses_its_first_window_edge(tmp_path):
    launch, counted, kept = measured(tmp_path, SETTLING, first=strobe.LAUNCH_FIRST + 3)
    assert (counted, kept) == (5, 4)
    assert launch == pytest.approx(np.mean(SETTLING[7:]), abs=0.05e-12)


@pytest.mark.parametrize("window, expect", [
    ([213e-12, 213e-12, 213e-12, 205e-12], 1),
    ([205e-12, 213e-12, 213e-12, 213e-12], 3),
])
def test_kept_edges_end_the_window_in_both_orders(tmp_path, window, expect):
    # The last edge sets the settled timing, so an early outlier costs one edge and a late one three
    launch, counted, kept = measured(tmp_path, [None] * 3 + window)
    assert (counted, kept) == (4, expect)
    assert launch == pytest.approx(np.mean(window[4 - expect:]), abs=0.05e-12)


def test_missing_crossing_inside_the_window_is_lost(tmp_path):
    launch, counted, kept = measured(tmp_path, [None] * 3 + [190e-12, None, 190e-12, 190e-12])
    assert (counted, kept) == (4, 2)
    assert launch == pytest.approx(190e-12, abs=0.05e-12)


@pytest.mark.parametrize("spread, expect", [(4.8e-12, 4), (5.3e-12, 3)])
def test_spread_limit(tmp_path, spread, expect):
    _, counted, kept = measured(tmp_path, [None] * 3 + [190e-12 + spread, 190e-12, 191e-12, 190.5e-12])
    assert (counted, kept) == (4, expect)


def test_no_far_end_crossing_keeps_nothing(tmp_path):
    launch, counted, kept = measured(tmp_path, [None] * 7)
    assert (launch, counted, kept) == (None, 4, 0)


@pytest.mark.parametrize("kind", ["missing vector", "short ck", "garbled", "absent"])
def test_broken_transmit_pair_run_fails(tmp_path, kind):
    path = tmp_path / "launch.dat"
    offsets = [None] * 3 + [190e-12] * 4
    if kind == "missing vector":
        write_pair(str(path), offsets, vectors=["v(ck)", "v(stf)"])
    elif kind == "short ck":
        write_pair(str(path), offsets, ck_edges=[1.15e-9 + k * 1e-9 for k in range(5)])
    elif kind == "garbled":
        write_pair(str(path), offsets)
        lines = path.read_text().splitlines()
        lines[500] = lines[500].replace("e-", "x-", 1)
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(BlockRunError):
        strobe.launch_figures(str(tmp_path), PROBES, VDD, T50, "launch", len(offsets), strobe.LAUNCH_FIRST)


# Parameter entries

def test_launch_values_carry_the_counts(tmp_path):
    write_pair(str(tmp_path / "launch.dat"), SETTLING)
    values = chain.launch_values(str(tmp_path), PROBES, VDD, T50, "launch", len(SETTLING), 6)
    assert values["strobe_edges"] == [5, 4]
    assert values["strobe_launch_s"] == pytest.approx(np.mean(SETTLING[7:]), abs=0.05e-12)
    assert chain.strobe_loss(values) == (1, 5)


def test_launch_values_without_a_kept_edge_have_no_offset(tmp_path):
    write_pair(str(tmp_path / "launch.dat"), [None] * 7)
    values = chain.launch_values(str(tmp_path), PROBES, VDD, T50, "launch", 7, strobe.LAUNCH_FIRST)
    assert values == {"strobe_edges": [4, 0]}
    assert chain.strobe_loss(values) == (4, 4)


@pytest.mark.parametrize("lost, name, expect", [
    (1, "launch", True),
    (0, "launch", False),
    (1, "launch_settle", False),
    (4, "launch", True),
])
def test_longer_launch_only_once_and_only_on_a_loss(lost, name, expect):
    assert chain.longer_launch_needed(lost, name) is expect


def test_settled_window_of_the_longer_run_keeps_a_settling_strobe(tmp_path):
    # Offsets of the island drawing's start at ss_cold: the fourth edge lies 5.6 ps from the settled
    # ones in the short run, and the longer run's window starts SETTLE_PERIODS later
    settling = [None, -20e-12, 159.7e-12, 179.7e-12, 184.5e-12, 185.3e-12, 185.0e-12]
    (tmp_path / "short").mkdir()
    _, counted, kept = measured(tmp_path / "short", settling)
    assert (counted, kept) == (4, 3)
    longer = settling + [185.1e-12, 185.0e-12, 185.2e-12, 185.0e-12]
    (tmp_path / "long").mkdir()
    launch, counted, kept = measured(tmp_path / "long", longer, first=strobe.LAUNCH_FIRST + strobe.SETTLE_PERIODS)
    assert (counted, kept) == (4, 4)
    assert launch == pytest.approx(185.075e-12, abs=0.05e-12)


def test_strobe_loss_known_answers():
    assert chain.strobe_loss({"strobe_edges": [4.0, 4.0]}) == (0, 4)
    assert chain.strobe_loss({"strobe_edges": [11, 8]}) == (3, 11)


@pytest.mark.parametrize("edges", [None, [4], [4, 4, 4], [4, 5], [4, 3.5], [0, 0], [float("nan"), 4], [True, 1],
                                   [4, -1], ["4", "4"]])
def test_strobe_loss_refuses_garbled_counts(edges):
    values = {} if edges is None else {"strobe_edges": edges}
    with pytest.raises(chain.ChainError):
        chain.strobe_loss(values)


def test_committed_parameters_keep_every_edge():
    for corner in ("tt", "ss_hot", "ss_cold", "ff_cold", "synthetic"):
        values = chain.read_params(os.path.join(ROOT, "tests", "cases", "model_%s.params" % corner))
        lost, counted = chain.strobe_loss(values)
        assert lost == 0 and counted >= 4, corner


# Carried into the model

@pytest.fixture(scope="module")
def top(tmp_path_factory):
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog and vvp must be on PATH"
    folder = tmp_path_factory.mktemp("model")
    binary = str(folder / "top.vvp")
    print("test_strobe_edges: compiling the model and its test top", flush=True)
    result = subprocess.run(["iverilog", "-g2012", "-o", binary, os.path.join(ROOT, "model", "jdq_byte_model.sv"),
                             os.path.join(ROOT, "tests", "cases", "model_top.sv")], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return binary


def run_model(binary, params, *args):
    print("test_strobe_edges: vvp %s %s" % (os.path.basename(str(params)), " ".join(args)), flush=True)
    result = subprocess.run(["vvp", "-n", binary, "+params=%s" % params, *args], capture_output=True, text=True,
                            cwd=os.path.dirname(binary))
    return result, result.stdout + result.stderr


def figures(result, text):
    assert result.returncode == 0 and not re.search(r"^(FATAL|ERROR)", text, re.M), text
    values = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    assert len(values) == 6, text
    return values


def carried(tmp_path, offsets, first, drop=()):
    # Measure the recorded run and write its entries over the synthetic corner
    write_pair(str(tmp_path / "launch.dat"), offsets)
    values = synthetic.typical()
    values.update(chain.launch_values(str(tmp_path), PROBES, VDD, T50, "launch", len(offsets), first))
    for key in drop:
        values.pop(key)
    return chain.write_params(str(tmp_path / "params.txt"), values, ["test input"])


def test_lost_edges_close_the_model_eye(top, tmp_path):
    params = carried(tmp_path, SETTLING, strobe.LAUNCH_FIRST + 3)
    result, text = run_model(top, params, "+words=80")
    values = figures(result, text)
    assert "the strobe lost 1 of 5 edges at the far end, so the eye is closed" in text
    assert values["eye_height_mv"] == 0.0 and values["eye_width_ui"] == 0.0
    assert values["margin_ui"] == -0.5

    # The slicers answer at random, so about half the bits are wrong at the best PRBS7 alignment
    received = [line for line in result.stdout.splitlines() if line.startswith("received:")][0].split()[1]
    assert len(received) >= 254 and set(received) == {"0", "1"}, received
    sent = "".join(str(bit) for bit in measure.prbs(7, 127, seed=0x7F)) * (len(received) // 127 + 2)
    errors = min(sum(a != b for a, b in zip(received, sent[shift:])) for shift in range(127))
    assert errors > 0.3 * len(received), received


def test_every_edge_kept_leaves_the_model_unchanged(top, tmp_path):
    # Every offset at the synthetic 260 ps gives the committed synthetic file's figures
    params = carried(tmp_path, [None] * 3 + [260e-12] * 4, strobe.LAUNCH_FIRST)
    assert chain.read_params(params)["strobe_launch_s"][0] == pytest.approx(260e-12, abs=1e-16)
    result, text = run_model(top, params)
    committed = figures(*run_model(top, os.path.join(ROOT, "tests", "cases", "model_synthetic.params")))
    assert figures(result, text) == committed
    assert "lost" not in text


def test_lost_strobe_without_timing_closes_the_eye(top, tmp_path):
    params = carried(tmp_path, [None] * 7, strobe.LAUNCH_FIRST, drop=("dly_s", "ckf_skew_s"))
    values = figures(*run_model(top, params))
    assert values["eye_width_ui"] == 0.0


def test_kept_strobe_without_timing_stops(top, tmp_path):
    params = carried(tmp_path, [None] * 3 + [260e-12] * 4, strobe.LAUNCH_FIRST, drop=("dly_s",))
    result, text = run_model(top, params)
    assert result.returncode != 0 and "key dly_s is missing" in text, text


def test_training_behind_a_lost_strobe_times_out_with_safe_codes(tmp_path):
    # The ss_hot corner with one window edge lost
    source = os.path.join(ROOT, "tests", "cases", "model_ss_hot.params")
    text = open(source).read()
    assert "strobe_edges 1 4\n" in text
    params = tmp_path / "lost.params"
    params.write_text(text.replace("strobe_edges 1 4\n", "strobe_edges 1 3\n"))
    print("test_strobe_edges: training on the model behind a lost strobe", flush=True)
    codes, values = chain.train({}, str(params), str(tmp_path))
    output = (tmp_path / "train_loopback_all" / "vvp.log").read_text()
    assert "status.train = 2" in output and "status.align = 2" in output
    assert (codes["tap"], codes["vsel"], codes["dly"]) == (0, 20, 32)
    assert values["eye_width_ui"] == 0.0 and values["eye_height_mv"] == 0.0
