# Replica settling bench
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import zqsettle  # noqa: E402


def exponential(step, tau, change=1e-6, end=7e-6, dt=2e-9, start=0.2):
    times = [k * dt for k in range(int(end / dt) + 1)]
    values = [start if t < change else start + step * (1 - math.exp(-(t - change) / tau)) for t in times]
    return times, values


def kick(peak, tau, change=1e-6, end=7e-6, dt=2e-9, level=0.3):
    times = [k * dt for k in range(int(end / dt) + 1)]
    values = [level if t <= change + 1e-12 else level + peak * math.exp(-(t - change) / tau) for t in times]
    return times, values


@pytest.mark.parametrize("step", [0.12, -0.12])
def test_response_of_a_known_step(step):
    times, values = exponential(step, 200e-9)
    found, peak, residual, tau = zqsettle.response(times, values, 1e-6, 6.99e-6, 400e-9)
    assert found == pytest.approx(step, rel=1e-3)
    assert peak == pytest.approx(abs(step), rel=1e-2)
    assert tau == pytest.approx(200e-9, rel=0.03)
    assert residual == pytest.approx(-step * math.exp(-2), rel=0.02)


def test_response_tells_a_slow_line_from_a_fast_one():
    fast = zqsettle.response(*exponential(0.1, 100e-9), 1e-6, 6.99e-6, 500e-9)
    slow = zqsettle.response(*exponential(0.1, 200e-9), 1e-6, 6.99e-6, 500e-9)
    assert slow[3] == pytest.approx(2 * fast[3], rel=0.05)
    assert abs(slow[2]) > 5 * abs(fast[2])


@pytest.mark.parametrize("peak", [0.18, -0.18])
def test_response_of_a_kick_that_returns(peak):
    times, values = kick(peak, 240e-9)
    step, found, residual, tau = zqsettle.response(times, values, 1e-6, 6.99e-6, 1.28e-6)
    assert step == pytest.approx(0, abs=1e-6)
    assert found == pytest.approx(abs(peak), rel=1e-2)
    assert tau == pytest.approx(240e-9, rel=0.03)
    assert residual == pytest.approx(peak * math.exp(-1.28e-6 / 240e-9), rel=0.05)


def test_response_of_a_line_that_never_moves_fails():
    times = [k * 2e-9 for k in range(4000)]
    with pytest.raises(zqsettle.SettleError):
        zqsettle.response(times, [0.3] * len(times), 1e-6, 6e-6, 1e-6)


def test_sample_outside_the_wave_fails():
    times, values = exponential(0.1, 100e-9)
    with pytest.raises(zqsettle.SettleError):
        zqsettle.sample(times, values, 1.0)


def test_half_fine_step_of_each_line():
    assert zqsettle.half_fine_step(1.8, "vctlp") == pytest.approx(0.5 * 1.8 * 0.28 / 63)
    assert zqsettle.half_fine_step(1.8, "vctln") == pytest.approx(0.5 * 1.8 * 0.25 / 63)


def test_settle_cycles_read_once_from_the_logic(tmp_path):
    path = tmp_path / "ctrl.sv"
    path.write_text("module m #(\n    parameter int ZQ_SETTLE   = 160,\n) ();\nendmodule\n")
    assert zqsettle.settle_cycles(str(path)) == 160
    assert zqsettle.settle_cycles() > 0


@pytest.mark.parametrize("text", ["module m;\nendmodule\n",
                                  "parameter int ZQ_SETTLE = 1,\nparameter int ZQ_SETTLE = 2,\n"])
def test_settle_cycles_missing_or_twice_fails(tmp_path, text):
    path = tmp_path / "ctrl.sv"
    path.write_text(text)
    with pytest.raises(zqsettle.SettleError):
        zqsettle.settle_cycles(str(path))
    with pytest.raises(zqsettle.SettleError):
        zqsettle.settle_cycles(str(tmp_path / "missing.sv"))


def test_sources_change_each_code_at_its_event():
    vdd = 1.8
    source = zqsettle.pwl("zpu", 4, vdd)
    points = [float(x) for x in source[4:-1].split()]
    pairs = list(zip(points[::2], points[1::2]))
    start = zqsettle.START
    # zpu 24 has bit 4 high, and 40 has it low, at the first event
    assert pairs[0][1] == vdd
    assert [v for t, v in pairs if t > start + 1e-9][0] == 0
    times = [t for t, _ in pairs]
    assert times == sorted(times)


def test_garbled_wave_file_fails(tmp_path):
    path = tmp_path / "wave.dat"
    path.write_text("0 0.3 0 1.4\n1e-9 x 1e-9 1.4\n")
    with pytest.raises(zqsettle.SettleError):
        zqsettle.read_waves(str(path))
    with pytest.raises(zqsettle.SettleError):
        zqsettle.read_waves(str(tmp_path / "none.dat"))
