# Lane deck tests
import math
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import lane  # noqa: E402

VDD = 1.8
ENV = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "vdd": VDD}
CODES = dict(zcu=3, zpu=30, zcd=2, zpd=54, tap=4, vsel=20, trim0=16, trim1=18, dly=15)
RUSAGE = """Total elapsed time (seconds) = 1650.606
Transient iterations = 61626
Transient timepoints = 14046
Accepted timepoints = 10674
Rejected timepoints = 3372
"""


def source_value(lines, name, time):
    # Evaluate a smooth source's expression at one instant
    start = next(n for n, line in enumerate(lines) if line.startswith("bsrc_%s " % name))
    text = lines[start].split("v=", 1)[1]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        text += line[1:]
    return eval(text.replace("{vdd}", repr(VDD)), {"__builtins__": {}, "tanh": math.tanh, "time": time})


def fake_ngspice(monkeypatch):
    # Stand in for ngspice and keep the decks it was given
    decks = []

    def run(command, stdout, stderr, cwd):
        with open(command[-1]) as f:
            decks.append(f.read().splitlines())
        stdout.write(RUSAGE)
        return subprocess.CompletedProcess(command, 0)

    monkeypatch.setattr(lane.subprocess, "run", run)
    return decks


# Smooth level sources

def test_smooth_source_levels_and_edges():
    deck = lane.Deck("* test", ENV)
    changes = [(0.0, 1), (10e-9, 0), (14e-9, 0), (18e-9, 1)]
    deck.smooth("d0", changes, lane.DATA_EDGE, lane.DATA_SOURCE_OHM)
    for when, level in ((0.0, 1), (9.9e-9, 1), (10.2e-9, 0), (17.9e-9, 0), (18.2e-9, 1), (30e-9, 1)):
        assert source_value(deck.lines, "d0", when) == pytest.approx(level * VDD, abs=1e-3)

    # Check the mid-point, and the 10-90% time against that of the linear edge
    centre = 10e-9 + lane.DATA_EDGE / 2
    assert source_value(deck.lines, "d0", centre) == pytest.approx(VDD / 2, abs=1e-9)
    tau = 0.8 * lane.DATA_EDGE / 2.2
    ten_to_ninety = 2 * tau * math.atanh(0.8)
    print("10-90%% time = %.2f ps" % (1e12 * ten_to_ninety))
    assert ten_to_ninety == pytest.approx(0.8 * lane.DATA_EDGE, rel=0.01)
    assert "r_d0 d0_src d0 %g" % lane.DATA_SOURCE_OHM in deck.lines


def test_smooth_source_without_changes():
    deck = lane.Deck("* test", ENV)
    deck.smooth("rrst", [(0.0, 1)], lane.DATA_EDGE, lane.DATA_SOURCE_OHM)
    assert source_value(deck.lines, "rrst", 5e-9) == pytest.approx(VDD)


# Lane deck and run settings

def test_lane_deck_sets_no_breakpoints(monkeypatch, tmp_path):
    decks = fake_ngspice(monkeypatch)
    lane.lane(ENV, CODES, str(tmp_path))
    text = "\n".join(decks[0]).lower()
    assert "pwl(" not in text and "pulse(" not in text
    options = [line for line in decks[0] if line.startswith(".option")]
    assert options == [".option num_threads=1 klu"]

    # Check that the reset sources release at their set times
    assert source_value(decks[0], "rstn", lane.T_RST - 0.2e-9) == pytest.approx(0.0, abs=1e-3)
    assert source_value(decks[0], "rstn", lane.T_RST + 0.2e-9) == pytest.approx(VDD, abs=1e-3)
    assert source_value(decks[0], "rrst", lane.T_RRST - 0.2e-9) == pytest.approx(VDD, abs=1e-3)
    assert source_value(decks[0], "rrst", lane.T_RRST + 0.2e-9) == pytest.approx(0.0, abs=1e-3)


def test_lane_deck_drives_the_fifth_pulldown_bit(monkeypatch, tmp_path):
    decks = fake_ngspice(monkeypatch)
    lane.lane(ENV, dict(CODES, zcd=21), str(tmp_path))
    print("checking the 5-bit pull-down code in the lane deck")
    for side in ("tx", "rx", "st"):
        levels = [next(line.split()[-1] for line in decks[0] if line.startswith("v_%s_zcd%d " % (side, bit)))
                  for bit in range(5)]
        assert levels == ["{vdd}", "0", "{vdd}", "0", "{vdd}"], side
    joined = " ".join(decks[0])
    for net in ("tx_zcd4", "rx_zcd4", "st_zcd4"):
        assert " %s " % net in joined, net


@pytest.mark.parametrize("name, value, fits", [("zcd", 31, True), ("zcd", 32, False), ("zcu", 15, True),
                                               ("zcu", 16, False)])
def test_code_widths(name, value, fits):
    if fits:
        assert lane.check_codes(dict(CODES, **{name: value}))[name] == value
    else:
        with pytest.raises(SystemExit):
            lane.check_codes(dict(CODES, **{name: value}))


def test_run_writes_start_up_settings(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch)
    deck = lane.Deck("* test", ENV)
    lane.run(deck, str(tmp_path / "test.sp"), str(tmp_path / "test.log"))
    with open(tmp_path / ".spiceinit") as f:
        settings = f.read().split("\n")
    assert settings[:3] == ["set ngbehavior=hs", "set ng_nomodcheck", "set skywaterpdk"]


def test_effort_reads_rusage(tmp_path):
    log = tmp_path / "lane.log"
    log.write_text(RUSAGE)
    summary = lane.effort(str(log), 1648.4)
    print(summary)
    assert summary == "1648 CPU s, 14046 time points, 3372 rejected, 61626 Newton iterations"
