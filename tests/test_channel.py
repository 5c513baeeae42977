# Channel model tests
import importlib.util
import os
import re
import resource
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CHECK = os.path.join(ROOT, "channel", "check.py")
NETLIST = os.path.join(ROOT, "channel", "channel.spice")


def load_check():
    spec = importlib.util.spec_from_file_location("channel_check", CHECK)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run_check(tmp_path, netlist):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run = subprocess.run([sys.executable, CHECK, "--netlist", str(netlist),
                          "--plot", str(tmp_path / "loss.png"), "--workdir", str(tmp_path / "work")],
                         capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(run.stdout)
    figures = dict((name, float(number)) for name, number in
                   re.findall(r"^(\w+) = (\S+)$", run.stdout, re.MULTILINE))
    return run.returncode, figures, cpu


def crossings(times, wave, level):
    above = wave >= level
    edges = np.nonzero(above[1:] != above[:-1])[0]
    return [times[i] + (level - wave[i]) * (times[i + 1] - times[i]) / (wave[i + 1] - wave[i])
            for i in edges]


# Known answers of the inverse FFT

def test_flat_gain_returns_the_source_pulse():
    check = load_check()
    print("inverse FFT of a flat gain")
    times, response = check.pulse_response(np.ones(check.POINTS + 1))
    assert response.max() == pytest.approx(check.SOURCE_V, rel=0.02)
    rise, fall = crossings(times, response, check.SOURCE_V / 2)
    assert rise == pytest.approx(115e-12, abs=3e-12)
    assert fall == pytest.approx(615e-12, abs=3e-12)


def test_half_gain_with_delay_halves_and_shifts_the_pulse():
    check = load_check()
    print("inverse FFT of half gain and 1 ns delay")
    freq = check.STEP_FREQ * np.arange(check.POINTS + 1)
    times, response = check.pulse_response(0.5 * np.exp(-2j * np.pi * freq * 1e-9))
    assert response.max() == pytest.approx(check.SOURCE_V / 2, rel=0.02)
    rise, fall = crossings(times, response, check.SOURCE_V / 4)
    assert rise == pytest.approx(1115e-12, abs=3e-12)
    assert fall == pytest.approx(1615e-12, abs=3e-12)


# Channel against its S21

def test_check_passes_with_8_db_at_1_ghz(tmp_path):
    print("running the channel check")
    status, figures, cpu = run_check(tmp_path, NETLIST)
    print("check_cpu_s = %.1f" % cpu)
    assert status == 0
    for name in ("pulse_peak_v", "pulse_error_pct", "loss_1ghz_db", "fext_pct"):
        assert name in figures
    assert 7.5 <= figures["loss_1ghz_db"] <= 8.5
    assert figures["pulse_error_pct"] <= 5
    assert (tmp_path / "loss.png").stat().st_size > 0
    assert cpu < 60


# Broken netlists

def test_check_fails_without_netlist(tmp_path):
    print("running the check on a missing netlist")
    status, figures, _ = run_check(tmp_path, tmp_path / "channel.spice")
    assert status != 0
    assert "pulse_error_pct" not in figures


def truncate(text):
    return text[:len(text) // 2].encode()


def garble_instance(text):
    return re.sub(r"^xtrio5 .*$", "xtrio5 d5 d6 ~~ ?? ~~", text, count=1, flags=re.MULTILINE).encode()


def drop_skin(text):
    return re.sub(r"^\.subckt channel_skin.*?^\.ends channel_skin$", "", text,
                  flags=re.MULTILINE | re.DOTALL).encode()


def swap_ports(text):
    return text.replace(".subckt channel dqn dqf", ".subckt channel dqf dqn", 1).encode()


def binary(text):
    return text[:3000].encode() + bytes(range(128, 256)) + text[3000:].encode()


@pytest.mark.parametrize("damage", [truncate, garble_instance, drop_skin, swap_ports, binary])
def test_check_fails_on_garbled_netlist(tmp_path, damage):
    print("running the check on a netlist damaged by %s" % damage.__name__)
    with open(NETLIST) as handle:
        text = handle.read()
    damaged = damage(text)
    assert damaged != text.encode()
    copy = tmp_path / "channel.spice"
    copy.write_bytes(damaged)
    status, figures, _ = run_check(tmp_path, copy)
    assert status != 0
    assert "pulse_error_pct" not in figures
