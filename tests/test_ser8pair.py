# ser8 pair phase and reset margin tests
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import ser8pair  # noqa: E402

PERIOD = 1e-9
WORD = 4e-9


def square(period, start, stop, step=1e-12, high=1.8):
    # Build a clock with 20 ps edges, rising at start + k * period
    time = np.arange(0.0, stop, step)
    phase = ((time - start) % period) / period
    wave = np.where(phase < 0.5, high, 0.0)
    wave[time < start] = 0.0
    kernel = np.ones(20) / 20
    return time, np.convolve(wave, kernel, mode="same")


def test_pair_in_phase_reports_skew():
    near = 5.1e-9 + WORD * np.arange(3)
    far = near + 37e-12
    first, far_first, skew = ser8pair.pair_phase(near, far, 3.0e-9)
    print("skew_ps = %.1f" % (skew * 1e12))
    assert first == pytest.approx(5.1e-9)
    assert far_first == pytest.approx(5.137e-9)
    assert skew == pytest.approx(37e-12)


def test_pair_skew_sign_both_orders():
    near = 5.1e-9 + WORD * np.arange(3)
    late = near + 60e-12
    assert ser8pair.pair_phase(near, late, 3e-9)[2] == pytest.approx(60e-12)
    assert ser8pair.pair_phase(late, near, 3e-9)[2] == pytest.approx(-60e-12)


@pytest.mark.parametrize("slip", [PERIOD, -PERIOD, 2 * PERIOD])
def test_pair_one_period_apart_fails(slip):
    near = 6.1e-9 + WORD * np.arange(3)
    with pytest.raises(ValueError):
        ser8pair.pair_phase(near, near + slip, 3e-9)
    with pytest.raises(ValueError):
        ser8pair.pair_phase(near + slip, near, 3e-9)


def test_pair_ignores_edges_before_release():
    near = np.concatenate([[2.5e-9], 6.1e-9 + WORD * np.arange(2)])
    far = 6.12e-9 + WORD * np.arange(2)
    assert ser8pair.pair_phase(near, far, 3e-9)[0] == pytest.approx(6.1e-9)


@pytest.mark.parametrize("near, far", [
    ([], [5e-9, 9e-9]),
    ([5e-9], [5e-9, 9e-9]),
    ([5e-9, 7e-9], [5e-9, 7e-9]),
])
def test_pair_missing_or_wrong_period_fails(near, far):
    with pytest.raises(ValueError):
        ser8pair.pair_phase(near, far, 3e-9)


def test_reset_margins_known_answer():
    time, ck = square(PERIOD, 1e-9, 8e-9)
    rst = np.where(time < 4.2e-9, 1.8, 0.0)
    setup, hold, release = ser8pair.reset_margins(time, ck, rst, 1.8)
    print("setup_ps = %.1f" % (setup * 1e12))
    print("hold_ps = %.1f" % (hold * 1e12))
    # ck falls at 1.5 ns + k ns, so the release at 4.2 ns is 300 ps before and 700 ps after
    assert setup == pytest.approx(300e-12, abs=3e-12)
    assert hold == pytest.approx(700e-12, abs=3e-12)
    assert release == pytest.approx(4.2e-9, abs=2e-12)


def test_reset_margins_swap_with_release():
    time, ck = square(PERIOD, 1e-9, 8e-9)
    late = np.where(time < 4.4e-9, 1.8, 0.0)
    early = np.where(time < 4.1e-9, 1.8, 0.0)
    assert ser8pair.reset_margins(time, ck, late, 1.8)[0] < ser8pair.reset_margins(time, ck, early, 1.8)[0]
    assert ser8pair.reset_margins(time, ck, late, 1.8)[1] > ser8pair.reset_margins(time, ck, early, 1.8)[1]


def test_reset_margins_without_release_fails():
    time, ck = square(PERIOD, 1e-9, 8e-9)
    with pytest.raises(ValueError):
        ser8pair.reset_margins(time, ck, np.full_like(time, 1.8), 1.8)
    with pytest.raises(ValueError):
        ser8pair.reset_margins(time, ck, np.where((time > 3e-9) & (time < 5e-9), 0.0, 1.8), 1.8)
