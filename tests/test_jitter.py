# Jitter measurement tests
import importlib.util
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "cells", "txout.spice")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import jitter  # noqa: E402
import measure  # noqa: E402
import txdj  # noqa: E402

UI = 500e-12
EDGE = 100e-12
LAUNCH = 2e-9
LAG = 3.3e-9
SETTLE = LAUNCH + LAG + 20 * UI
PATTERN = measure.prbs(7, 300, seed=0x7F)


def report(name, value):
    print("%s = %.6g" % (name, value))


def pad(bits, shift=None, lag=LAG, low=0.0, high=0.9, edge=EDGE):
    # Build linear edges centred on each crossing, moved by shift(n, rising) seconds
    points = [(0.0, high if bits[0] else low)]
    for n in range(1, len(bits)):
        if bits[n] == bits[n - 1]:
            continue
        rising = bits[n] == 1
        centre = LAUNCH + lag + n * UI + (shift(n, rising) if shift else 0.0)
        points += [(centre - edge / 2, low if rising else high), (centre + edge / 2, high if rising else low)]
    points.append((LAUNCH + lag + (len(bits) + 2) * UI, points[-1][1]))
    time, wave = (np.array(column) for column in zip(*points))
    return time, wave


def measured(time, wave, bits=PATTERN, **extra):
    return jitter.transmit_jitter(time, wave, 0.45, UI, bits, LAUNCH, SETTLE, **extra)


# transmit_jitter

def test_clean_nrz_has_no_jitter():
    result = measured(*pad(PATTERN))
    report("dj_ps", result["dj_s"] * 1e12)
    assert result["dj_s"] == pytest.approx(0, abs=1e-15)
    assert result["even_ui_s"] == pytest.approx(UI, abs=1e-15)
    assert result["odd_ui_s"] == pytest.approx(UI, abs=1e-15)
    assert result["rise_offset_s"] == pytest.approx(0, abs=1e-15)
    assert result["fall_offset_s"] == pytest.approx(0, abs=1e-15)
    assert result["lag_s"] == pytest.approx(LAG, abs=1e-15)
    assert result["bits"] >= 127


@pytest.mark.parametrize("duty", [10e-12, -10e-12])
def test_duty_error_splits_even_and_odd(duty):
    # Even bits are longer by duty and odd bits shorter, so every odd bit starts duty late
    result = measured(*pad(PATTERN, lambda n, rising: duty if n % 2 else 0.0))
    report("even_minus_odd_ps", (result["even_ui_s"] - result["odd_ui_s"]) * 1e12)
    assert result["even_ui_s"] == pytest.approx(UI + duty, abs=1e-14)
    assert result["odd_ui_s"] == pytest.approx(UI - duty, abs=1e-14)
    assert result["dj_s"] == pytest.approx(abs(duty), abs=1e-15)
    assert result["rise_offset_s"] - result["fall_offset_s"] == pytest.approx(0, abs=1e-14)


@pytest.mark.parametrize("delay", [12e-12, -12e-12])
def test_rise_only_delay_gives_skew_of_its_sign(delay):
    result = measured(*pad(PATTERN, lambda n, rising: delay if rising else 0.0))
    skew = result["rise_offset_s"] - result["fall_offset_s"]
    report("skew_ps", skew * 1e12)
    assert skew == pytest.approx(delay, abs=1e-14)
    assert result["dj_s"] == pytest.approx(abs(delay), abs=1e-15)
    assert result["even_ui_s"] == pytest.approx(UI, abs=1e-14)
    assert (result["rise_offset_s"] > result["fall_offset_s"]) == (delay > 0)


def test_fall_only_delay_is_negative_skew():
    result = measured(*pad(PATTERN, lambda n, rising: 0.0 if rising else 8e-12))
    assert result["rise_offset_s"] - result["fall_offset_s"] == pytest.approx(-8e-12, abs=1e-14)
    assert result["fall_offset_s"] > 0 > result["rise_offset_s"]


def test_duty_and_skew_together_are_kept_apart():
    result = measured(*pad(PATTERN, lambda n, rising: (6e-12 if n % 2 else 0.0) + (4e-12 if rising else 0.0)))
    assert result["even_ui_s"] - result["odd_ui_s"] == pytest.approx(12e-12, abs=1e-14)
    assert result["rise_offset_s"] - result["fall_offset_s"] == pytest.approx(4e-12, abs=1e-14)


def transition_after(n):
    return next(k for k in range(n, len(PATTERN)) if PATTERN[k] != PATTERN[k - 1])


@pytest.mark.parametrize("early, late", [(60, 200), (200, 60)])
def test_spread_takes_both_extremes_in_either_order(early, late):
    # Move one crossing 7 ps early near the first mark and one 5 ps late near the second
    marks = {transition_after(early): -7e-12, transition_after(late): 5e-12}
    result = measured(*pad(PATTERN, lambda n, rising: marks.get(n, 0.0)))
    report("dj_ps", result["dj_s"] * 1e12)
    assert result["dj_s"] == pytest.approx(12e-12, abs=1e-15)


def test_lag_picks_the_right_repeat_of_prbs7():
    # PRBS7 repeats every 127 bits, an odd count, so a wrong repeat swaps even and odd
    lag = 20 * UI + 0.3e-9
    result = measured(*pad(PATTERN, lambda n, rising: 5e-12 if n % 2 else 0.0, lag=lag))
    assert result["lag_s"] == pytest.approx(lag, abs=5e-12)
    assert result["even_ui_s"] == pytest.approx(UI + 5e-12, abs=1e-14)


def test_missing_edge_fails():
    time, wave = pad(PATTERN)
    # Flatten one transition after settling
    bits = list(PATTERN)
    n = next(n for n in range(150, 300) if bits[n] != bits[n - 1])
    centre = LAUNCH + LAG + n * UI
    inside = (time > centre - UI) & (time < centre + UI)
    wave = wave.copy()
    wave[inside] = wave[np.flatnonzero(inside)[0] - 1]
    with pytest.raises(ValueError):
        measured(time, wave)


def test_glitch_fails():
    time, wave = pad(PATTERN)
    # Add a pulse across the threshold inside a long run
    bits = list(PATTERN)
    n = next(n for n in range(150, 290) if bits[n] == bits[n + 1] == bits[n + 2])
    at = LAUNCH + LAG + (n + 1.5) * UI
    level = wave[np.searchsorted(time, at) - 1]
    extra = [(at, level), (at + 20e-12, 0.9 - level), (at + 40e-12, level)]
    merged = sorted(list(zip(time, wave)) + extra)
    time, wave = (np.array(column) for column in zip(*merged))
    with pytest.raises(ValueError):
        measured(time, wave)


def test_wrong_pattern_fails():
    with pytest.raises(ValueError):
        measured(*pad(PATTERN), bits=measure.prbs(7, 300, seed=0x55)[:40] + [1, 0] * 130)


def test_too_short_run_fails():
    with pytest.raises(ValueError):
        measured(*pad(PATTERN[:120]), bits=PATTERN)


@pytest.mark.parametrize("change", ["nan", "reversed", "text", "short_wave", "no_bits", "bits_two"])
def test_garbled_input_fails(change):
    time, wave = pad(PATTERN)
    bits = PATTERN
    if change == "nan":
        wave = wave.copy()
        wave[len(wave) // 2] = float("nan")
    elif change == "reversed":
        time = time[::-1]
    elif change == "text":
        wave = "0.0 0.9"
    elif change == "short_wave":
        wave = wave[:-1]
    elif change == "no_bits":
        bits = None
    elif change == "bits_two":
        bits = [2] + list(PATTERN[1:])
    with pytest.raises(ValueError):
        jitter.transmit_jitter(time, wave, 0.45, UI, bits, LAUNCH, SETTLE)


def test_no_crossings_fails():
    time = np.linspace(0, 100e-9, 1000)
    with pytest.raises(ValueError):
        jitter.transmit_jitter(time, np.full(time.size, 0.2), 0.45, UI, PATTERN, LAUNCH, SETTLE)


# time_constant

def node(tau_rise, tau_fall, edges=6, period=1e-9, step=0.1e-12):
    # Charge and discharge an RC node, each half period long
    time = np.arange(0, edges * period, step)
    wave = np.empty(time.size)
    level = 0.0
    for k in range(edges):
        rising = k % 2 == 0
        part = (time >= k * period) & (time < (k + 1) * period)
        since = time[part] - k * period
        target = 1.8 if rising else 0.0
        tau = tau_rise if rising else tau_fall
        wave[part] = target + (level - target) * np.exp(-since / tau)
        level = wave[part][-1]
    return time, wave


@pytest.mark.parametrize("tau_rise, tau_fall", [(60e-12, 25e-12), (25e-12, 60e-12)])
def test_time_constant_takes_the_slower_direction(tau_rise, tau_fall):
    result = jitter.time_constant(*node(tau_rise, tau_fall), 0.0, 1.8, 0.0)
    report("tau_ps", result["tau_s"] * 1e12)
    assert result["tau_s"] == pytest.approx(60e-12, rel=0.01)
    assert result["rise_tau_s"] == pytest.approx(tau_rise, rel=0.01)
    assert result["fall_tau_s"] == pytest.approx(tau_fall, rel=0.01)


def test_time_constant_ignores_a_partial_swing():
    time, wave = node(40e-12, 40e-12)
    bump = (time > 5.3e-9) & (time < 5.32e-9)
    wave = wave.copy()
    wave[bump] = 0.8
    result = jitter.time_constant(time, wave, 0.0, 1.8, 0.0)
    assert result["tau_s"] == pytest.approx(40e-12, rel=0.01)


@pytest.mark.parametrize("case", ["flat", "rise_only", "low_above_high", "nan"])
def test_time_constant_rejects(case):
    time, wave = node(40e-12, 40e-12)
    low, high = 0.0, 1.8
    if case == "flat":
        wave = np.zeros(time.size)
    elif case == "rise_only":
        keep = time < 1e-9
        time, wave = time[keep], wave[keep]
    elif case == "low_above_high":
        low, high = 1.8, 0.0
    elif case == "nan":
        wave = wave.copy()
        wave[10] = math.nan
    with pytest.raises(ValueError):
        jitter.time_constant(time, wave, low, high, 0.0)


# Retimer and mux timing

PERIOD = 1e-9
GATE = 60e-12
STEP = 1e-12
STREAM = [0, 1, 1, 0, 1, 0, 0, 0, 1, 1, 0, 1, 0, 1, 1, 0, 0, 1, 0, 0]


def levels(changes, first, stop, edge=40e-12):
    # Sample linear edges centred on each change onto a 1 ps grid
    points = [(0.0, first)]
    for when, level in changes:
        points += [(when - edge / 2, points[-1][1]), (when + edge / 2, level)]
    points.append((stop, points[-1][1]))
    time = np.arange(0, stop, STEP)
    where, value = (np.array(column) for column in zip(*points))
    return time, 1.8 * np.interp(time, where, value)


def clock(delay=0.0, inverted=False, periods=len(STREAM) + 2):
    changes = []
    for k in range(1, periods):
        changes += [(k * PERIOD + delay, 1), (k * PERIOD + PERIOD / 2 + delay, 0)]
    if inverted:
        changes = [(when, 1 - level) for when, level in changes]
    return levels(changes, int(inverted), (periods + 1) * PERIOD)[1]


def stream(start, rise, fall, bits=STREAM):
    # Change in period k at k * PERIOD + start plus the delay of the direction
    changes = [(k * PERIOD + start + (rise if bits[k] else fall), bits[k])
               for k in range(1, len(bits)) if bits[k] != bits[k - 1]]
    return levels(changes, bits[0], (len(STREAM) + 3) * PERIOD)[1]


def retimed(rise, fall, start):
    time = np.arange(0, (len(STREAM) + 3) * PERIOD, STEP)
    return dict(time=time, ck=clock(), ck_g=clock(GATE), ckb_g=clock(GATE, inverted=True),
                output=stream(start, rise, fall))


def cut(waves, size):
    return {name: wave[:size] for name, wave in waves.items()}


@pytest.mark.parametrize("rise, fall", [(300e-12, 250e-12), (250e-12, 300e-12)])
def test_latch_delay_counts_from_the_launch_half_a_period_before_opening(rise, fall):
    # The latch opens at ck_g falling, GATE after the falling ck half a period after launch
    waves = retimed(rise, fall, PERIOD / 2 + GATE)
    result = jitter.latch_delay(waves["time"], waves["output"], waves["ck_g"], waves["ck"], 0.9, 0.0)
    report("latch_delay_ps", result["worst_s"] * 1e12)
    assert result["worst_s"] == pytest.approx(PERIOD / 2 + GATE + 300e-12, abs=1e-14)
    assert result["rise_s"] == pytest.approx(PERIOD / 2 + GATE + rise, abs=1e-14)
    assert result["fall_s"] == pytest.approx(PERIOD / 2 + GATE + fall, abs=1e-14)
    assert result["edges"] == sum(a != b for a, b in zip(STREAM, STREAM[1:]))


def test_latch_delay_of_a_late_output_still_takes_its_own_launch():
    # An output crossing after ck_g rises again still belongs to the opening before it
    waves = retimed(560e-12, 520e-12, PERIOD / 2 + GATE)
    result = jitter.latch_delay(waves["time"], waves["output"], waves["ck_g"], waves["ck"], 0.9, 0.0)
    assert result["worst_s"] == pytest.approx(PERIOD / 2 + GATE + 560e-12, abs=1e-14)


@pytest.mark.parametrize("rise, fall", [(180e-12, 220e-12), (220e-12, 180e-12)])
def test_flop_delay_counts_from_the_rising_clock(rise, fall):
    waves = retimed(rise, fall, GATE)
    result = jitter.flop_delay(waves["time"], waves["output"], waves["ck_g"], 0.9, 0.0)
    report("flop_cq_ps", result["worst_s"] * 1e12)
    assert result["worst_s"] == pytest.approx(220e-12, abs=1e-14)
    assert result["rise_s"] == pytest.approx(rise, abs=1e-14)
    assert result["fall_s"] == pytest.approx(fall, abs=1e-14)


@pytest.mark.parametrize("rise, fall", [(300e-12, 250e-12), (250e-12, 300e-12)])
def test_lead_of_a_stream_selected_while_the_clock_is_high(rise, fall):
    # Opened at ck_g falling and selected half a period later at ck_g rising
    waves = retimed(rise, fall, PERIOD / 2 + GATE)
    result = jitter.data_lead(waves["time"], waves["output"], waves["ck_g"], waves["ckb_g"], 0.9, 0.0)
    report("lead_ps", result["worst_s"] * 1e12)
    assert result["worst_s"] == pytest.approx(PERIOD / 2 - 300e-12, abs=1e-14)
    assert result["rise_s"] == pytest.approx(PERIOD / 2 - rise, abs=1e-14)
    assert result["fall_s"] == pytest.approx(PERIOD / 2 - fall, abs=1e-14)


@pytest.mark.parametrize("rise, fall", [(180e-12, 220e-12), (220e-12, 180e-12)])
def test_lead_of_a_stream_selected_while_the_clock_is_low(rise, fall):
    waves = retimed(rise, fall, GATE)
    result = jitter.data_lead(waves["time"], waves["output"], waves["ck_g"], waves["ckb_g"], 0.9, 0.0,
                              high=False)
    assert result["worst_s"] == pytest.approx(PERIOD / 2 - 220e-12, abs=1e-14)
    assert result["rise_s"] == pytest.approx(PERIOD / 2 - rise, abs=1e-14)


@pytest.mark.parametrize("high", [True, False])
def test_lead_takes_the_earlier_of_the_two_clocks(high):
    # ckb_g switching 15 ps early shortens the lead by 15 ps in either half
    waves = retimed(200e-12, 200e-12, (PERIOD / 2 if high else 0.0) + GATE)
    early = clock(GATE - 15e-12, inverted=True)
    result = jitter.data_lead(waves["time"], waves["output"], waves["ck_g"], early, 0.9, 0.0, high=high)
    assert result["worst_s"] == pytest.approx(PERIOD / 2 - 215e-12, abs=1e-14)


def test_lead_is_negative_for_a_crossing_after_its_select_edge():
    waves = retimed(620e-12, 540e-12, PERIOD / 2 + GATE)
    result = jitter.data_lead(waves["time"], waves["output"], waves["ck_g"], waves["ckb_g"], 0.9, 0.0)
    assert result["worst_s"] == pytest.approx(-120e-12, abs=1e-14)
    assert result["fall_s"] == pytest.approx(-40e-12, abs=1e-14)


def test_lead_refuses_clocks_that_are_not_complementary():
    waves = retimed(300e-12, 300e-12, PERIOD / 2 + GATE)
    with pytest.raises(ValueError):
        jitter.data_lead(waves["time"], waves["output"], waves["ck_g"], waves["ck_g"], 0.9, 0.0)


def garble(waves, change):
    waves = dict(waves)
    if change == "empty":
        waves["output"] = np.array([])
    elif change == "nan":
        waves["output"] = waves["output"].copy()
        waves["output"][len(waves["output"]) // 2] = math.nan
    elif change == "short_output":
        waves["output"] = waves["output"][:-1]
    elif change == "short_clock":
        waves["ck_g"] = waves["ck_g"][:-1]
    elif change == "flat_clock":
        waves["ck_g"] = np.zeros(waves["time"].size)
    elif change == "too_few_edges":
        waves = cut(waves, int(4.5 * PERIOD / STEP))
    elif change == "glitch":
        # Toggle the output twice inside one period
        waves["output"] = waves["output"].copy()
        span = (waves["time"] > 6.9e-9) & (waves["time"] < 6.95e-9)
        waves["output"][span] = 1.8 - waves["output"][span]
    return waves


CHANGES = ["empty", "nan", "short_output", "short_clock", "flat_clock", "too_few_edges", "glitch"]


@pytest.mark.parametrize("change", CHANGES)
def test_latch_delay_rejects(change):
    waves = garble(retimed(300e-12, 250e-12, PERIOD / 2 + GATE), change)
    with pytest.raises(ValueError):
        jitter.latch_delay(waves["time"], waves["output"], waves["ck_g"], waves["ck"], 0.9, 0.0)


@pytest.mark.parametrize("change", CHANGES)
def test_flop_delay_rejects(change):
    waves = garble(retimed(180e-12, 220e-12, GATE), change)
    with pytest.raises(ValueError):
        jitter.flop_delay(waves["time"], waves["output"], waves["ck_g"], 0.9, 0.0)


@pytest.mark.parametrize("change", CHANGES)
def test_data_lead_rejects(change):
    waves = garble(retimed(300e-12, 250e-12, PERIOD / 2 + GATE), change)
    with pytest.raises(ValueError):
        jitter.data_lead(waves["time"], waves["output"], waves["ck_g"], waves["ckb_g"], 0.9, 0.0)


def test_latch_delay_needs_a_launch_before_each_opening():
    waves = retimed(300e-12, 250e-12, PERIOD / 2 + GATE)
    late = clock(3 * PERIOD)
    with pytest.raises(ValueError):
        jitter.latch_delay(waves["time"], waves["output"], waves["ck_g"], late, 0.9, 0.0)


# Retimer setup and hold

RISE = 150e-12
FALL = 130e-12
AFTER_START = 2e-9


def launched(rise=RISE, fall=FALL, moved=None, bits=STREAM):
    # Change in period k at k * PERIOD plus the delay of the direction, or at moved[k]
    moved = moved or {}
    changes = [(k * PERIOD + moved.get(k, rise if bits[k] else fall), bits[k])
               for k in range(1, len(bits)) if bits[k] != bits[k - 1]]
    return levels(changes, bits[0], (len(STREAM) + 3) * PERIOD)[1]


def window(data, ck_g=None, time=None, t_start=AFTER_START):
    waves = retimed(RISE, FALL, 0.0)
    time = waves["time"] if time is None else time
    ck_g = waves["ck_g"] if ck_g is None else ck_g
    return jitter.retimer_window(time, data, ck_g, 0.9, t_start)


def planted(tmp_path, old, new):
    # Import a copy of jitter.py with one line changed
    source = open(os.path.join(ROOT, "benches", "jitter.py")).read()
    assert source.count(old) == 1
    path = tmp_path / "jitter_planted.py"
    path.write_text(source.replace(old, new))
    spec = importlib.util.spec_from_file_location("jitter_planted", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_window_of_a_stream_launched_before_the_gated_clock():
    # Launched at ck rising and closed GATE later on ck_g rising
    result = window(launched())
    report("setup_ps", result["setup_s"] * 1e12)
    report("hold_ps", result["hold_s"] * 1e12)
    assert result["hold_s"] == pytest.approx(FALL - GATE, abs=1e-14)
    assert result["hold_rise_s"] == pytest.approx(RISE - GATE, abs=1e-14)
    assert result["hold_fall_s"] == pytest.approx(FALL - GATE, abs=1e-14)
    assert result["setup_s"] == pytest.approx(PERIOD + GATE - RISE, abs=1e-14)
    assert result["setup_rise_s"] == pytest.approx(PERIOD + GATE - RISE, abs=1e-14)
    assert result["setup_fall_s"] == pytest.approx(PERIOD + GATE - FALL, abs=1e-14)
    assert result["edges"] == sum(a != b for k, (a, b) in enumerate(zip(STREAM, STREAM[1:]), 1)
                                  if k * PERIOD > AFTER_START)


def test_window_on_the_falling_edge_gives_another_answer():
    # ckb_g rises where ck_g falls, half a period after the closing edge
    waves = retimed(RISE, FALL, 0.0)
    result = window(launched(), ck_g=waves["ckb_g"])
    assert result["hold_s"] == pytest.approx(PERIOD / 2 + FALL - GATE, abs=1e-14)
    assert result["setup_s"] == pytest.approx(PERIOD / 2 + GATE - RISE, abs=1e-14)
    assert result["hold_s"] != pytest.approx(FALL - GATE, abs=10e-12)


def test_a_swapped_closing_edge_is_caught(tmp_path):
    # Take the falling clock edge in a copy and check that the known answer no longer holds
    module = planted(tmp_path, "closing = _clock(time, clock, threshold, True)",
                     "closing = _clock(time, clock, threshold, False)")
    waves = retimed(RISE, FALL, 0.0)
    result = module.retimer_window(waves["time"], launched(), waves["ck_g"], 0.9, AFTER_START)
    report("swapped_hold_ps", result["hold_s"] * 1e12)
    assert result["hold_s"] != pytest.approx(FALL - GATE, abs=10e-12)
    assert result["setup_s"] != pytest.approx(PERIOD + GATE - RISE, abs=10e-12)


def test_a_swapped_setup_and_hold_is_caught(tmp_path):
    module = planted(tmp_path, "setup = _summary(closing[after] - times, directions, np.min)",
                     "setup = _summary(times - closing[before], directions, np.min)")
    waves = retimed(RISE, FALL, 0.0)
    result = module.retimer_window(waves["time"], launched(), waves["ck_g"], 0.9, AFTER_START)
    assert result["setup_s"] != pytest.approx(PERIOD + GATE - RISE, abs=10e-12)


def test_twice_the_timing_gives_twice_the_window():
    waves = retimed(RISE, FALL, 0.0)
    result = window(launched(), time=2 * waves["time"], t_start=2 * AFTER_START)
    assert result["hold_s"] == pytest.approx(2 * (FALL - GATE), abs=1e-14)
    assert result["setup_s"] == pytest.approx(2 * (PERIOD + GATE - RISE), abs=1e-14)
    assert result["hold_s"] != pytest.approx(FALL - GATE, abs=10e-12)


@pytest.mark.parametrize("first, second", [(100e-12, 115e-12), (115e-12, 100e-12)])
def test_hold_takes_the_earliest_change_in_either_order(first, second):
    # Move the rising change of period 4 and the one of period 13 early
    result = window(launched(moved={4: first, 13: second}))
    report("hold_ps", result["hold_s"] * 1e12)
    assert result["hold_s"] == pytest.approx(100e-12 - GATE, abs=1e-14)
    assert result["hold_rise_s"] == pytest.approx(100e-12 - GATE, abs=1e-14)
    assert result["hold_fall_s"] == pytest.approx(FALL - GATE, abs=1e-14)


@pytest.mark.parametrize("first, second", [(1010e-12, 990e-12), (990e-12, 1010e-12)])
def test_setup_takes_the_latest_change_in_either_order(first, second):
    # Move the falling change of period 5 and the one of period 12 late, both still before the next edge
    result = window(launched(moved={5: first, 12: second}))
    report("setup_ps", result["setup_s"] * 1e12)
    assert result["setup_s"] == pytest.approx(PERIOD + GATE - 1010e-12, abs=1e-14)
    assert result["setup_fall_s"] == pytest.approx(PERIOD + GATE - 1010e-12, abs=1e-14)
    assert result["setup_rise_s"] == pytest.approx(PERIOD + GATE - RISE, abs=1e-14)


def test_a_change_after_the_next_edge_counts_against_the_later_edge():
    # A change past the closing edge of the next period holds from that edge
    result = window(launched(moved={5: 1100e-12}))
    assert result["hold_s"] == pytest.approx(1100e-12 - PERIOD - GATE, abs=1e-14)


def test_a_glitch_before_the_closing_edge_is_measured():
    # Pulse the held data of period 6 across the threshold 30 ps before the edge of period 7
    data = launched()
    time = retimed(RISE, FALL, 0.0)["time"]
    centre = 7 * PERIOD + GATE - 30e-12 - 20e-12
    span = (time > centre - 20e-12) & (time < centre + 20e-12)
    data = data.copy()
    data[span] = 1.8 - data[span]
    result = window(data)
    assert result["setup_s"] == pytest.approx(30e-12, abs=1.5e-12)


@pytest.mark.parametrize("change", ["flat_clock", "late_clock", "clock_stops", "flat_data", "short_data",
                                    "short_clock", "nan_data", "nan_clock", "text", "empty", "one_change"])
def test_window_rejects(change):
    waves = retimed(RISE, FALL, 0.0)
    time, data, ck_g = waves["time"], launched(), waves["ck_g"]
    if change == "flat_clock":
        ck_g = np.zeros(time.size)
    elif change == "late_clock":
        ck_g = clock(10 * PERIOD)
    elif change == "clock_stops":
        ck_g = np.where(time < 10 * PERIOD, ck_g, 0.0)
    elif change == "flat_data":
        data = np.full(time.size, 1.8)
    elif change == "short_data":
        data = data[:-1]
    elif change == "short_clock":
        ck_g = ck_g[:-1]
    elif change == "nan_data":
        data = data.copy()
        data[data.size // 2] = math.nan
    elif change == "nan_clock":
        ck_g = ck_g.copy()
        ck_g[ck_g.size // 3] = math.nan
    elif change == "text":
        data = "0 1.8"
    elif change == "empty":
        data = np.array([])
    elif change == "one_change":
        # One rise after the start and nothing more
        data = np.where(time > 5 * PERIOD, 1.8, 0.0)
    with pytest.raises(ValueError):
        jitter.retimer_window(time, data, ck_g, 0.9, AFTER_START)


# Retimer figures of the transmitter jitter bench

def bench_waves(delays):
    # ck_g and the four retimer inputs as the bench's table names them
    waves = retimed(RISE, FALL, 0.0)
    nodes = {"ck_g": "xtx.xdrv.ck_g"}
    inputs = txdj.retimer_inputs(SCHEMATIC)
    table = {"v(xtx.xdrv.ck_g)": waves["ck_g"]}
    for stream, (rise, fall) in delays.items():
        table["v(%s)" % inputs[stream]] = launched(rise, fall)
    return waves["time"], table, nodes, inputs


def test_retimer_inputs_follow_the_hold_delay_into_each_retimer(tmp_path):
    assert txdj.retimer_inputs(SCHEMATIC) == {"ev": "xtx.xdrv.xrev.db", "evp": "xtx.xdrv.xrevp.db",
                                              "od": "xtx.xdrv.xrod.db", "odp": "xtx.xdrv.xrodp.db"}
    flat = tmp_path / "flat.spice"
    flat.write_text(".subckt txout ev od evp odp\n.ends txout\n")
    assert txdj.retimer_inputs(str(flat))["odp"] == "xtx.xdrv.xrodp_db"


@pytest.mark.parametrize("thin, wide", [("ev", "odp"), ("odp", "ev")])
def test_retimer_windows_name_each_retimer_and_the_worst(thin, wide):
    delays = {"ev": (150e-12, 130e-12), "evp": (150e-12, 130e-12), "od": (150e-12, 130e-12),
              "odp": (150e-12, 130e-12)}
    delays[thin] = (120e-12, 125e-12)
    delays[wide] = (300e-12, 280e-12)
    time, table, nodes, inputs = bench_waves(delays)
    found = dict(txdj.retimer_windows(time, table, nodes, inputs, 1.8, AFTER_START, math.inf))
    for name, value in sorted(found.items()):
        report(name + "_ps", value * 1e12)
    assert found["%s_hold" % thin] == pytest.approx(120e-12 - GATE, abs=1e-14)
    assert found["%s_setup" % wide] == pytest.approx(PERIOD + GATE - 300e-12, abs=1e-14)
    assert found["retimer_hold"] == pytest.approx(120e-12 - GATE, abs=1e-14)
    assert found["retimer_setup"] == pytest.approx(PERIOD + GATE - 300e-12, abs=1e-14)
    assert set(found) == {"%s_%s" % (stream, part) for stream in ("ev", "evp", "od", "odp", "retimer")
                          for part in ("setup", "hold")}


def test_retimer_windows_fail_on_a_missing_input():
    time, table, nodes, inputs = bench_waves({"ev": (150e-12, 130e-12), "od": (150e-12, 130e-12),
                                              "odp": (150e-12, 130e-12)})
    with pytest.raises(KeyError):
        txdj.retimer_windows(time, table, nodes, inputs, 1.8, AFTER_START, math.inf)


TIMING = [("data_lead", 144e-12), ("latch_delay", 910e-12), ("flop_cq", 330e-12)]
RESULT = dict(dj_ui=0.05, dj_s=25e-12, even_ui_s=500e-12, odd_ui_s=500e-12, rise_offset_s=1e-12,
              fall_offset_s=0.0, crossings=64)


@pytest.mark.parametrize("hold, verdict", [(70e-12, "met"), (50e-12, "met"), (49e-12, "NOT MET"),
                                           (25e-12, "NOT MET")])
def test_margin_line_holds_the_retimer_hold_to_50_ps(hold, verdict):
    timing = TIMING + [("retimer_setup", 900e-12), ("retimer_hold", hold)]
    lines = txdj.figures(RESULT, {"xb1_pd1": 95e-12}, timing)
    checks = txdj.margin_lines(lines)
    print("\n".join(checks))
    assert "retimer_hold_ps = %.1f" % (hold * 1e12) in lines
    assert len(checks) == 1 and checks[0].endswith(", " + verdict)


def test_latch_delay_is_printed_without_a_limit():
    timing = TIMING + [("retimer_setup", 900e-12), ("retimer_hold", 70e-12)]
    lines = txdj.figures(RESULT, {"xb1_pd1": 95e-12}, timing)
    checks = txdj.limit_lines(lines) + txdj.margin_lines(lines)
    assert "latch_delay_ps = 910.0" in lines
    assert not [line for line in checks if "latch_delay" in line]
    assert [line for line in checks if "data_lead_ps is 144.0" in line][0].endswith(", met")


def test_margin_line_refuses_a_missing_hold():
    with pytest.raises(KeyError):
        txdj.margin_lines(txdj.figures(RESULT, {"xb1_pd1": 95e-12}, TIMING))


# ck_g against ckb_g

def clock_pair(rise_lag, fall_lag, period=1e-9, edge=40e-12, cycles=8, dt=1e-12):
    """ck_g and a complement that crosses rise_lag after each rising and fall_lag after each falling edge."""
    time = np.arange(0.0, cycles * period, dt)
    rises = np.arange(cycles) * period + 0.25 * period
    clock = np.zeros_like(time)
    clock_b = np.zeros_like(time)
    for start in rises:
        clock += np.clip((time - start) / edge + 0.5, 0, 1) - np.clip((time - start - period / 2) / edge + 0.5, 0, 1)
        clock_b += (np.clip((time - start - rise_lag) / edge + 0.5, 0, 1)
                    - np.clip((time - start - period / 2 - fall_lag) / edge + 0.5, 0, 1))
    return time, 1.8 * clock, 1.8 * (1 - clock_b)


def test_pair_offset_of_a_known_pair():
    time, clock, clock_b = clock_pair(12e-12, -7e-12)
    found = jitter.pair_offset(time, clock, clock_b, 0.9, 1e-9, 7e-9)
    assert found["rise_s"] == pytest.approx(12e-12, abs=0.05e-12)
    assert found["fall_s"] == pytest.approx(-7e-12, abs=0.05e-12)


def test_pair_offset_with_the_clocks_swapped_changes_sign_and_edge():
    time, clock, clock_b = clock_pair(12e-12, -7e-12)
    found = jitter.pair_offset(time, clock_b, clock, 0.9, 1e-9, 7e-9)
    assert found["fall_s"] == pytest.approx(-12e-12, abs=0.05e-12)
    assert found["rise_s"] == pytest.approx(7e-12, abs=0.05e-12)


def test_pair_offset_scales_with_time():
    time, clock, clock_b = clock_pair(12e-12, -7e-12)
    found = jitter.pair_offset(2 * time, clock, clock_b, 0.9, 2e-9, 14e-9)
    assert found["rise_s"] == pytest.approx(24e-12, abs=0.1e-12)
    assert found["rise_s"] != pytest.approx(12e-12, abs=1e-12)


@pytest.mark.parametrize("bad", ["flat", "nan", "short", "far"])
def test_pair_offset_of_a_garbled_pair_fails(bad):
    time, clock, clock_b = clock_pair(12e-12, -7e-12)
    if bad == "flat":
        clock_b = np.zeros_like(clock_b)
    elif bad == "nan":
        clock_b[5000] = np.nan
    elif bad == "short":
        clock_b = clock_b[:-3]
    else:
        time, clock, clock_b = clock_pair(400e-12, 0.0)
    with pytest.raises(ValueError):
        jitter.pair_offset(time, clock, clock_b, 0.9, 1e-9, 7e-9)
