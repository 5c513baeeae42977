# De-emphasis bench measurement tests
import math
import os
import sys
import types

import numpy
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import deemph  # noqa: E402

VDD = 1.8


def sweep(pad):
    """Levels of tap code 0 with the steady one at the given voltage and every other point apart."""
    return {(0, 1, 1): pad, (0, 1, 0): 0.7, (0, 0, 0): 0.001, (0, 0, 1): 0.002}


# codes

def test_common_deck_drives_the_fifth_pulldown_bit():
    args = types.SimpleNamespace(zcu=9, zpu=30, zcd=21, zpd=40)
    lines = deemph.common("header.spice", "cells.spice", args, 0)
    levels = {line.split()[0]: line.split()[-1] for line in lines if line.startswith("vzc")}
    assert [levels["vzcd%d" % bit] for bit in range(5)] == ["{vdd}", "0", "{vdd}", "0", "{vdd}"]
    assert [levels["vzcu%d" % bit] for bit in range(4)] == ["{vdd}", "0", "0", "{vdd}"]
    placed = [line for line in lines if line.startswith("xtx_ctl ")]
    assert len(placed) == 1 and " zcd3 zcd4 oe odt " in placed[0]


# launch level

def test_launch_level_from_known_levels():
    assert deemph.launch(sweep(0.9), VDD) == pytest.approx(50.0)
    assert deemph.launch(sweep(0.45), VDD) == pytest.approx(25.0)
    assert deemph.launch(sweep(0.9), 2 * VDD) == pytest.approx(25.0)
    assert deemph.launch(sweep(0.146676), VDD) == pytest.approx(8.149, abs=0.001)


def test_launch_takes_the_steady_one_of_tap_code_zero():
    levels = sweep(0.9)
    levels[(1, 1, 1)] = 0.6
    assert deemph.launch(levels, VDD) == pytest.approx(50.0)


@pytest.mark.parametrize("pad", [0.0, -0.1, 1.9, VDD, float("nan"), None, "0.9"])
def test_launch_of_garbled_levels_fails(pad):
    with pytest.raises(ValueError):
        deemph.launch(sweep(pad), VDD)


def test_launch_without_its_point_fails():
    levels = sweep(0.9)
    del levels[(0, 1, 1)]
    with pytest.raises(ValueError):
        deemph.launch(levels, VDD)
    with pytest.raises(ValueError):
        deemph.launch({(0, 1, 1): (0.9,)}, VDD)


# de-emphasis from the held levels

def ideal_levels(weights):
    """Pad levels of tap codes 0 to 15 into a resistive divider, the post branch unit counts given per code."""
    level = {}
    for code, post in enumerate(weights):
        main = 48 - post
        level[(code, 1, 0)] = 0.9
        level[(code, 0, 1)] = 0.0
        level[(code, 1, 1)] = 0.9 * main / 48
        level[(code, 0, 0)] = 0.9 * post / 48
    return level


def test_deemphasis_of_an_ideal_stage():
    emphasis = deemph.deemphasis(ideal_levels([code for code in range(16)]))
    for code, value in enumerate(emphasis):
        assert value == pytest.approx(20 * math.log10(48 / (48 - 2 * code)))
    assert emphasis[15] == pytest.approx(8.519, abs=1e-3)


def test_swapped_branch_gives_a_falling_step():
    swapped = [code ^ 8 for code in range(16)]
    emphasis = deemph.deemphasis(ideal_levels(swapped))
    steps = [after - before for before, after in zip(emphasis, emphasis[1:])]
    assert min(steps) == pytest.approx(-20 * math.log10(48 / 18), abs=1e-9)
    assert steps.index(min(steps)) == 7
    assert emphasis[0] == pytest.approx(20 * math.log10(48 / 32))


def test_deemphasis_compares_transition_with_held_swing_not_the_reverse():
    level = ideal_levels([4] * 16)
    assert deemph.deemphasis(level, 1)[0] == pytest.approx(20 * math.log10(48 / 40))
    level[(0, 1, 0)], level[(0, 1, 1)] = level[(0, 1, 1)], level[(0, 1, 0)]
    level[(0, 0, 1)], level[(0, 0, 0)] = level[(0, 0, 0)], level[(0, 0, 1)]
    assert deemph.deemphasis(level, 1)[0] == pytest.approx(20 * math.log10(40 / 48))


@pytest.mark.parametrize("key, value", [((3, 1, 1), 0.0), ((3, 0, 0), 0.9), ((3, 1, 0), 0.0),
                                        ((3, 1, 1), float("nan"))])
def test_deemphasis_without_a_swing_fails(key, value):
    level = ideal_levels(range(16))
    level[key] = value
    with pytest.raises(ValueError, match="tap code 3"):
        deemph.deemphasis(level)


def test_deemphasis_with_a_missing_pattern_fails():
    level = ideal_levels(range(16))
    del level[(15, 0, 1)]
    with pytest.raises(ValueError, match="tap code 15"):
        deemph.deemphasis(level)


# held streams

def test_held_streams_invert_the_post_bit():
    assert deemph.streams(1, 1) == {"ev": 1, "od": 1, "evp": 0, "odp": 0}
    assert deemph.streams(1, 0) == {"ev": 1, "od": 1, "evp": 1, "odp": 1}
    assert deemph.streams(0, 1) == {"ev": 0, "od": 0, "evp": 0, "odp": 0}
    assert deemph.streams(0, 0) == {"ev": 0, "od": 0, "evp": 1, "odp": 1}


# pattern timing

def test_prbs7_repeats_after_127_bits_with_64_ones():
    bits = deemph.prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64


def test_slots_alternate_even_and_odd_bits():
    period = 2 * deemph.UI
    assert deemph.slot(0, period) == pytest.approx(1000e-12)
    assert deemph.slot(1, period) == pytest.approx(1500e-12)
    assert deemph.slot(6, period) == pytest.approx(4000e-12)


def pad_wave(sequence, delay, swing=0.9, edge=60e-12, step=5e-12):
    """The pad as straight ramps, each bit reaching the pad delay after its launch."""
    period = 2 * deemph.UI
    time = numpy.arange(0.0, deemph.slot(len(sequence), period) + 3 * period, step)
    pad = numpy.zeros_like(time)
    for i in range(1, len(sequence)):
        start = deemph.slot(i, period) + delay - edge / 2
        ramp = numpy.clip((time - start) / edge, 0.0, 1.0)
        pad += (sequence[i] - sequence[i - 1]) * swing * ramp
    return time, pad + sequence[0] * swing


@pytest.mark.parametrize("delay", [700e-12, 1300e-12, 1550e-12, 2100e-12])
def test_latency_is_found_from_the_bits(delay):
    sequence = deemph.prbs7(80)
    time, pad = pad_wave(sequence, delay)
    found = deemph.latency(time, pad, 0.45, sequence, 16, 79, 2 * deemph.UI)
    assert found == pytest.approx(delay, abs=30e-12)


def test_latency_of_a_pad_that_never_follows_fails():
    sequence = deemph.prbs7(80)
    time = numpy.arange(0.0, 60e-9, 5e-12)
    assert deemph.latency(time, numpy.zeros_like(time), 0.45, sequence, 16, 79, 2 * deemph.UI) is None
