# De-emphasis bench measurement tests
import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import deemph  # noqa: E402

VDD = 1.8


def sweep(pad, core):
    """Levels of tap code 0 with the steady one at the given voltages and every other point apart."""
    return {(0, 1, 1): (pad, core), (0, 1, 0): (0.7, 0.75), (0, 0, 0): (0.001, 0.0011), (0, 0, 1): (0.002, 0.0022)}


# launch level

def test_launch_level_and_series_resistance_from_known_levels():
    assert deemph.launch(sweep(0.9, 0.99), VDD) == pytest.approx((50.0, 5.0))
    assert deemph.launch(sweep(0.45, 0.54), VDD) == pytest.approx((25.0, 10.0))
    assert deemph.launch(sweep(0.9, 0.99), 2 * VDD) == pytest.approx((25.0, 5.0))


def test_launch_takes_the_steady_one_of_tap_code_zero():
    levels = sweep(0.9, 0.99)
    levels[(1, 1, 1)] = (0.6, 0.7)
    assert deemph.launch(levels, VDD)[0] == pytest.approx(50.0)


def test_turned_pad_resistor_reads_far_outside_the_row():
    percent, series = deemph.launch(sweep(0.146676, 1.66436), VDD)
    assert percent == pytest.approx(8.149, abs=0.001)
    assert series == pytest.approx(517.36, abs=0.01)


@pytest.mark.parametrize("pad, core", [(0.99, 0.9), (0.0, 0.1), (-0.1, 0.5), (0.9, 1.9),
                                       (float("nan"), 0.99), (0.9, None), ("0.9", 0.99)])
def test_launch_of_garbled_levels_fails(pad, core):
    with pytest.raises(ValueError):
        deemph.launch(sweep(pad, core), VDD)


def test_launch_without_its_point_fails():
    levels = sweep(0.9, 0.99)
    del levels[(0, 1, 1)]
    with pytest.raises(ValueError):
        deemph.launch(levels, VDD)
    with pytest.raises(ValueError):
        deemph.launch({(0, 1, 1): (0.9,)}, VDD)


# operating points echoed by ngspice

def echo(values):
    return "\n".join(["Circuit: * de-emphasis static sweep", "Note: no ckt"] +
                     ["point %d %s" % (index, text) for index, text in values] + ["ngspice-42 done"]) + "\n"


def test_points_read_both_voltages():
    text = echo([(0, "8.687e-01 9.529e-01"), (1, "2.5e-04 2.6e-04"), (2, "0.5 0.55")])
    found = deemph.read_points(text, 3)
    assert found == {0: (0.8687, 0.9529), 1: (0.00025, 0.00026), 2: (0.5, 0.55)}


@pytest.mark.parametrize("values", [
    [(0, "0.86 0.95"), (2, "0.5 0.55")],
    [(0, "0.86 0.95"), (1, "0.4"), (2, "0.5 0.55")],
    [(0, "0.86 0.95"), (1, "0.4 abc"), (2, "0.5 0.55")],
    [(0, "0.86 0.95"), (1, "nan 0.45"), (2, "0.5 0.55")],
    [(0, "0.86 0.95"), (1, "0.4 0.45 0.5"), (2, "0.5 0.55")],
    [(0, "0.86 0.95"), (0, "0.4 0.45"), (2, "0.5 0.55")],
    [(0, "0.86 0.95"), (1, "0.4 0.45"), (3, "0.5 0.55")],
])
def test_missing_or_garbled_points_fail(values):
    with pytest.raises(ValueError):
        deemph.read_points(echo(values), 3)


def test_garbled_index_fails():
    with pytest.raises(ValueError):
        deemph.read_points("point x 0.5 0.55\n", 1)
    assert math.isclose(deemph.read_points("point 0 0.5 0.55\n", 1)[0][1], 0.55)
