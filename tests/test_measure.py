# Measurement module tests
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
UI = 500e-12


def report(name, value):
    print("%s = %.6g" % (name, value))


def nrz(bits, t0, ui=UI, rise=0.5, fall=None, isi=0.0, offsets=None, low=0.1, high=0.7):
    # Build a PWL wave with linear edges centred on the bit boundaries
    fall = rise if fall is None else fall
    bits = list(bits)
    levels = []
    for n, bit in enumerate(bits):
        before = bits[n - 1] if n else 0
        levels.append(low + (high - low) * bit + isi * (2 * before - 1) + (offsets or {}).get(n, 0.0))
    time = [t0 - 2 * ui]
    wave = [levels[0]]
    for n in range(1, len(bits)):
        span = (rise if levels[n] > levels[n - 1] else fall) * ui
        boundary = t0 + n * ui
        time += [boundary - span / 2, boundary + span / 2]
        wave += [levels[n - 1], levels[n]]
    time.append(t0 + (len(bits) + 1) * ui)
    wave.append(levels[-1])
    return np.array(time), np.array(wave)


def write(path, text):
    with open(path, "w") as handle:
        handle.write(text)
    return str(path)


# delay_line

def test_delay_line_monotonic():
    result = measure.delay_line([3, 0, 2, 1], [75.0, 0.0, 50.0, 20.0])
    report("range_ps", result["range_ps"])
    assert result == dict(range_ps=75.0, max_step_ps=30.0, min_step_ps=20.0, monotonic=1)


def test_delay_line_non_monotonic():
    result = measure.delay_line(range(5), [0.0, 20.0, 15.0, 40.0, 60.0])
    report("min_step_ps", result["min_step_ps"])
    assert result["monotonic"] == 0
    assert result["min_step_ps"] == pytest.approx(-5.0)
    assert result["range_ps"] == pytest.approx(60.0)


def test_delay_line_flat_step_is_not_monotonic():
    assert measure.delay_line([0, 1, 2], [0.0, 10.0, 10.0])["monotonic"] == 0


@pytest.mark.parametrize("delays, largest", [([0, 40, 50, 60], 40), ([0, 10, 20, 60], 40)])
def test_delay_line_largest_step_first_and_last(delays, largest):
    result = measure.delay_line([0, 1, 2, 3], delays)
    assert result["max_step_ps"] == pytest.approx(largest)
    assert result["min_step_ps"] == pytest.approx(10)


@pytest.mark.parametrize("codes, delays", [
    ([0, 1, 1, 2], [0, 1, 2, 3]),
    ([0, 1, 3], [0, 1, 2]),
    ([0, 0.5, 1], [0, 1, 2]),
    ([0, 1], [0, float("nan")]),
    ([0, 1, 2], [0, 1]),
    ([0], [0]),
    ([], []),
    (None, [0, 1]),
    ([0, 1], ["0", "1"]),
])
def test_delay_line_rejects(codes, delays):
    with pytest.raises(ValueError):
        measure.delay_line(codes, delays)


# prbs

@pytest.mark.parametrize("order, tap", [(7, 6), (15, 14), (31, 28)])
def test_prbs_recurrence(order, tap):
    bits = measure.prbs(order, 3000, seed=5)
    assert set(bits) == {0, 1}
    assert all(bits[k] == bits[k - order] ^ bits[k - tap] for k in range(order, len(bits)))


@pytest.mark.parametrize("order, factors", [(7, []), (15, [7, 31, 151])])
def test_prbs_period(order, factors):
    period = 2 ** order - 1
    bits = measure.prbs(order, 2 * period)
    report("ones_prbs%d" % order, sum(bits[:period]))
    assert bits[:period] == bits[period:]
    assert sum(bits[:period]) == 2 ** (order - 1)
    for factor in factors:
        short = period // factor
        assert bits[:period - short] != bits[short:period]


def test_prbs_seed_changes_phase_only():
    first = measure.prbs(7, 254, seed=1)
    second = measure.prbs(7, 127, seed=0x55)
    assert second != first[:127]
    assert any(first[shift:shift + 127] == second for shift in range(127))


@pytest.mark.parametrize("order, count, seed", [
    (9, 10, 1), (7, 10, 0), (7, 10, 128), (7, 0, 1), (7, 10.0, 1), (True, 10, 1),
])
def test_prbs_rejects(order, count, seed):
    with pytest.raises(ValueError):
        measure.prbs(order, count, seed)


# read_wrdata

def test_read_wrdata_ngspice_case():
    data = measure.read_wrdata(os.path.join(CASES, "source_load.txt"), ["v(pad)", "I(VSUPPLY)"])
    assert sorted(data) == ["I(VSUPPLY)", "time", "v(pad)"]
    assert data["time"].size == 211
    assert data["v(pad)"][-1] == pytest.approx(0.9)
    assert data["I(VSUPPLY)"][-1] == pytest.approx(-0.018)


def test_read_wrdata_live_ngspice(tmp_path):
    # Run the kept deck again so that a change in the wrdata format is caught
    assert shutil.which("ngspice"), "ngspice is not on the path"
    shutil.copy(os.path.join(CASES, "source_load.cir"), tmp_path)
    run = subprocess.run(["ngspice", "-b", "source_load.cir"], cwd=tmp_path,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    names = ["v(supply)", "v(pad)", "i(vsupply)"]
    data = measure.read_wrdata(os.path.join(tmp_path, "source_load.txt"), names)
    kept = measure.read_wrdata(os.path.join(CASES, "source_load.txt"), names)
    for name in kept:
        assert np.allclose(data[name], kept[name], rtol=1e-6, atol=1e-12)


GOOD = " time v(a) i(v1)\n 0 0 0\n 1e-12 0.5 -0.01\n 2e-12 1 -0.02\n"


@pytest.mark.parametrize("text, names", [
    (GOOD.replace(" 1e-12 0.5 -0.01", " 1e-12 0.5"), ["v(a)"]),
    (GOOD, ["v(b)"]),
    (GOOD.replace("0.5", "0.5x"), ["v(a)"]),
    (GOOD.replace("0.5", "nan"), ["v(a)"]),
    (GOOD.replace("2e-12", "1e-12"), ["v(a)"]),
    (GOOD.replace("time", "frequency"), ["v(a)"]),
    (" time v(a) i(v1)\n", ["v(a)"]),
    (" time v(a) i(v1)\n 0 0 0\n", ["v(a)"]),
    ("", ["v(a)"]),
    ("\n\n", ["v(a)"]),
])
def test_read_wrdata_rejects(tmp_path, text, names):
    path = write(tmp_path / "garbled.txt", text)
    with pytest.raises(ValueError):
        measure.read_wrdata(path, names)


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(ValueError):
        measure.read_wrdata(str(tmp_path / "absent.txt"), ["v(a)"])


def test_read_wrdata_good_text(tmp_path):
    data = measure.read_wrdata(write(tmp_path / "good.txt", GOOD), ["i(v1)"])
    assert list(data["time"]) == [0, 1e-12, 2e-12]
    assert list(data["i(v1)"]) == [0, -0.01, -0.02]


# Time points a few fs apart at 123 ns, as a lane's end gave them
CLOSE_TIMES = 123e-9 + np.array([-2e-12, 0.0, 0.002e-12, 0.006e-12, 0.014e-12, 0.2e-12, 3e-12])


def close_table(digits):
    rows = ["% .*e % .*e" % (digits, when, digits, 0.1 * index) for index, when in enumerate(CLOSE_TIMES)]
    return " time v(a)\n" + "\n".join(rows) + "\n"


def test_read_wrdata_too_few_digits(tmp_path):
    path = write(tmp_path / "seven.txt", close_table(7))
    with pytest.raises(ValueError, match="both read .*numdgt"):
        measure.read_wrdata(path, ["v(a)"])


def test_read_wrdata_enough_digits(tmp_path):
    data = measure.read_wrdata(write(tmp_path / "sixteen.txt", close_table(16)), ["v(a)"])
    assert np.all(np.diff(data["time"]) > 0)
    assert np.array_equal(data["time"], CLOSE_TIMES)


def test_read_wrdata_time_going_back(tmp_path):
    path = write(tmp_path / "back.txt", GOOD.replace("2e-12", "0.5e-12"))
    with pytest.raises(ValueError, match="goes back after data row 2"):
        measure.read_wrdata(path, ["v(a)"])


CLOSE_DECK = """* close time points
v1 a 0 pwl(0 0 123n 0 123.00002n 1 123.00006n 0 123.00014n 1 124n 1)
r1 a 0 1k
.control
set wr_singlescale
set wr_vecnames
set numdgt=%d
tran 100p 123.001n
wrdata close.txt v(a)
quit
.endc
.end
"""


@pytest.mark.parametrize("digits, readable", [(7, False), (16, True)])
def test_read_wrdata_live_digits(tmp_path, digits, readable):
    # Let ngspice place points 0.02 ps apart at 123 ns and write them with the given digits
    assert shutil.which("ngspice"), "ngspice is not on the path"
    write(tmp_path / "close.cir", CLOSE_DECK % digits)
    run = subprocess.run(["ngspice", "-b", "close.cir"], cwd=tmp_path, capture_output=True, text=True,
                         timeout=60)
    assert run.returncode == 0, run.stderr
    path = str(tmp_path / "close.txt")
    if not readable:
        with pytest.raises(ValueError, match="both read .*numdgt"):
            measure.read_wrdata(path, ["v(a)"])
        return
    data = measure.read_wrdata(path, ["v(a)"])
    for when in (123e-9, 123.00002e-9, 123.00006e-9):
        assert np.min(np.abs(data["time"] - when)) < 1e-21


# sample and edges

def test_sample_ramp():
    time = np.array([0.0, 1e-9, 2e-9])
    wave = np.array([0.0, 1.0, 0.0])
    instants = [0.2e-9, 0.6e-9, 1.4e-9, 1.8e-9]
    assert measure.sample(time, wave, instants, 0.5) == [0, 1, 1, 0]
    assert measure.sample(time, wave, instants, 0.3) == [0, 1, 1, 0]
    assert measure.sample(time, wave, instants, 0.1) == [1, 1, 1, 1]
    assert measure.sample(time, wave, [1e-9], 1.0) == [0]


@pytest.mark.parametrize("instants", [[-1e-12], [2.001e-9], []])
def test_sample_rejects(instants):
    with pytest.raises(ValueError):
        measure.sample([0.0, 1e-9, 2e-9], [0.0, 1.0, 0.0], instants, 0.5)


def test_sample_rejects_bad_time():
    with pytest.raises(ValueError):
        measure.sample([0.0, 1e-9, 1e-9], [0.0, 1.0, 0.0], [0.5e-9], 0.5)


def test_edges_trapezoid():
    time = np.array([0, 1, 2, 4, 5, 7, 8, 9]) * 1e-9
    wave = np.array([0, 0, 1, 1, 0, 0, 1, 1.0])
    rising = measure.edges(time, wave, 0.25)
    falling = measure.edges(time, wave, 0.25, rising=False)
    report("first_rising_ns", rising[0] * 1e9)
    assert np.allclose(rising, [1.25e-9, 7.25e-9], rtol=0, atol=1e-15)
    assert np.allclose(falling, [4.75e-9], rtol=0, atol=1e-15)


def test_edges_none():
    assert measure.edges([0.0, 1.0], [0.0, 0.1], 0.5).size == 0


def test_edges_rejects():
    with pytest.raises(ValueError):
        measure.edges([0.0, 1.0], [0.0], 0.5)
    with pytest.raises(ValueError):
        measure.edges([0.0, 1.0], [0.0, 1.0], float("inf"))


# align

@pytest.mark.parametrize("latency", [2, 9])
def test_align_finds_latency_and_error(latency):
    sent = measure.prbs(7, 200)
    received = [1] * latency + sent[:150]
    received[latency + 60] ^= 1
    result = measure.align(sent, received, 12)
    report("shift", result["shift"])
    assert result == dict(shift=latency, bits=150, errors=1)


def test_align_prefers_error_rate():
    # Shift 44 has one error in 16 bits and shift 0 two in 50, so the lower rate wins
    sent = measure.prbs(7, 50)
    sent[44:50] = sent[0:6]
    received = sent[:50] + sent[6:16]
    received[10] ^= 1
    received[30] ^= 1
    received[55] ^= 1
    assert measure.align(sent, received, 44) == dict(shift=0, bits=50, errors=2)


def test_align_clean():
    sent = measure.prbs(15, 300)
    assert measure.align(sent, sent[:100], 5) == dict(shift=0, bits=100, errors=0)


@pytest.mark.parametrize("sent, received, max_shift", [
    ([0, 1] * 8, [0, 1] * 7, 0),
    ([0, 1] * 20, [0, 1] * 7 + [0], 30),
    ([0, 1, 2] * 10, [0, 1] * 10, 1),
    ([], [0, 1] * 10, 1),
    ([0, 1] * 10, [0, 1] * 10, -1),
])
def test_align_rejects(sent, received, max_shift):
    with pytest.raises(ValueError):
        measure.align(sent, received, max_shift)


# eye

BITS = measure.prbs(7, 300)


def test_eye_isi_and_delay():
    # Add 50 mV of post-cursor to 0.1/0.7 V levels with 0.5 UI edges
    # The eye at 0.3 V then opens from 0.125 to 0.9 UI after each boundary, with a flat top of 0.5 V.
    t_first = 10e-9
    time, wave = nrz(BITS, t_first + 3.3 * UI, isi=0.05)
    result = measure.eye(time, wave, UI, BITS, t_first, 0.3)
    for name, value in result.items():
        report(name, value)
    assert result["height"] == pytest.approx(0.5, abs=1e-3)
    assert result["width_ui"] == pytest.approx(0.775, abs=0.005)
    assert result["delay_s"] == pytest.approx(3.3125 * UI, abs=0.02 * UI)
    assert result["best_phase_ui"] == pytest.approx(0.5, abs=0.02)


@pytest.mark.parametrize("rise, fall, centre", [(0.6, 0.2, 0.45), (0.2, 0.6, 0.55)])
def test_eye_unequal_edges(rise, fall, centre):
    t_first = 2e-9
    time, wave = nrz(BITS, t_first, rise=rise, fall=fall)
    result = measure.eye(time, wave, UI, BITS, t_first, 0.25)
    report("delay_ui", result["delay_s"] / UI)
    assert result["height"] == pytest.approx(0.6, abs=1e-3)
    assert result["width_ui"] == pytest.approx(0.8, abs=0.005)
    assert result["delay_s"] == pytest.approx((centre - 0.5) * UI, abs=0.02 * UI)


def test_eye_late_guess():
    t_first = 2e-9
    time, wave = nrz(BITS, t_first - 0.2 * UI)
    result = measure.eye(time, wave, UI, BITS, t_first, 0.4)
    assert result["delay_s"] == pytest.approx(-0.2 * UI, abs=0.02 * UI)
    assert result["width_ui"] == pytest.approx(1.0, abs=0.02)


def pick(value, count, start):
    return [n for n in range(start, len(BITS)) if BITS[n] == value][:count] + \
        [n for n in range(len(BITS) - 30, 0, -1) if BITS[n] == value][:count]


@pytest.mark.parametrize("early, late", [(-0.1, -0.04), (-0.04, -0.1)])
def test_eye_worst_one_in_either_order(early, late):
    ones = pick(1, 1, 40)
    time, wave = nrz(BITS, 2e-9, offsets={ones[0]: early, ones[1]: late})
    assert measure.eye(time, wave, UI, BITS, 2e-9, 0.4)["height"] == pytest.approx(0.5, abs=1e-3)


@pytest.mark.parametrize("early, late", [(0.15, 0.05), (0.05, 0.15)])
def test_eye_worst_zero_in_either_order(early, late):
    zeros = pick(0, 1, 40)
    time, wave = nrz(BITS, 2e-9, offsets={zeros[0]: early, zeros[1]: late})
    assert measure.eye(time, wave, UI, BITS, 2e-9, 0.4)["height"] == pytest.approx(0.45, abs=1e-3)


def test_eye_ignores_settling():
    ones = [n for n in range(len(BITS)) if BITS[n] == 1]
    time, wave = nrz(BITS, 2e-9, offsets={ones[2]: -0.5})
    assert ones[2] < 20
    assert measure.eye(time, wave, UI, BITS, 2e-9, 0.4)["height"] == pytest.approx(0.6, abs=1e-3)


def test_eye_closed():
    # Drop a lone one below the zeros, so the tallest phase is its own plateau
    lone = [n for n in range(40, len(BITS) - 40) if BITS[n - 1:n + 2] == [0, 1, 0]][0]
    time, wave = nrz(BITS, 2e-9, offsets={lone: -0.65})
    result = measure.eye(time, wave, UI, BITS, 2e-9, 0.4)
    report("closed_height", result["height"])
    assert result["height"] == pytest.approx(-0.05, abs=1e-3)
    assert result["width_ui"] == 0.0


def test_eye_too_few_bits():
    time, wave = nrz(BITS[:50], 2e-9)
    with pytest.raises(ValueError):
        measure.eye(time, wave, UI, BITS[:50], 2e-9, 0.4)


@pytest.mark.parametrize("change", [
    dict(ui=0.0), dict(bits=[1] * 300), dict(bits=[2] * 300), dict(vref=float("nan")), dict(phases=1),
])
def test_eye_rejects(change):
    time, wave = nrz(BITS, 2e-9)
    arguments = dict(time=time, wave=wave, ui=UI, bits=BITS, t_first=2e-9, vref=0.4)
    arguments.update(change)
    with pytest.raises(ValueError):
        measure.eye(**arguments)


# energy_pj_bit

def test_energy_resistor():
    # A 1.8 V source through 50 ohm into 50 ohm draws 18 mA (32.4 mW), which is 16.2 pJ a bit at 2 Gb/s
    time = np.linspace(0, 10e-9, 101)
    current = np.full(time.size, 0.018)
    result = measure.energy_pj_bit(time, [(1.8, current)], 2e9, 2e-9, 7e-9)
    report("energy_pj_bit", result)
    assert result == pytest.approx(16.2, rel=1e-9)
    assert measure.energy_pj_bit(time, [(np.full(time.size, 1.8), current)], 2e9, 2e-9, 7e-9) == \
        pytest.approx(16.2, rel=1e-9)

    # Drop the source resistor to double the current
    assert measure.energy_pj_bit(time, [(1.8, 2 * current)], 2e9, 2e-9, 7e-9) == pytest.approx(32.4, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_energy_absorbing_supply(order):
    # A supply that takes current in at its positive terminal subtracts from the total
    time = np.linspace(0, 10e-9, 11)
    supplies = [(1.8, np.full(time.size, 0.018)), (1.2, np.full(time.size, -0.010))][::order]
    assert measure.energy_pj_bit(time, supplies, 2e9, 0, 10e-9) == pytest.approx(10.2, rel=1e-9)


def test_energy_ngspice_sign():
    data = measure.read_wrdata(os.path.join(CASES, "source_load.txt"), ["v(supply)", "i(vsupply)"])
    voltage = data["v(supply)"]
    delivered = measure.energy_pj_bit(data["time"], [(voltage, -data["i(vsupply)"])], 2e9, 0.5e-9, 1.5e-9)
    reversed_sign = measure.energy_pj_bit(data["time"], [(voltage, data["i(vsupply)"])], 2e9, 0.5e-9, 1.5e-9)
    report("ngspice_energy_pj_bit", delivered)
    assert delivered == pytest.approx(16.2, rel=1e-6)
    assert reversed_sign == pytest.approx(-16.2, rel=1e-6)


def test_energy_interpolates_ends():
    # A 0 to 1 A ramp over 1 ns at 1 V holds 250 pJ between 0.25 and 0.75 ns
    time = np.array([0.0, 0.5e-9, 1e-9])
    current = np.array([0.0, 0.5, 1.0])
    assert measure.energy_pj_bit(time, [(1.0, current)], 2e9, 0.25e-9, 0.75e-9) == pytest.approx(250.0)


@pytest.mark.parametrize("supplies, t_start, t_stop", [
    ([], 0, 10e-9),
    ([(1.8, [0.036] * 10)], 0, 10e-9),
    ([(1.8, [0.036] * 10 + [float("nan")])], 0, 10e-9),
    ([(1.8, [0.036] * 11)], 0, 11e-9),
    ([(1.8, [0.036] * 11)], 5e-9, 2e-9),
    ([(1.8, [0.036] * 11)], 1e-9, 1.2e-9),
    ([(1.8,)], 0, 10e-9),
    ([("1.8", [0.036] * 11)], 0, 10e-9),
])
def test_energy_rejects(supplies, t_start, t_stop):
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError):
        measure.energy_pj_bit(time, supplies, 2e9, t_start, t_stop)
