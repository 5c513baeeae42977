# Logic tests
import os
import re
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402

SYNTHETIC = os.path.join(ROOT, "tests", "cases", "model_synthetic.params")
NARROW = os.path.join(ROOT, "tests", "cases", "model_narrow.params")
RTL = sorted(os.path.join("rtl", name) for name in os.listdir(os.path.join(ROOT, "rtl")) if name.endswith(".sv"))
MODEL = sorted(os.path.join("model", name) for name in os.listdir(os.path.join(ROOT, "model")) if name.endswith(".sv"))


def build(tmp_path, top, sources, root=ROOT):
    out = str(tmp_path / ("%s.vvp" % top))
    print("compiling %s" % top)
    result = subprocess.run(["iverilog", "-g2012", "-o", out, "-s", top] + sources, cwd=root,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return out


def simulate(vvp, arguments, cwd):
    print("running %s %s" % (os.path.basename(vvp), " ".join(arguments)))
    result = subprocess.run(["vvp", "-n", vvp] + arguments, cwd=cwd, capture_output=True, text=True)
    return result.stdout + result.stderr, result.returncode


def figure(text, name):
    match = re.search(r"^%s = (-?\d+)\s*$" % name, text, re.M)
    assert match, "no %s line in:\n%s" % (name, text[-2000:])
    return int(match.group(1))


@pytest.mark.parametrize("order", [7, 15, 31])
def test_generator_matches_prbs(tmp_path, order):
    vvp = build(tmp_path, "prbs_test", ["rtl/prbs_gen.sv", "rtl/prbs_check.sv", "tb/prbs_test.sv"])
    text, code = simulate(vvp, ["+order=%d" % {7: 0, 15: 1, 31: 2}[order]], str(tmp_path))
    assert code == 0
    words = [int(value) for value in re.findall(r"^word \d+ = (\d+)", text, re.M)]
    bits = measure.prbs(order, 16 * len(words), (1 << order) - 1)
    expected = [sum(bit << j for j, bit in enumerate(bits[16 * k:16 * k + 16])) for k in range(len(words))]
    assert len(words) == 40 and words == expected
    assert figure(text, "errors") == 0


def test_checker_counts_a_flipped_bit(tmp_path):
    vvp = build(tmp_path, "prbs_test", ["rtl/prbs_gen.sv", "rtl/prbs_check.sv", "tb/prbs_test.sv"])
    text, code = simulate(vvp, ["+order=0", "+flip=20"], str(tmp_path))
    assert code == 0 and figure(text, "errors") == 1


def test_reset_leaves_no_unknown_output(tmp_path):
    vvp = build(tmp_path, "reset_test", RTL + ["tb/reset_test.sv"])
    text, code = simulate(vvp, [], str(tmp_path))
    assert code == 0 and figure(text, "unknown_outputs") == 0


def patched_copy(tmp_path, name, old, new, *more):
    """A copy of rtl/, model/ and tb/ with texts of rtl/NAME replaced, as the root of a build."""
    copy = tmp_path / "tree"
    for folder in ("rtl", "model", "tb"):
        shutil.copytree(os.path.join(ROOT, folder), copy / folder)
    path = copy / "rtl" / name
    text = path.read_text()
    pairs = [(old, new)] + list(zip(more[::2], more[1::2]))
    for before, after in pairs:
        assert before in text, before
        text = text.replace(before, after)
    path.write_text(text)
    return str(copy)


def test_reset_test_sees_a_flop_without_reset(tmp_path):
    # Drop the reset value of rrst in a copy, which leaves it unknown until the first clock
    copy = patched_copy(tmp_path, "jdq_ctrl.sv", "            rrst <= 1'b1;\n", "")
    vvp = build(tmp_path, "reset_test", RTL + ["tb/reset_test.sv"], root=copy)
    text, code = simulate(vvp, [], str(tmp_path))
    assert code == 0 and figure(text, "unknown_outputs") >= 1


RELEASE = ["rtl/reset_sync.sv", "rtl/sync2.sv", "rtl/rx_deser.sv", "tb/rx_release_test.sv"]


def test_receive_ring_starts_on_the_third_edge_at_every_release_phase(tmp_path):
    vvp = build(tmp_path, "rx_release_test", RELEASE)
    text, code = simulate(vvp, [], str(tmp_path))
    starts = re.findall(r"^rx_release: phase (\d+) ps, ring starts on falling edge (\d+)$", text, re.M)
    assert code == 0 and len(starts) == 20
    assert all(edge == "3" for _, edge in starts)
    assert figure(text, "failures") == 0


def test_release_test_sees_an_unheld_second_slot(tmp_path):
    # Take the hold off slot 1 in a copy, which lets a second slot turn hot during reset
    copy = patched_copy(tmp_path, "rx_deser.sv", "slot[0] && rst_n_rck", "slot[0]")
    vvp = build(tmp_path, "rx_release_test", RELEASE, root=copy)
    text, code = simulate(vvp, [], str(tmp_path))
    assert code == 0 and figure(text, "failures") > 0


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bench")
    return build(folder, "logic_bench", RTL + MODEL + ["tb/train.sv", "tb/logic_bench.sv"]), str(folder)


def params_table(path, key):
    table = {}
    for line in open(path):
        fields = line.split()
        if len(fields) == 3 and fields[0] == key:
            table[int(fields[1])] = float(fields[2])
    return table


def reference_codes(path, test_fine=52, window=True, retries=3):
    """Calibration on the model's comparator, as rtl/zcal.sv runs it, or None on a time-out.

    With window False the fine search moves the coarse code only from a rail, as the search at
    fine code 32 did."""
    vdd = params_table(path, "corner_vdd")[0]
    rzq = params_table(path, "rzq_ohm")[0]
    offset = params_table(path, "zq_offset_v")[0]
    up_table = params_table(path, "r_zq_pu")
    down_table = params_table(path, "r_zq_pd")
    found = {}

    def half(top, stronger):
        coarse = 0
        while not (stronger(coarse, test_fine) or coarse == top):
            coarse += 1
        tries = 0
        while True:
            fine, trial = 0, 32
            for bit in range(5, -1, -1):
                strong = stronger(coarse, trial)
                if not strong:
                    fine = trial
                if bit:
                    trial = (fine if strong else trial) | (1 << (bit - 1))
            rail = fine in (0, 63)
            moving = (fine < 8 or fine > 55) if window else rail
            movable = coarse != 0 if fine < 8 else coarse != top
            if moving and movable and tries != retries:
                tries += 1
                coarse += -1 if fine < 8 else 1
                continue
            return None if rail else (coarse, fine)

    def up_stronger(coarse, fine):
        r_up = up_table[coarse * 64 + fine] / 2
        return vdd * rzq / (rzq + r_up) > vdd * (1.0 / 3) + offset

    def down_stronger(coarse, fine):
        r_down = down_table[coarse * 64 + fine] / 4
        return not vdd * r_down / (found["up"] + r_down) > vdd * 0.3293 + offset

    up = half(15, up_stronger)
    if up is None:
        return None
    found["up"] = up_table[up[0] * 64 + up[1]] / 2
    down = half(31, down_stronger)
    return None if down is None else up + down


def calibrated(text, name="zcal"):
    match = re.search(r"^logic_bench: %s codes zcu (\d+) zpu (\d+) zcd (\d+) zpd (\d+)$" % name, text, re.M)
    assert match, text[-2000:]
    return tuple(int(value) for value in match.groups())


def test_reference_of_the_narrow_file():
    # The search at fine code 32 ends below the window on both halves, and at 52 inside it
    print("reference codes %s, at fine code 32 %s" % (reference_codes(NARROW), reference_codes(NARROW, 32, False)))
    assert reference_codes(NARROW) == (7, 48, 6, 50)
    assert reference_codes(NARROW, 32, False) == (8, 3, 7, 5)
    assert reference_codes(SYNTHETIC) == (6, 33, 6, 39)


@pytest.mark.parametrize("path", [NARROW, SYNTHETIC])
def test_calibration_matches_the_reference(bench, path):
    vvp, folder = bench
    text, code = simulate(vvp, ["+params=" + path, "+case=zcal"], folder)
    assert code == 0, text
    assert calibrated(text) == reference_codes(path)
    assert "check zcal_zpu_window: pass" in text and "check zcal_zpd_window: pass" in text
    assert "check zcal_lane_held: pass" in text and "check zcal_replica_follows: pass" in text
    assert figure(text, "failures") == 0


def test_window_check_sees_the_search_at_mid_fine_code(tmp_path):
    # Search the coarse code at fine code 32 and move it only from a rail, in a copy
    copy = patched_copy(tmp_path, "zcal.sv", "parameter int TEST_FINE        = 52,", "parameter int TEST_FINE        = 32,",
                        "if ((below || above) && movable", "if (rail && movable")
    vvp = build(tmp_path, "logic_bench", RTL + MODEL + ["tb/train.sv", "tb/logic_bench.sv"], root=copy)
    text, code = simulate(vvp, ["+params=" + NARROW, "+case=zcal"], str(tmp_path))
    assert code == 0, text
    assert calibrated(text) == (8, 3, 7, 5)
    assert "check zcal_zpu_window: FAIL" in text and "check zcal_zpd_window: FAIL" in text
    assert figure(text, "failures") == 2


def test_short_settling_gives_other_codes(tmp_path):
    # Wait 16 core cycles in place of 160, in a copy, which the 200 ns replica line does not follow
    copy = patched_copy(tmp_path, "jdq_ctrl.sv", "parameter int ZQ_SETTLE   = 160,", "parameter int ZQ_SETTLE   = 16,")
    vvp = build(tmp_path, "logic_bench", RTL + MODEL + ["tb/train.sv", "tb/logic_bench.sv"], root=copy)
    text, code = simulate(vvp, ["+params=" + SYNTHETIC, "+case=zcal"], str(tmp_path))
    assert code == 0, text
    print("codes with 16 cycles of settling %s" % (calibrated(text),))
    assert calibrated(text) != reference_codes(SYNTHETIC)


def test_calibration_times_out_with_rzq_open(bench):
    vvp, folder = bench
    text, code = simulate(vvp, ["+params=" + SYNTHETIC, "+case=rzq_open", "+rzq_ohm=1e9"], folder)
    assert code == 0, text
    assert "check safe_codes: pass" in text and "check zcal_status: pass" in text
    assert calibrated(text) == (5, 32, 8, 32)
    assert figure(text, "failures") == 0


def test_lane_check_sees_the_lane_follow_the_search(tmp_path):
    # Drive the lane from the replica's search codes in a copy
    copy = patched_copy(tmp_path, "zcal.sv", "assign {zcu, zpu}       = lane_up;", "assign {zcu, zpu}       = {zq_zcu, zq_zpu};")
    vvp = build(tmp_path, "logic_bench", RTL + MODEL + ["tb/train.sv", "tb/logic_bench.sv"], root=copy)
    text, code = simulate(vvp, ["+params=" + SYNTHETIC, "+case=rzq_open", "+rzq_ohm=1e9"], str(tmp_path))
    assert code == 0, text
    assert "check zcal_lane_held: FAIL" in text
    assert figure(text, "failures") >= 1


def test_slow_replica_line_still_ends(bench):
    vvp, folder = bench
    text, code = simulate(vvp, ["+params=" + SYNTHETIC, "+case=slow_replica", "+zq_settle_s=2e-6"], folder)
    assert code == 0, text
    assert "replica line settling at 2e-06 s" in text
    assert "check slow_zcal_finished: pass" in text and "check slow_zcal_status: pass" in text
    assert calibrated(text) == reference_codes(SYNTHETIC)
    assert calibrated(text, "slow_zcal") != reference_codes(SYNTHETIC)
    assert figure(text, "failures") == 0


def test_register_writes_out_of_range_are_refused(bench):
    vvp, folder = bench
    text, code = simulate(vvp, ["+params=" + SYNTHETIC, "+case=registers"], folder)
    assert code == 0, text
    assert text.count("check refused: pass") == 7
    assert "check zdown_written: pass" in text and "check replica_written: pass" in text
    assert figure(text, "failures") == 0


def test_missing_parameter_file_fails(bench, tmp_path):
    vvp, folder = bench
    text, code = simulate(vvp, ["+params=" + str(tmp_path / "absent.params"), "+case=rzq_open"], folder)
    assert code != 0 or "FATAL" in text
    assert not re.search(r"^failures = 0", text, re.M)


def test_garbled_parameter_file_fails(bench, tmp_path):
    vvp, folder = bench
    garbled = tmp_path / "garbled.params"
    lines = open(SYNTHETIC).read().splitlines()
    lines[10] = "r_unit_pu twelve 3000"
    garbled.write_text("\n".join(lines) + "\n")
    text, code = simulate(vvp, ["+params=" + str(garbled), "+case=rzq_open"], folder)
    assert code != 0 or "FATAL" in text
    assert not re.search(r"^failures = 0", text, re.M)


def test_logic_script_needs_the_netlist(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, os.path.join(ROOT, "tb", "logic.py")], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0 and "SIGNOFF_NETLIST" in result.stdout + result.stderr
    environment["SIGNOFF_NETLIST"] = str(tmp_path / "absent.spice")
    result = subprocess.run([sys.executable, os.path.join(ROOT, "tb", "logic.py")], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0 and "missing" in result.stdout + result.stderr


def test_slicer_levels_follow_the_codes(bench):
    # Each step moves one code, so each level must move by exactly that code's step in the table
    vvp, folder = bench
    text, code = simulate(vvp, ["+params=" + SYNTHETIC, "+case=levels"], folder)
    assert code == 0, text
    rows = re.findall(r"^logic_bench: levels vsel (\d+) trims (\d+) (\d+) r (-?[\d.]+) f (-?[\d.]+) mV$", text, re.M)
    assert [row[:3] for row in rows] == [("10", "16", "16"), ("10", "20", "16"), ("11", "20", "12")], text[-2000:]
    vref = params_table(SYNTHETIC, "vref_v")
    trim = params_table(SYNTHETIC, "trim_v")
    r = [float(row[3]) * 1e-3 for row in rows]
    f = [float(row[4]) * 1e-3 for row in rows]
    print("levels r %s f %s" % (r, f))
    assert r[1] - r[0] == pytest.approx(trim[20] - trim[16], abs=1e-8)
    assert f[1] - f[0] == pytest.approx(0.0, abs=1e-8)
    assert r[2] - r[1] == pytest.approx(vref[11] - vref[10], abs=1e-8)
    assert f[2] - f[1] == pytest.approx(vref[11] - vref[10] + trim[12] - trim[16], abs=1e-8)


CENTRE_TOP = """
module centre_top;
    lane_train #(.NDQ(1)) dut ();
    initial begin
        $display("step %0d", dut.centre_step(1'b1, 3'd3, 3'd1));
        $display("step %0d", dut.centre_step(1'b1, 3'd1, 3'd3));
        $display("step %0d", dut.centre_step(1'b1, 3'd2, 3'd2));
        $display("step %0d", dut.centre_step(1'b0, 3'd3, 3'd2));
        $display("step %0d", dut.centre_step(1'b0, 3'd2, 3'd3));
        $display("step %0d", dut.centre_step(1'b0, 3'd2, 3'd2));
        $display("step %0d", dut.centre_step(1'b1, 3'd7, 3'd0));
        $display("step %0d", dut.centre_step(1'b1, 3'd0, 3'd7));
    end
endmodule
"""


def test_centre_step_from_the_fine_margins(tmp_path):
    # Odd windows: half the margin difference. Even windows: the tap is half a tap (5.5 trim
    # steps) off the middle, above it when the upper margin is the larger.
    top = tmp_path / "centre_top.sv"
    top.write_text(CENTRE_TOP)
    vvp = build(tmp_path, "centre_top", ["rtl/lane_train.sv", str(top)])
    text, code = simulate(vvp, [], str(tmp_path))
    assert code == 0, text
    steps = [int(value) for value in re.findall(r"^step (-?\d+)$", text, re.M)]
    assert steps == [1, -1, 0, -2, 2, 3, 4, -3], text
